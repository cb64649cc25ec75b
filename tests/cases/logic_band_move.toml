title = "Search ending 1.5 band steps off"
stimulus = """
A nominal cold start, except that the oscillator slows by 1.05% (63 MHz, 1.5 band steps of the model) at
8.6 us, just after the band search has ended on band 16 and before the loop closes. Segment calibration then
runs out of codes at the top (segment count 7 with vctrl still high) and must move the band up by one,
restarting at segment count 3, the code nearest the old frequency. The run lasts 19 us.
"""
stop_us = 19.0
detune = [[0.0, 0.0], [8.6, 0.0], [8.61, -0.0105]]

[[check]]
kind = "value"
signal = "band"
at_us = 8.58
value = 16
about = "the band search ends on band 16"

[[check]]
kind = "edge"
signal = "band"
edge = "rise"
after_us = 9.0
before_us = 14.0
about = "the segment search moves the band up"

[[check]]
kind = "edges"
signal = "band"
edge = "change"
from_us = 9.0
to_us = 19.0
value = 1
about = "exactly one band move"

[[check]]
kind = "edge"
signal = "lock"
after_us = 9.0
before_us = 18.0
about = "lock within 18 us of power-up, under the specification's 20 us"

[[check]]
kind = "value"
signal = "band"
at_us = 18.5
value = 17
about = "band 17 at the end"

[[check]]
kind = "steady"
signal = "lock"
from_us = 18.0
to_us = 19.0
value = 1
about = "lock holds once set"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 19.0
value = 0
about = "cal_fail never set"

[[check]]
kind = "value"
signal = "vctrl"
at_us = 18.5
min = 0.42
max = 0.78
about = "vctrl inside the comparator window in lock"
