title = "Loss of lock"
stimulus = """
A nominal cold start, then at 12.024 us the oscillator jumps 5% fast (300 MHz, about seven bands), far beyond what
the segments can take. The loop slips cycles, the watch windows read 66 or more, and two of them in a row clear
lock and rerun calibration from the band search. The run lasts 16.024 us, into the new band search; the cases that
drift out of the window follow a recalibration through to lock.
"""
stop_us = 16.024
detune = [[0.0, 0.0], [12.024, 0.0], [12.034, 0.05]]

[[check]]
kind = "steady"
signal = "lock"
from_us = 11.524
to_us = 12.024
value = 1
about = "locked before the jump"

[[check]]
kind = "edge"
signal = "lock"
edge = "fall"
after_us = 12.024
before_us = 13.224
about = "two count errors clear lock within 1.2 us"

[[check]]
kind = "windows"
from_us = 12.024
to_us = 13.224
at_least = 2
min = 66
about = "the watch windows after the jump read off by 2 or more"

[[check]]
kind = "edges"
signal = "preset"
edge = "rise"
from_us = 12.024
to_us = 16.024
value = 1
about = "one recalibration"

[[check]]
kind = "steady"
signal = "pfd_en"
from_us = 13.324
to_us = 16.024
value = 0
about = "the loop is opened for the new band search"

[[check]]
kind = "windows"
length = "long"
from_us = 13.224
to_us = 16.024
at_least = 1
min = 266
about = "the new search counts band 16 well over 256"

[[check]]
kind = "value"
signal = "band"
at_us = 15.924
max = 15
about = "the new search moves below band 16"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 16.024
value = 0
about = "cal_fail never set"
