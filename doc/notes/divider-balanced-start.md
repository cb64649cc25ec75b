# div_cml stays balanced in a noiseless transient

A transient of div_cml driven by a clean differential sine kept both outputs equal for the whole run
(output swing 0.0 V), because the balanced state is an equilibrium that only noise leaves. On silicon
this state never lasts.

Fix: benches start the divider unbalanced with `.ic` on its two outputs (bench/divrange.py sets
`v(divided_p)` 0.05 V below vdd and `v(divided_n)` 0.35 V below vdd). A deck that instantiates the
divider level should do the same on `xdivider.half_p` and `xdivider.half_n`, or start from an operating
point that is not exactly symmetric.
