title = "Comparator chatter at the upper threshold with steps left (LR-13)"
stimulus = """
A nominal cold start to lock at segment count 4, then from 11 to 14 us the oscillator slows by 0.0875% (5.25 MHz)
so that vctrl comes to rest near the upper threshold, about 0.776 V. From 15 us a 4 MHz triangle of 0.04% (2.4
MHz) rides on that detune, and vctrl swings about 0.1 V either side of the threshold, so that vc_hi chatters at
about 50% duty with runs of about 12 clk_ctl cycles, never the 16 in a row that a steady comparator needs. Steps
are left in that direction, so the time outside must not count: lock holds, there is no recalibration, and the
tracking step up comes on the comparator's majority. The run lasts 30 us; without the majority and with every
outside cycle counted, lock cleared and calibration reran at 26.1 us.
"""
stop_us = 30.0
sample_ns = 4.0
detune = [
  [0, 0], [11, 0], [14, -0.000875], [15, -0.000875], [15.0625, -0.000475],
  [15.125, -0.000875], [15.1875, -0.001275], [15.25, -0.000875], [15.3125, -0.000475], [15.375, -0.000875],
  [15.4375, -0.001275], [15.5, -0.000875], [15.5625, -0.000475], [15.625, -0.000875], [15.6875, -0.001275],
  [15.75, -0.000875], [15.8125, -0.000475], [15.875, -0.000875], [15.9375, -0.001275], [16, -0.000875],
  [16.0625, -0.000475], [16.125, -0.000875], [16.1875, -0.001275], [16.25, -0.000875], [16.3125, -0.000475],
  [16.375, -0.000875], [16.4375, -0.001275], [16.5, -0.000875], [16.5625, -0.000475], [16.625, -0.000875],
  [16.6875, -0.001275], [16.75, -0.000875], [16.8125, -0.000475], [16.875, -0.000875], [16.9375, -0.001275],
  [17, -0.000875], [17.0625, -0.000475], [17.125, -0.000875], [17.1875, -0.001275], [17.25, -0.000875],
  [17.3125, -0.000475], [17.375, -0.000875], [17.4375, -0.001275], [17.5, -0.000875], [17.5625, -0.000475],
  [17.625, -0.000875], [17.6875, -0.001275], [17.75, -0.000875], [17.8125, -0.000475], [17.875, -0.000875],
  [17.9375, -0.001275], [18, -0.000875], [18.0625, -0.000475], [18.125, -0.000875], [18.1875, -0.001275],
  [18.25, -0.000875], [18.3125, -0.000475], [18.375, -0.000875], [18.4375, -0.001275], [18.5, -0.000875],
  [18.5625, -0.000475], [18.625, -0.000875], [18.6875, -0.001275], [18.75, -0.000875], [18.8125, -0.000475],
  [18.875, -0.000875], [18.9375, -0.001275], [19, -0.000875], [19.0625, -0.000475], [19.125, -0.000875],
  [19.1875, -0.001275], [19.25, -0.000875], [19.3125, -0.000475], [19.375, -0.000875], [19.4375, -0.001275],
  [19.5, -0.000875], [19.5625, -0.000475], [19.625, -0.000875], [19.6875, -0.001275], [19.75, -0.000875],
  [19.8125, -0.000475], [19.875, -0.000875], [19.9375, -0.001275], [20, -0.000875], [20.0625, -0.000475],
  [20.125, -0.000875], [20.1875, -0.001275], [20.25, -0.000875], [20.3125, -0.000475], [20.375, -0.000875],
  [20.4375, -0.001275], [20.5, -0.000875], [20.5625, -0.000475], [20.625, -0.000875], [20.6875, -0.001275],
  [20.75, -0.000875], [20.8125, -0.000475], [20.875, -0.000875], [20.9375, -0.001275], [21, -0.000875],
  [21.0625, -0.000475], [21.125, -0.000875], [21.1875, -0.001275], [21.25, -0.000875], [21.3125, -0.000475],
  [21.375, -0.000875], [21.4375, -0.001275], [21.5, -0.000875], [21.5625, -0.000475], [21.625, -0.000875],
  [21.6875, -0.001275], [21.75, -0.000875], [21.8125, -0.000475], [21.875, -0.000875], [21.9375, -0.001275],
  [22, -0.000875], [22.0625, -0.000475], [22.125, -0.000875], [22.1875, -0.001275], [22.25, -0.000875],
  [22.3125, -0.000475], [22.375, -0.000875], [22.4375, -0.001275], [22.5, -0.000875], [22.5625, -0.000475],
  [22.625, -0.000875], [22.6875, -0.001275], [22.75, -0.000875], [22.8125, -0.000475], [22.875, -0.000875],
  [22.9375, -0.001275], [23, -0.000875], [23.0625, -0.000475], [23.125, -0.000875], [23.1875, -0.001275],
  [23.25, -0.000875], [23.3125, -0.000475], [23.375, -0.000875], [23.4375, -0.001275], [23.5, -0.000875],
  [23.5625, -0.000475], [23.625, -0.000875], [23.6875, -0.001275], [23.75, -0.000875], [23.8125, -0.000475],
  [23.875, -0.000875], [23.9375, -0.001275], [24, -0.000875], [24.0625, -0.000475], [24.125, -0.000875],
  [24.1875, -0.001275], [24.25, -0.000875], [24.3125, -0.000475], [24.375, -0.000875], [24.4375, -0.001275],
  [24.5, -0.000875], [24.5625, -0.000475], [24.625, -0.000875], [24.6875, -0.001275], [24.75, -0.000875],
  [24.8125, -0.000475], [24.875, -0.000875], [24.9375, -0.001275], [25, -0.000875], [25.0625, -0.000475],
  [25.125, -0.000875], [25.1875, -0.001275], [25.25, -0.000875], [25.3125, -0.000475], [25.375, -0.000875],
  [25.4375, -0.001275], [25.5, -0.000875], [25.5625, -0.000475], [25.625, -0.000875], [25.6875, -0.001275],
  [25.75, -0.000875], [25.8125, -0.000475], [25.875, -0.000875], [25.9375, -0.001275], [26, -0.000875],
  [26.0625, -0.000475], [26.125, -0.000875], [26.1875, -0.001275], [26.25, -0.000875], [26.3125, -0.000475],
  [26.375, -0.000875], [26.4375, -0.001275], [26.5, -0.000875], [26.5625, -0.000475], [26.625, -0.000875],
  [26.6875, -0.001275], [26.75, -0.000875], [26.8125, -0.000475], [26.875, -0.000875], [26.9375, -0.001275],
  [27, -0.000875], [27.0625, -0.000475], [27.125, -0.000875], [27.1875, -0.001275], [27.25, -0.000875],
  [27.3125, -0.000475], [27.375, -0.000875], [27.4375, -0.001275], [27.5, -0.000875], [27.5625, -0.000475],
  [27.625, -0.000875], [27.6875, -0.001275], [27.75, -0.000875], [27.8125, -0.000475], [27.875, -0.000875],
  [27.9375, -0.001275], [28, -0.000875], [28.0625, -0.000475], [28.125, -0.000875], [28.1875, -0.001275],
  [28.25, -0.000875], [28.3125, -0.000475], [28.375, -0.000875], [28.4375, -0.001275], [28.5, -0.000875],
  [28.5625, -0.000475], [28.625, -0.000875], [28.6875, -0.001275], [28.75, -0.000875], [28.8125, -0.000475],
  [28.875, -0.000875], [28.9375, -0.001275], [29, -0.000875], [29.0625, -0.000475], [29.125, -0.000875],
  [29.1875, -0.001275], [29.25, -0.000875], [29.3125, -0.000475], [29.375, -0.000875], [29.4375, -0.001275],
  [29.5, -0.000875], [29.5625, -0.000475], [29.625, -0.000875], [29.6875, -0.001275], [29.75, -0.000875],
  [29.8125, -0.000475], [29.875, -0.000875], [29.9375, -0.001275], [30, -0.000875]]

[[check]]
kind = "edges"
signal = "vc_hi"
edge = "rise"
from_us = 14.0
to_us = 15.6
min = 4
about = "vc_hi chatters before the step"

[[check]]
kind = "steady"
signal = "vc_lo"
from_us = 14.0
to_us = 15.6
value = 0
about = "vc_lo stays low while vc_hi chatters"

[[check]]
kind = "edge"
signal = "segments"
edge = "rise"
after_us = 15.0
before_us = 17.0
about = "the tracking step up comes within 2 us of the ripple"

[[check]]
kind = "edges"
signal = "segments"
edge = "change"
from_us = 11.0
to_us = 30.0
value = 1
about = "one tracking step, up, and no hunting"

[[check]]
kind = "value"
signal = "segments"
at_us = 29.8
value = 5
about = "segment count 5 at the end"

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
