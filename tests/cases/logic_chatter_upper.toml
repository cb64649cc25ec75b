title = "Comparator chatter at the upper threshold with steps left (LR-13)"
stimulus = """
A nominal cold start to lock at segment count 4, then from 12.024 to 15.024 us the oscillator slows by 0.0875% (5.25 MHz)
so that vctrl comes to rest near the upper threshold, about 0.776 V. From 16.024 us a 4 MHz triangle of 0.04% (2.4
MHz) rides on that detune, and vctrl swings about 0.1 V either side of the threshold, so that vc_hi chatters at
about 50% duty with runs of about 12 clk_ctl cycles, never the 16 in a row that a steady comparator needs. Steps
are left in that direction, so the time outside must not count: lock holds, there is no recalibration, and the
tracking step up comes on the comparator's majority. The run lasts 31.024 us; without the majority and with
every outside cycle counted, lock cleared and calibration reran 11.1 us after the ripple began.
"""
stop_us = 31.024
sample_ns = 4.0
detune = [
  [0, 0], [12.024, 0], [15.024, -0.000875], [16.024, -0.000875], [16.0865, -0.000475],
  [16.149, -0.000875], [16.2115, -0.001275], [16.274, -0.000875], [16.3365, -0.000475], [16.399, -0.000875],
  [16.4615, -0.001275], [16.524, -0.000875], [16.5865, -0.000475], [16.649, -0.000875], [16.7115, -0.001275],
  [16.774, -0.000875], [16.8365, -0.000475], [16.899, -0.000875], [16.9615, -0.001275], [17.024, -0.000875],
  [17.0865, -0.000475], [17.149, -0.000875], [17.2115, -0.001275], [17.274, -0.000875], [17.3365, -0.000475],
  [17.399, -0.000875], [17.4615, -0.001275], [17.524, -0.000875], [17.5865, -0.000475], [17.649, -0.000875],
  [17.7115, -0.001275], [17.774, -0.000875], [17.8365, -0.000475], [17.899, -0.000875], [17.9615, -0.001275],
  [18.024, -0.000875], [18.0865, -0.000475], [18.149, -0.000875], [18.2115, -0.001275], [18.274, -0.000875],
  [18.3365, -0.000475], [18.399, -0.000875], [18.4615, -0.001275], [18.524, -0.000875], [18.5865, -0.000475],
  [18.649, -0.000875], [18.7115, -0.001275], [18.774, -0.000875], [18.8365, -0.000475], [18.899, -0.000875],
  [18.9615, -0.001275], [19.024, -0.000875], [19.0865, -0.000475], [19.149, -0.000875], [19.2115, -0.001275],
  [19.274, -0.000875], [19.3365, -0.000475], [19.399, -0.000875], [19.4615, -0.001275], [19.524, -0.000875],
  [19.5865, -0.000475], [19.649, -0.000875], [19.7115, -0.001275], [19.774, -0.000875], [19.8365, -0.000475],
  [19.899, -0.000875], [19.9615, -0.001275], [20.024, -0.000875], [20.0865, -0.000475], [20.149, -0.000875],
  [20.2115, -0.001275], [20.274, -0.000875], [20.3365, -0.000475], [20.399, -0.000875], [20.4615, -0.001275],
  [20.524, -0.000875], [20.5865, -0.000475], [20.649, -0.000875], [20.7115, -0.001275], [20.774, -0.000875],
  [20.8365, -0.000475], [20.899, -0.000875], [20.9615, -0.001275], [21.024, -0.000875], [21.0865, -0.000475],
  [21.149, -0.000875], [21.2115, -0.001275], [21.274, -0.000875], [21.3365, -0.000475], [21.399, -0.000875],
  [21.4615, -0.001275], [21.524, -0.000875], [21.5865, -0.000475], [21.649, -0.000875], [21.7115, -0.001275],
  [21.774, -0.000875], [21.8365, -0.000475], [21.899, -0.000875], [21.9615, -0.001275], [22.024, -0.000875],
  [22.0865, -0.000475], [22.149, -0.000875], [22.2115, -0.001275], [22.274, -0.000875], [22.3365, -0.000475],
  [22.399, -0.000875], [22.4615, -0.001275], [22.524, -0.000875], [22.5865, -0.000475], [22.649, -0.000875],
  [22.7115, -0.001275], [22.774, -0.000875], [22.8365, -0.000475], [22.899, -0.000875], [22.9615, -0.001275],
  [23.024, -0.000875], [23.0865, -0.000475], [23.149, -0.000875], [23.2115, -0.001275], [23.274, -0.000875],
  [23.3365, -0.000475], [23.399, -0.000875], [23.4615, -0.001275], [23.524, -0.000875], [23.5865, -0.000475],
  [23.649, -0.000875], [23.7115, -0.001275], [23.774, -0.000875], [23.8365, -0.000475], [23.899, -0.000875],
  [23.9615, -0.001275], [24.024, -0.000875], [24.0865, -0.000475], [24.149, -0.000875], [24.2115, -0.001275],
  [24.274, -0.000875], [24.3365, -0.000475], [24.399, -0.000875], [24.4615, -0.001275], [24.524, -0.000875],
  [24.5865, -0.000475], [24.649, -0.000875], [24.7115, -0.001275], [24.774, -0.000875], [24.8365, -0.000475],
  [24.899, -0.000875], [24.9615, -0.001275], [25.024, -0.000875], [25.0865, -0.000475], [25.149, -0.000875],
  [25.2115, -0.001275], [25.274, -0.000875], [25.3365, -0.000475], [25.399, -0.000875], [25.4615, -0.001275],
  [25.524, -0.000875], [25.5865, -0.000475], [25.649, -0.000875], [25.7115, -0.001275], [25.774, -0.000875],
  [25.8365, -0.000475], [25.899, -0.000875], [25.9615, -0.001275], [26.024, -0.000875], [26.0865, -0.000475],
  [26.149, -0.000875], [26.2115, -0.001275], [26.274, -0.000875], [26.3365, -0.000475], [26.399, -0.000875],
  [26.4615, -0.001275], [26.524, -0.000875], [26.5865, -0.000475], [26.649, -0.000875], [26.7115, -0.001275],
  [26.774, -0.000875], [26.8365, -0.000475], [26.899, -0.000875], [26.9615, -0.001275], [27.024, -0.000875],
  [27.0865, -0.000475], [27.149, -0.000875], [27.2115, -0.001275], [27.274, -0.000875], [27.3365, -0.000475],
  [27.399, -0.000875], [27.4615, -0.001275], [27.524, -0.000875], [27.5865, -0.000475], [27.649, -0.000875],
  [27.7115, -0.001275], [27.774, -0.000875], [27.8365, -0.000475], [27.899, -0.000875], [27.9615, -0.001275],
  [28.024, -0.000875], [28.0865, -0.000475], [28.149, -0.000875], [28.2115, -0.001275], [28.274, -0.000875],
  [28.3365, -0.000475], [28.399, -0.000875], [28.4615, -0.001275], [28.524, -0.000875], [28.5865, -0.000475],
  [28.649, -0.000875], [28.7115, -0.001275], [28.774, -0.000875], [28.8365, -0.000475], [28.899, -0.000875],
  [28.9615, -0.001275], [29.024, -0.000875], [29.0865, -0.000475], [29.149, -0.000875], [29.2115, -0.001275],
  [29.274, -0.000875], [29.3365, -0.000475], [29.399, -0.000875], [29.4615, -0.001275], [29.524, -0.000875],
  [29.5865, -0.000475], [29.649, -0.000875], [29.7115, -0.001275], [29.774, -0.000875], [29.8365, -0.000475],
  [29.899, -0.000875], [29.9615, -0.001275], [30.024, -0.000875], [30.0865, -0.000475], [30.149, -0.000875],
  [30.2115, -0.001275], [30.274, -0.000875], [30.3365, -0.000475], [30.399, -0.000875], [30.4615, -0.001275],
  [30.524, -0.000875], [30.5865, -0.000475], [30.649, -0.000875], [30.7115, -0.001275], [30.774, -0.000875],
  [30.8365, -0.000475], [30.899, -0.000875], [30.9615, -0.001275], [31.024, -0.000875]]

[[check]]
kind = "edges"
signal = "vc_hi"
edge = "rise"
from_us = 15.024
to_us = 16.624
min = 4
about = "vc_hi chatters before the step"

[[check]]
kind = "steady"
signal = "vc_lo"
from_us = 15.024
to_us = 16.624
value = 0
about = "vc_lo stays low while vc_hi chatters"

[[check]]
kind = "edge"
signal = "segments"
edge = "rise"
after_us = 16.024
before_us = 18.024
about = "the tracking step up comes within 2 us of the ripple"

[[check]]
kind = "edges"
signal = "segments"
edge = "change"
from_us = 12.024
to_us = 31.024
value = 1
about = "one tracking step, up, and no hunting"

[[check]]
kind = "value"
signal = "segments"
at_us = 30.824
value = 5
about = "segment count 5 at the end"

[[check]]
kind = "steady"
signal = "lock"
from_us = 11.524
to_us = 31.024
value = 1
about = "lock holds through the chatter"

[[check]]
kind = "steady"
signal = "preset"
from_us = 11.524
to_us = 31.024
value = 0
about = "no recalibration"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 31.024
value = 0
about = "cal_fail never set"

[[check]]
kind = "value"
signal = "band"
at_us = 30.824
value = 16
about = "band unchanged"

[[check]]
kind = "windows"
from_us = 11.524
to_us = 31.024
at_least = 40
min = 63
max = 65
about = "every watch window reads 64 +/- 1"
