title = "Drift past the end code, segmented (SR-1)"
stimulus = """
A nominal cold start to lock at segment count 4, then at 11 us the oscillator slows by 0.75% (45 MHz, four and
a half segment steps). Tracking steps the segment count up to 7, one step at a time, and vctrl is still above
the window, where the 64-cycle count cannot see the remaining error. With no step left, vctrl staying outside
for the set time (512 clk_ctl cycles after the last step's wait) must clear lock and recalibrate. Each cycle
slip sweeps vctrl through the window for a few tens of nanoseconds, which must not restart that time. The run
lasts 31 us, into the new band search.
"""
stop_us = 31.0
sample_ns = 4.0
detune = [[0.0, 0.0], [11.0, 0.0], [11.01, -0.0075]]

[[check]]
kind = "value"
signal = "segments"
at_us = 24.0
value = 7
about = "tracking reaches segment count 7"

[[check]]
kind = "steady"
signal = "lock"
from_us = 10.5
to_us = 24.0
value = 1
about = "lock stays set while tracking steps remain"

[[check]]
kind = "edge"
signal = "lock"
edge = "fall"
after_us = 24.0
before_us = 30.5
about = "lock clears once vctrl has stayed outside with no step left"

[[check]]
kind = "edges"
signal = "preset"
edge = "rise"
from_us = 11.0
to_us = 31.0
value = 1
about = "one recalibration"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 31.0
value = 0
about = "cal_fail never set"
