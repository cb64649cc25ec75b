title = "Count requests on the sampling edge (SR-4)"
stimulus = """
A nominal cold start with the synchronisers' metastable simulation model compiled in: a gate edge that comes
within 1.0 ns of a sampling edge, before or after it, leaves the first flop at a random level drawn from a fixed
seed (7). In lock, clk_ctl and cnt_clk come from the same reference edges, so every gate edge of the watch lands
within a few hundred picoseconds of a cnt_clk edge, and its resolution is random on both the opening and the
closing edge. Each edge of cnt_clk has its own synchronised gate and counter, so a window may lose or gain at
most one count. The run lasts 16 us.
"""
stop_us = 16.0
sample_ns = 4.0
defines = ["PLL_CTRL_METASTABLE", "PLL_CTRL_SEED=7", "PLL_CTRL_APERTURE=1.0"]

[[check]]
kind = "windows"
from_us = 10.5
to_us = 16.0
at_least = 12
min = 63
max = 65
differs_from = 64
about = "every watch window in lock reads 64 +/- 1, and the random resolution moves some of them"

[[check]]
kind = "steady"
signal = "lock"
from_us = 12.0
to_us = 16.0
value = 1
about = "lock holds"

[[check]]
kind = "edge"
signal = "lock"
after_us = 1.0
before_us = 12.0
about = "lock within 12 us"

[[check]]
kind = "edges"
signal = "preset"
edge = "rise"
from_us = 1.0
to_us = 16.0
value = 0
about = "no recalibration"
