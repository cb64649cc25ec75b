title = "Comparator chatter at the lower threshold with steps left (LR-13)"
stimulus = """
The mirror of the case at the upper threshold. A nominal cold start to lock at segment count 4, then from 11 to
14 us the oscillator speeds up by 0.086% (5.16 MHz) and vctrl comes to rest near the lower threshold, about 0.43 V.
From 15 us a 4 MHz triangle of 0.06% (3.6 MHz) rides on a detune of 0.088%, and vctrl swings about 0.12 V either
side of the threshold, so that vc_lo chatters at about 45% duty in runs shorter than 16 clk_ctl cycles. Steps are
left in that direction, so the time outside must not count: lock holds, there is no recalibration, and the
tracking step down comes on the comparator's majority. After it vctrl rests near 0.76 V with the same ripple and
vc_hi chatters at under 40% duty, which is no majority, so the count must not step back. The run lasts 30 us;
without the majority and with every outside cycle counted, lock cleared and calibration reran at 27.0 us.
"""
stop_us = 30.0
sample_ns = 4.0
detune = [
  [0, 0], [11, 0], [14, 0.00086], [15, 0.00086], [15.0625, 0.00148],
  [15.125, 0.00088], [15.1875, 0.00028], [15.25, 0.00088], [15.3125, 0.00148], [15.375, 0.00088],
  [15.4375, 0.00028], [15.5, 0.00088], [15.5625, 0.00148], [15.625, 0.00088], [15.6875, 0.00028],
  [15.75, 0.00088], [15.8125, 0.00148], [15.875, 0.00088], [15.9375, 0.00028], [16, 0.00088],
  [16.0625, 0.00148], [16.125, 0.00088], [16.1875, 0.00028], [16.25, 0.00088], [16.3125, 0.00148],
  [16.375, 0.00088], [16.4375, 0.00028], [16.5, 0.00088], [16.5625, 0.00148], [16.625, 0.00088],
  [16.6875, 0.00028], [16.75, 0.00088], [16.8125, 0.00148], [16.875, 0.00088], [16.9375, 0.00028],
  [17, 0.00088], [17.0625, 0.00148], [17.125, 0.00088], [17.1875, 0.00028], [17.25, 0.00088],
  [17.3125, 0.00148], [17.375, 0.00088], [17.4375, 0.00028], [17.5, 0.00088], [17.5625, 0.00148],
  [17.625, 0.00088], [17.6875, 0.00028], [17.75, 0.00088], [17.8125, 0.00148], [17.875, 0.00088],
  [17.9375, 0.00028], [18, 0.00088], [18.0625, 0.00148], [18.125, 0.00088], [18.1875, 0.00028],
  [18.25, 0.00088], [18.3125, 0.00148], [18.375, 0.00088], [18.4375, 0.00028], [18.5, 0.00088],
  [18.5625, 0.00148], [18.625, 0.00088], [18.6875, 0.00028], [18.75, 0.00088], [18.8125, 0.00148],
  [18.875, 0.00088], [18.9375, 0.00028], [19, 0.00088], [19.0625, 0.00148], [19.125, 0.00088],
  [19.1875, 0.00028], [19.25, 0.00088], [19.3125, 0.00148], [19.375, 0.00088], [19.4375, 0.00028],
  [19.5, 0.00088], [19.5625, 0.00148], [19.625, 0.00088], [19.6875, 0.00028], [19.75, 0.00088],
  [19.8125, 0.00148], [19.875, 0.00088], [19.9375, 0.00028], [20, 0.00088], [20.0625, 0.00148],
  [20.125, 0.00088], [20.1875, 0.00028], [20.25, 0.00088], [20.3125, 0.00148], [20.375, 0.00088],
  [20.4375, 0.00028], [20.5, 0.00088], [20.5625, 0.00148], [20.625, 0.00088], [20.6875, 0.00028],
  [20.75, 0.00088], [20.8125, 0.00148], [20.875, 0.00088], [20.9375, 0.00028], [21, 0.00088],
  [21.0625, 0.00148], [21.125, 0.00088], [21.1875, 0.00028], [21.25, 0.00088], [21.3125, 0.00148],
  [21.375, 0.00088], [21.4375, 0.00028], [21.5, 0.00088], [21.5625, 0.00148], [21.625, 0.00088],
  [21.6875, 0.00028], [21.75, 0.00088], [21.8125, 0.00148], [21.875, 0.00088], [21.9375, 0.00028],
  [22, 0.00088], [22.0625, 0.00148], [22.125, 0.00088], [22.1875, 0.00028], [22.25, 0.00088],
  [22.3125, 0.00148], [22.375, 0.00088], [22.4375, 0.00028], [22.5, 0.00088], [22.5625, 0.00148],
  [22.625, 0.00088], [22.6875, 0.00028], [22.75, 0.00088], [22.8125, 0.00148], [22.875, 0.00088],
  [22.9375, 0.00028], [23, 0.00088], [23.0625, 0.00148], [23.125, 0.00088], [23.1875, 0.00028],
  [23.25, 0.00088], [23.3125, 0.00148], [23.375, 0.00088], [23.4375, 0.00028], [23.5, 0.00088],
  [23.5625, 0.00148], [23.625, 0.00088], [23.6875, 0.00028], [23.75, 0.00088], [23.8125, 0.00148],
  [23.875, 0.00088], [23.9375, 0.00028], [24, 0.00088], [24.0625, 0.00148], [24.125, 0.00088],
  [24.1875, 0.00028], [24.25, 0.00088], [24.3125, 0.00148], [24.375, 0.00088], [24.4375, 0.00028],
  [24.5, 0.00088], [24.5625, 0.00148], [24.625, 0.00088], [24.6875, 0.00028], [24.75, 0.00088],
  [24.8125, 0.00148], [24.875, 0.00088], [24.9375, 0.00028], [25, 0.00088], [25.0625, 0.00148],
  [25.125, 0.00088], [25.1875, 0.00028], [25.25, 0.00088], [25.3125, 0.00148], [25.375, 0.00088],
  [25.4375, 0.00028], [25.5, 0.00088], [25.5625, 0.00148], [25.625, 0.00088], [25.6875, 0.00028],
  [25.75, 0.00088], [25.8125, 0.00148], [25.875, 0.00088], [25.9375, 0.00028], [26, 0.00088],
  [26.0625, 0.00148], [26.125, 0.00088], [26.1875, 0.00028], [26.25, 0.00088], [26.3125, 0.00148],
  [26.375, 0.00088], [26.4375, 0.00028], [26.5, 0.00088], [26.5625, 0.00148], [26.625, 0.00088],
  [26.6875, 0.00028], [26.75, 0.00088], [26.8125, 0.00148], [26.875, 0.00088], [26.9375, 0.00028],
  [27, 0.00088], [27.0625, 0.00148], [27.125, 0.00088], [27.1875, 0.00028], [27.25, 0.00088],
  [27.3125, 0.00148], [27.375, 0.00088], [27.4375, 0.00028], [27.5, 0.00088], [27.5625, 0.00148],
  [27.625, 0.00088], [27.6875, 0.00028], [27.75, 0.00088], [27.8125, 0.00148], [27.875, 0.00088],
  [27.9375, 0.00028], [28, 0.00088], [28.0625, 0.00148], [28.125, 0.00088], [28.1875, 0.00028],
  [28.25, 0.00088], [28.3125, 0.00148], [28.375, 0.00088], [28.4375, 0.00028], [28.5, 0.00088],
  [28.5625, 0.00148], [28.625, 0.00088], [28.6875, 0.00028], [28.75, 0.00088], [28.8125, 0.00148],
  [28.875, 0.00088], [28.9375, 0.00028], [29, 0.00088], [29.0625, 0.00148], [29.125, 0.00088],
  [29.1875, 0.00028], [29.25, 0.00088], [29.3125, 0.00148], [29.375, 0.00088], [29.4375, 0.00028],
  [29.5, 0.00088], [29.5625, 0.00148], [29.625, 0.00088], [29.6875, 0.00028], [29.75, 0.00088],
  [29.8125, 0.00148], [29.875, 0.00088], [29.9375, 0.00028], [30, 0.00088]]

[[check]]
kind = "edges"
signal = "vc_lo"
edge = "rise"
from_us = 14.0
to_us = 15.6
min = 4
about = "vc_lo chatters before the step"

[[check]]
kind = "steady"
signal = "vc_hi"
from_us = 14.0
to_us = 15.6
value = 0
about = "vc_hi stays low while vc_lo chatters"

[[check]]
kind = "edge"
signal = "segments"
edge = "fall"
after_us = 15.0
before_us = 17.0
about = "the tracking step down comes within 2 us of the ripple"

[[check]]
kind = "edges"
signal = "segments"
edge = "change"
from_us = 11.0
to_us = 30.0
value = 1
about = "one tracking step, down, and no hunting"

[[check]]
kind = "value"
signal = "segments"
at_us = 29.8
value = 3
about = "segment count 3 at the end"

[[check]]
kind = "steady"
signal = "lock"
from_us = 10.5
to_us = 30.0
value = 1
about = "lock holds through the chatter"

[[check]]
kind = "steady"
signal = "preset"
from_us = 10.5
to_us = 30.0
value = 0
about = "no recalibration"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 0.0
to_us = 30.0
value = 0
about = "cal_fail never set"

[[check]]
kind = "value"
signal = "band"
at_us = 29.8
value = 16
about = "band unchanged"

[[check]]
kind = "windows"
from_us = 10.5
to_us = 30.0
at_least = 40
min = 63
max = 65
about = "every watch window reads 64 +/- 1"
