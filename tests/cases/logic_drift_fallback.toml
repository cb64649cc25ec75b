title = "Drift out of the window in fallback (SR-1)"
stimulus = """
The host writes ctrl (address 0) = 0x05 (fallback) at 0.4 us, so the loop locks in fallback mode. At 11 us the
oscillator slows by 1% (60 MHz). The loop follows with vctrl near 0.85 V, above the window, and the 64-cycle
count still reads 64. Fallback has no tracking step, so vctrl staying outside for the set time must clear lock
and recalibrate, again in fallback. The run lasts 19 us, into the new band search.
"""
stop_us = 19.0
sample_ns = 4.0
detune = [[0.0, 0.0], [11.0, 0.0], [11.01, -0.01]]

[[write]]
at_us = 0.4
address = 0
data = 0x05

[[check]]
kind = "steady"
signal = "lock"
from_us = 10.5
to_us = 15.0
value = 1
about = "lock holds while vctrl has been outside for less than the set time"

[[check]]
kind = "value"
signal = "vc_hi"
at_us = 14.0
value = 1
about = "vctrl is above the window"

[[check]]
kind = "edge"
signal = "lock"
edge = "fall"
after_us = 15.0
before_us = 19.0
about = "lock clears after the set time outside"

[[check]]
kind = "edges"
signal = "preset"
edge = "rise"
from_us = 11.0
to_us = 19.0
value = 1
about = "one recalibration"

[[check]]
kind = "steady"
signal = "fallback"
from_us = 1.2
to_us = 19.0
value = 1
about = "fallback throughout"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 19.0
value = 0
about = "cal_fail never set"
