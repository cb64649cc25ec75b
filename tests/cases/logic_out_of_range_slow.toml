title = "Oscillator out of range, too slow"
stimulus = """
The oscillator runs 12% slow from time 0, so even band 31 with every segment at its least capacitance stays
under 6 GHz. The band search ends on band 31 reading under 255, segment calibration ends on count 7 with vctrl
high, and no band move is left. At 15 us the host writes 1 to out_of_range in the status register (address 2)
to clear it. The run lasts 16.5 us.
"""
stop_us = 16.5
detune = [[0.0, -0.12]]

[[write]]
at_us = 15.0
address = 2
data = 0x02
hold_cycles = 6

[[check]]
kind = "windows"
length = "long"
from_us = 7.0
to_us = 9.0
at_least = 1
max = 254
about = "the last search window, on band 31, reads under 255"

[[check]]
kind = "edge"
signal = "out_of_range"
after_us = 7.0
before_us = 9.0
about = "out_of_range is set when the search ends"

[[check]]
kind = "edge"
signal = "cal_fail"
after_us = 9.0
before_us = 16.5
about = "cal_fail is set once the segment search has run out at band 31"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 14.0
to_us = 16.5
value = 1
about = "cal_fail stays set"

[[check]]
kind = "steady"
signal = "pfd_en"
from_us = 14.0
to_us = 16.5
value = 1
about = "the loop stays closed after cal_fail"

[[check]]
kind = "steady"
signal = "preset"
from_us = 9.0
to_us = 16.5
value = 0
about = "preset stays released"

[[check]]
kind = "value"
signal = "band"
at_us = 14.5
value = 31
about = "band 31, the fastest"

[[check]]
kind = "value"
signal = "segments"
at_us = 14.5
value = 7
about = "segment count 7, the code nearest the window"

[[check]]
kind = "steady"
signal = "lock"
from_us = 0.0
to_us = 16.5
value = 0
about = "lock never set"

[[check]]
kind = "steady"
signal = "out_of_range"
from_us = 9.0
to_us = 15.0
value = 1
about = "out_of_range sticks"

[[check]]
kind = "steady"
signal = "out_of_range"
from_us = 15.3
to_us = 16.5
value = 0
about = "writing 1 clears out_of_range"

[[check]]
kind = "edges"
signal = "preset"
edge = "rise"
from_us = 9.0
to_us = 16.5
value = 0
about = "no recalibration while the count holds"
