title = "Nominal cold start"
stimulus = """
The supply ramps at time 0 and the model's bias follows it. rst_n falls at 20 ns and is released at 0.1 us.
The oscillator runs on its typical tuning (6 GHz at band 16, segment count 4 and vctrl 0.6 V), and there are no
register writes. The run lasts 14 us.
"""
stop_us = 14.0

[[check]]
kind = "edge"
signal = "startup"
edge = "fall"
after_us = 0.2
before_us = 1.1
about = "start-up ends on counter activity within 1.0 us of the reset release"

[[check]]
kind = "windows"
length = "long"
from_us = 0.0
to_us = 9.0
at_least = 5
min = 250
max = 275
about = "five band-search windows, the first on band 16 reading 256"

[[check]]
kind = "edge"
signal = "pfd_en"
after_us = 7.5
before_us = 9.0
about = "the loop closes after a band search of at most 7.5 us"

[[check]]
kind = "measure"
name = "acquire_offset"
min = -1.0e-9
max = 1.0e-9
about = "the first feedback edge after the detector is enabled lies within 1 ns of its reference edge"

[[check]]
kind = "edge"
signal = "lock"
after_us = 1.0
before_us = 12.0
about = "lock within 12 us, well inside the specification's 20 us"

[[check]]
kind = "steady"
signal = "lock"
from_us = 12.0
to_us = 14.0
value = 1
about = "lock holds once set"

[[check]]
kind = "value"
signal = "band"
at_us = 13.5
value = 16
about = "band 16 at the end"

[[check]]
kind = "value"
signal = "segments"
at_us = 13.5
value = 4
about = "segment count 4 at the end"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 14.0
value = 0
about = "cal_fail never set"

[[check]]
kind = "steady"
signal = "out_of_range"
from_us = 0.0
to_us = 14.0
value = 0
about = "out_of_range never set"

[[check]]
kind = "windows"
from_us = 12.0
to_us = 14.0
at_least = 4
min = 63
max = 65
about = "every watch window in lock reads 64 +/- 1"

[[check]]
kind = "steady"
signal = "slew"
from_us = 12.0
to_us = 14.0
value = 1
about = "slew high while tracking in lock"

[[check]]
kind = "steady"
signal = "fallback"
from_us = 0.0
to_us = 14.0
value = 0
about = "segmented mode throughout"

[[check]]
kind = "value"
signal = "vctrl"
at_us = 13.5
min = 0.42
max = 0.78
about = "vctrl inside the comparator window in lock"

[[check]]
kind = "steady"
signal = "preset"
from_us = 0.2
to_us = 8.0
value = 1
about = "preset holds vctrl through start-up and band search"

[[check]]
kind = "steady"
signal = "pfd_en"
from_us = 0.2
to_us = 8.0
value = 0
about = "the detector is held reset through start-up and band search"
