title = "Drift out of the window in fallback (SR-1)"
stimulus = """
The host writes ctrl (address 0) = 0x05 (fallback) at 0.4 us, so the loop locks in fallback mode. At 12.024 us the
oscillator slows by 1% (60 MHz). The loop follows with vctrl near 0.85 V, above the window, and the 64-cycle
count still reads 64. Fallback has no tracking step, so vctrl staying outside for the set time must clear lock
and recalibrate, again in fallback. The run lasts 20.024 us, into the new band search.
"""
stop_us = 20.024
sample_ns = 4.0
detune = [[0.0, 0.0], [12.024, 0.0], [12.034, -0.01]]

[[write]]
at_us = 0.4
address = 0
data = 0x05

[[check]]
kind = "steady"
signal = "lock"
from_us = 11.524
to_us = 16.024
value = 1
about = "lock holds while vctrl has been outside for less than the set time"

[[check]]
kind = "value"
signal = "vc_hi"
at_us = 15.024
value = 1
about = "vctrl is above the window"

[[check]]
kind = "edge"
signal = "lock"
edge = "fall"
after_us = 16.024
before_us = 20.024
about = "lock clears after the set time outside"

[[check]]
kind = "edges"
signal = "preset"
edge = "rise"
from_us = 12.024
to_us = 20.024
value = 1
about = "one recalibration"

[[check]]
kind = "steady"
signal = "fallback"
from_us = 1.2
to_us = 20.024
value = 1
about = "fallback throughout"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 20.024
value = 0
about = "cal_fail never set"
