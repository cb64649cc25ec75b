title = "Oscillator out of range, too fast"
stimulus = """
The oscillator runs 15% fast from time 0, so even band 0 with every segment at its most capacitance stays above
6 GHz. The band search clears every bit, counts band 0 once more because no window has measured it, and reads
over 257. Segment calibration ends on count 0 with vctrl low, and no band move is left. The run lasts 19 us.
"""
stop_us = 19.0
detune = [[0.0, 0.15]]

[[check]]
kind = "windows"
length = "long"
from_us = 8.0
to_us = 10.5
at_least = 1
min = 258
about = "the extra window on band 0 reads over 257"

[[check]]
kind = "edge"
signal = "out_of_range"
after_us = 8.0
before_us = 10.5
about = "out_of_range is set after the count on band 0"

[[check]]
kind = "edge"
signal = "cal_fail"
after_us = 10.5
before_us = 18.5
about = "cal_fail is set once the segment search has run out at band 0"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 18.5
to_us = 19.0
value = 1
about = "cal_fail stays set"

[[check]]
kind = "steady"
signal = "pfd_en"
from_us = 17.6
to_us = 19.0
value = 1
about = "the loop stays closed after cal_fail"

[[check]]
kind = "value"
signal = "band"
at_us = 18.8
value = 0
about = "band 0, the slowest"

[[check]]
kind = "value"
signal = "segments"
at_us = 18.8
value = 0
about = "segment count 0, the code nearest the window"

[[check]]
kind = "steady"
signal = "lock"
from_us = 0.0
to_us = 19.0
value = 0
about = "lock never set"

[[check]]
kind = "steady"
signal = "out_of_range"
from_us = 10.5
to_us = 19.0
value = 1
about = "out_of_range sticks"
