title = "Comparator chatter at the lower threshold with steps left (LR-13)"
stimulus = """
The mirror of the case at the upper threshold. A nominal cold start to lock at segment count 4, then from 12.024 to
15.024 us the oscillator speeds up by 0.086% (5.16 MHz) and vctrl comes to rest near the lower threshold, about 0.43 V.
From 16.024 us a 4 MHz triangle of 0.06% (3.6 MHz) rides on a detune of 0.088%, and vctrl swings about 0.12 V either
side of the threshold, so that vc_lo chatters at about 45% duty in runs shorter than 16 clk_ctl cycles. Steps are
left in that direction, so the time outside must not count: lock holds, there is no recalibration, and the
tracking step down comes on the comparator's majority. After it vctrl rests near 0.76 V with the same ripple and
vc_hi chatters at under 40% duty, which is no majority, so the count must not step back. The run lasts 31.024 us;
without the majority and with every outside cycle counted, lock cleared and calibration reran 12.0 us after the
ripple began.
"""
stop_us = 31.024
sample_ns = 4.0
detune = [
  [0, 0], [12.024, 0], [15.024, 0.00086], [16.024, 0.00086], [16.0865, 0.00148],
  [16.149, 0.00088], [16.2115, 0.00028], [16.274, 0.00088], [16.3365, 0.00148], [16.399, 0.00088],
  [16.4615, 0.00028], [16.524, 0.00088], [16.5865, 0.00148], [16.649, 0.00088], [16.7115, 0.00028],
  [16.774, 0.00088], [16.8365, 0.00148], [16.899, 0.00088], [16.9615, 0.00028], [17.024, 0.00088],
  [17.0865, 0.00148], [17.149, 0.00088], [17.2115, 0.00028], [17.274, 0.00088], [17.3365, 0.00148],
  [17.399, 0.00088], [17.4615, 0.00028], [17.524, 0.00088], [17.5865, 0.00148], [17.649, 0.00088],
  [17.7115, 0.00028], [17.774, 0.00088], [17.8365, 0.00148], [17.899, 0.00088], [17.9615, 0.00028],
  [18.024, 0.00088], [18.0865, 0.00148], [18.149, 0.00088], [18.2115, 0.00028], [18.274, 0.00088],
  [18.3365, 0.00148], [18.399, 0.00088], [18.4615, 0.00028], [18.524, 0.00088], [18.5865, 0.00148],
  [18.649, 0.00088], [18.7115, 0.00028], [18.774, 0.00088], [18.8365, 0.00148], [18.899, 0.00088],
  [18.9615, 0.00028], [19.024, 0.00088], [19.0865, 0.00148], [19.149, 0.00088], [19.2115, 0.00028],
  [19.274, 0.00088], [19.3365, 0.00148], [19.399, 0.00088], [19.4615, 0.00028], [19.524, 0.00088],
  [19.5865, 0.00148], [19.649, 0.00088], [19.7115, 0.00028], [19.774, 0.00088], [19.8365, 0.00148],
  [19.899, 0.00088], [19.9615, 0.00028], [20.024, 0.00088], [20.0865, 0.00148], [20.149, 0.00088],
  [20.2115, 0.00028], [20.274, 0.00088], [20.3365, 0.00148], [20.399, 0.00088], [20.4615, 0.00028],
  [20.524, 0.00088], [20.5865, 0.00148], [20.649, 0.00088], [20.7115, 0.00028], [20.774, 0.00088],
  [20.8365, 0.00148], [20.899, 0.00088], [20.9615, 0.00028], [21.024, 0.00088], [21.0865, 0.00148],
  [21.149, 0.00088], [21.2115, 0.00028], [21.274, 0.00088], [21.3365, 0.00148], [21.399, 0.00088],
  [21.4615, 0.00028], [21.524, 0.00088], [21.5865, 0.00148], [21.649, 0.00088], [21.7115, 0.00028],
  [21.774, 0.00088], [21.8365, 0.00148], [21.899, 0.00088], [21.9615, 0.00028], [22.024, 0.00088],
  [22.0865, 0.00148], [22.149, 0.00088], [22.2115, 0.00028], [22.274, 0.00088], [22.3365, 0.00148],
  [22.399, 0.00088], [22.4615, 0.00028], [22.524, 0.00088], [22.5865, 0.00148], [22.649, 0.00088],
  [22.7115, 0.00028], [22.774, 0.00088], [22.8365, 0.00148], [22.899, 0.00088], [22.9615, 0.00028],
  [23.024, 0.00088], [23.0865, 0.00148], [23.149, 0.00088], [23.2115, 0.00028], [23.274, 0.00088],
  [23.3365, 0.00148], [23.399, 0.00088], [23.4615, 0.00028], [23.524, 0.00088], [23.5865, 0.00148],
  [23.649, 0.00088], [23.7115, 0.00028], [23.774, 0.00088], [23.8365, 0.00148], [23.899, 0.00088],
  [23.9615, 0.00028], [24.024, 0.00088], [24.0865, 0.00148], [24.149, 0.00088], [24.2115, 0.00028],
  [24.274, 0.00088], [24.3365, 0.00148], [24.399, 0.00088], [24.4615, 0.00028], [24.524, 0.00088],
  [24.5865, 0.00148], [24.649, 0.00088], [24.7115, 0.00028], [24.774, 0.00088], [24.8365, 0.00148],
  [24.899, 0.00088], [24.9615, 0.00028], [25.024, 0.00088], [25.0865, 0.00148], [25.149, 0.00088],
  [25.2115, 0.00028], [25.274, 0.00088], [25.3365, 0.00148], [25.399, 0.00088], [25.4615, 0.00028],
  [25.524, 0.00088], [25.5865, 0.00148], [25.649, 0.00088], [25.7115, 0.00028], [25.774, 0.00088],
  [25.8365, 0.00148], [25.899, 0.00088], [25.9615, 0.00028], [26.024, 0.00088], [26.0865, 0.00148],
  [26.149, 0.00088], [26.2115, 0.00028], [26.274, 0.00088], [26.3365, 0.00148], [26.399, 0.00088],
  [26.4615, 0.00028], [26.524, 0.00088], [26.5865, 0.00148], [26.649, 0.00088], [26.7115, 0.00028],
  [26.774, 0.00088], [26.8365, 0.00148], [26.899, 0.00088], [26.9615, 0.00028], [27.024, 0.00088],
  [27.0865, 0.00148], [27.149, 0.00088], [27.2115, 0.00028], [27.274, 0.00088], [27.3365, 0.00148],
  [27.399, 0.00088], [27.4615, 0.00028], [27.524, 0.00088], [27.5865, 0.00148], [27.649, 0.00088],
  [27.7115, 0.00028], [27.774, 0.00088], [27.8365, 0.00148], [27.899, 0.00088], [27.9615, 0.00028],
  [28.024, 0.00088], [28.0865, 0.00148], [28.149, 0.00088], [28.2115, 0.00028], [28.274, 0.00088],
  [28.3365, 0.00148], [28.399, 0.00088], [28.4615, 0.00028], [28.524, 0.00088], [28.5865, 0.00148],
  [28.649, 0.00088], [28.7115, 0.00028], [28.774, 0.00088], [28.8365, 0.00148], [28.899, 0.00088],
  [28.9615, 0.00028], [29.024, 0.00088], [29.0865, 0.00148], [29.149, 0.00088], [29.2115, 0.00028],
  [29.274, 0.00088], [29.3365, 0.00148], [29.399, 0.00088], [29.4615, 0.00028], [29.524, 0.00088],
  [29.5865, 0.00148], [29.649, 0.00088], [29.7115, 0.00028], [29.774, 0.00088], [29.8365, 0.00148],
  [29.899, 0.00088], [29.9615, 0.00028], [30.024, 0.00088], [30.0865, 0.00148], [30.149, 0.00088],
  [30.2115, 0.00028], [30.274, 0.00088], [30.3365, 0.00148], [30.399, 0.00088], [30.4615, 0.00028],
  [30.524, 0.00088], [30.5865, 0.00148], [30.649, 0.00088], [30.7115, 0.00028], [30.774, 0.00088],
  [30.8365, 0.00148], [30.899, 0.00088], [30.9615, 0.00028], [31.024, 0.00088]]

[[check]]
kind = "edges"
signal = "vc_lo"
edge = "rise"
from_us = 15.024
to_us = 16.624
min = 4
about = "vc_lo chatters before the step"

[[check]]
kind = "steady"
signal = "vc_hi"
from_us = 15.024
to_us = 16.624
value = 0
about = "vc_hi stays low while vc_lo chatters"

[[check]]
kind = "edge"
signal = "segments"
edge = "fall"
after_us = 16.024
before_us = 18.024
about = "the tracking step down comes within 2 us of the ripple"

[[check]]
kind = "edges"
signal = "segments"
edge = "change"
from_us = 12.024
to_us = 31.024
value = 1
about = "one tracking step, down, and no hunting"

[[check]]
kind = "value"
signal = "segments"
at_us = 30.824
value = 3
about = "segment count 3 at the end"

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
