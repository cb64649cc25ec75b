title = "Fallback from reset, then mode writes while locked in both directions"
stimulus = """
The host writes ctrl (address 0) = 0x05 (mode fallback, tracking enabled) at 0.4 us, during start-up, so the
first calibration runs in fallback mode: every segment follows vctrl, there is no segment search, and the band
is trimmed on the comparators. While locked it then writes:
- 11 us, ctrl = 0x04 (mode segmented), which must change nothing yet;
- 12 us, ctrl = 0x06 (segmented, recalibrate) with a strobe held for 100 cycles, which must recalibrate once, in
  segmented mode;
- 23.5 us, ctrl = 0x05 (mode fallback), which must change nothing yet;
- 24.5 us, ctrl = 0x07 (fallback, recalibrate) with a strobe held for 100 cycles, which must recalibrate once,
  in fallback mode.
The run lasts 36 us.
"""
stop_us = 36.0
sample_ns = 4.0

[[write]]
at_us = 0.4
address = 0
data = 0x05

[[write]]
at_us = 11.0
address = 0
data = 0x04

[[write]]
at_us = 12.0
address = 0
data = 0x06
hold_cycles = 100

[[write]]
at_us = 23.5
address = 0
data = 0x05

[[write]]
at_us = 24.5
address = 0
data = 0x07
hold_cycles = 100

[[check]]
kind = "steady"
signal = "fallback"
from_us = 1.2
to_us = 12.0
value = 1
about = "fallback from the end of start-up"

[[check]]
kind = "edge"
signal = "lock"
after_us = 1.0
before_us = 11.0
about = "lock in fallback within 11 us"

[[check]]
kind = "steady"
signal = "segments"
from_us = 0.2
to_us = 12.0
value = 4
about = "no segment search in fallback"

[[check]]
kind = "steady"
signal = "slew"
from_us = 0.2
to_us = 12.0
value = 0
about = "slew low in fallback"

[[check]]
kind = "steady"
signal = "lock"
from_us = 11.0
to_us = 12.0
value = 1
about = "the write of mode segmented alone leaves the loop locked in fallback"

[[check]]
kind = "value"
signal = "rdata"
at_us = 11.5
value = 4
about = "ctrl reads back the written mode"

[[check]]
kind = "edges"
signal = "preset"
edge = "rise"
from_us = 11.9
to_us = 23.5
value = 1
about = "the first held recalibrate strobe recalibrates once"

[[check]]
kind = "steady"
signal = "fallback"
from_us = 12.6
to_us = 24.5
value = 0
about = "segmented after the first recalibration"

[[check]]
kind = "edge"
signal = "lock"
after_us = 12.5
before_us = 23.5
about = "lock in segmented mode within 11.5 us of the recalibrate write"

[[check]]
kind = "steady"
signal = "lock"
from_us = 23.5
to_us = 24.5
value = 1
about = "the write of mode fallback alone leaves the loop locked in segmented mode"

[[check]]
kind = "value"
signal = "slew"
at_us = 24.0
value = 1
about = "slew high in segmented lock"

[[check]]
kind = "edges"
signal = "preset"
edge = "rise"
from_us = 24.4
to_us = 36.0
value = 1
about = "the second held recalibrate strobe recalibrates once"

[[check]]
kind = "steady"
signal = "fallback"
from_us = 25.1
to_us = 36.0
value = 1
about = "fallback after the second recalibration"

[[check]]
kind = "edge"
signal = "lock"
after_us = 25.0
before_us = 36.0
about = "lock in fallback within 11.5 us of the recalibrate write"

[[check]]
kind = "value"
signal = "slew"
at_us = 35.8
value = 0
about = "slew low in fallback lock"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 36.0
value = 0
about = "cal_fail never set"
