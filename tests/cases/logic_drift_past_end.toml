title = "Drift past the end code, segmented (SR-1)"
stimulus = """
A nominal cold start to lock at segment count 4, then at 12.024 us the oscillator slows by 0.75% (45 MHz, four and
a half segment steps). Tracking steps the segment count up to 7, one step at a time, and vctrl is still above
the window, where the 64-cycle count cannot see the remaining error. With no step left, vctrl staying outside
for the set time (512 clk_ctl cycles after the last step's wait) must clear lock and recalibrate. Each cycle
slip sweeps vctrl through the window for a few tens of nanoseconds, which must not restart that time. The run
lasts 32.024 us, into the new band search.
"""
stop_us = 32.024
sample_ns = 4.0
detune = [[0.0, 0.0], [12.024, 0.0], [12.034, -0.0075]]

[[check]]
kind = "value"
signal = "segments"
at_us = 25.024
value = 7
about = "tracking reaches segment count 7"

[[check]]
kind = "steady"
signal = "lock"
from_us = 11.524
to_us = 25.024
value = 1
about = "lock stays set while tracking steps remain"

[[check]]
kind = "edge"
signal = "lock"
edge = "fall"
after_us = 25.024
before_us = 31.524
about = "lock clears once vctrl has stayed outside with no step left"

[[check]]
kind = "edges"
signal = "preset"
edge = "rise"
from_us = 12.024
to_us = 32.024
value = 1
about = "one recalibration"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 32.024
value = 0
about = "cal_fail never set"
