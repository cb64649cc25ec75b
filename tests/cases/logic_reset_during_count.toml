title = "Reset during a count"
stimulus = """
A nominal cold start, with rst_n pulsed low from 3.0 to 3.3 us, in the middle of the second band-search window.
The counter domain's reset synchroniser and the control domain's must both clear, and the calibration then
starts again from start-up. The run lasts 15 us.
"""
stop_us = 15.0
reset_pulses_us = [[3.0, 3.3]]

[[check]]
kind = "value"
signal = "startup"
at_us = 3.2
value = 1
about = "start-up is asserted during reset"

[[check]]
kind = "value"
signal = "band"
at_us = 3.2
value = 16
about = "band 16 during reset"

[[check]]
kind = "value"
signal = "segments"
at_us = 3.2
value = 4
about = "segment count 4 during reset"

[[check]]
kind = "value"
signal = "preset"
at_us = 3.2
value = 1
about = "preset during reset"

[[check]]
kind = "value"
signal = "pfd_en"
at_us = 3.2
value = 0
about = "detector held reset during reset"

[[check]]
kind = "windows"
length = "long"
from_us = 2.9
to_us = 3.6
at_least = 0
at_most = 0
about = "the interrupted window reports no count"

[[check]]
kind = "windows"
length = "long"
from_us = 3.6
to_us = 12.0
at_least = 5
min = 250
max = 275
about = "the band search after reset counts five full windows"

[[check]]
kind = "edge"
signal = "lock"
after_us = 3.3
before_us = 14.5
about = "lock within 11.2 us of the reset release"

[[check]]
kind = "value"
signal = "band"
at_us = 14.8
value = 16
about = "band 16 at the end"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 15.0
value = 0
about = "cal_fail never set"
