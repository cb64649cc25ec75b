title = "Loss of lock"
stimulus = """
A nominal cold start, then at 11 us the oscillator jumps 5% fast (300 MHz, about seven bands), far beyond what
the segments can take. The loop slips cycles, the watch windows read 66 or more, and two of them in a row clear
lock and rerun calibration from the band search. The run lasts 15 us, into the new band search; the cases that
drift out of the window follow a recalibration through to lock.
"""
stop_us = 15.0
detune = [[0.0, 0.0], [11.0, 0.0], [11.01, 0.05]]

[[check]]
kind = "steady"
signal = "lock"
from_us = 10.5
to_us = 11.0
value = 1
about = "locked before the jump"

[[check]]
kind = "edge"
signal = "lock"
edge = "fall"
after_us = 11.0
before_us = 12.2
about = "two count errors clear lock within 1.2 us"

[[check]]
kind = "windows"
from_us = 11.0
to_us = 12.2
at_least = 2
min = 66
about = "the watch windows after the jump read off by 2 or more"

[[check]]
kind = "edges"
signal = "preset"
edge = "rise"
from_us = 11.0
to_us = 15.0
value = 1
about = "one recalibration"

[[check]]
kind = "steady"
signal = "pfd_en"
from_us = 12.3
to_us = 15.0
value = 0
about = "the loop is opened for the new band search"

[[check]]
kind = "windows"
length = "long"
from_us = 12.2
to_us = 15.0
at_least = 1
min = 266
about = "the new search counts band 16 well over 256"

[[check]]
kind = "value"
signal = "band"
at_us = 14.9
max = 15
about = "the new search moves below band 16"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 15.0
value = 0
about = "cal_fail never set"
