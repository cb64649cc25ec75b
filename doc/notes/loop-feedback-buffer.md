# Transistor loop settled 24 ps off because of a slow feedback edge

The whole transistor loop at typical settled with the feedback edge 22 to 30 ps ahead of the reference at the
detector inputs, so phase_error_ps read 25.5 against the 25 ps row. The last TSPC stage drove the detector and
the counter stage through its own 0.8/1.6 um output inverter, so fb rose in 93 to 99 ps (20 to 80%) while the
reference, which comes through refbuf, rose in 19 ps. The detector's trip point sits away from half supply, so
the two slopes turned into a standing offset. The counter stage also loaded alternate feedback edges
differently, which made the feedback period alternate by 6.5 ps.

The divider level now buffers the last stage with a refbuf cell, and the counter stage hangs on the buffered
fb. Both detector inputs then come from the same buffer with the same load (the detector plus one tspc_div2).
The loop bench at typical then started with a 49.8 ps offset (50 set), settled within 5 ps of a final +6.7 ps
0.80 us after the release, and printed phase_error_ps 6.96 and power_mw 14.32, in 942 s of CPU
(signoff sim of the loop bench at tt, 2026-12-21, on the netlists of that evening).
