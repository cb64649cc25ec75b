title = "Temperature ramp that needs tracking"
stimulus = """
A nominal cold start, then from 12.024 to 26.024 us the oscillator slows steadily by 0.4% (24 MHz, about two and a half
segment steps), as the die warming would move it, at 1.7 MHz/us. vctrl climbs out of the window and the
tracking steps the segment count up by one each time, with slew high, and lock stays set throughout. The run
lasts 28.024 us.
"""
stop_us = 28.024
sample_ns = 4.0
detune = [[0.0, 0.0], [12.024, 0.0], [26.024, -0.004]]

[[check]]
kind = "steady"
signal = "lock"
from_us = 11.524
to_us = 28.024
value = 1
about = "lock stays set through the ramp"

[[check]]
kind = "edges"
signal = "segments"
edge = "rise"
from_us = 12.024
to_us = 28.024
min = 2
max = 3
about = "two or three tracking steps up"

[[check]]
kind = "edges"
signal = "segments"
edge = "fall"
from_us = 12.024
to_us = 28.024
value = 0
about = "no step down"

[[check]]
kind = "steady"
signal = "slew"
from_us = 11.524
to_us = 28.024
value = 1
about = "slew high while tracking in lock"

[[check]]
kind = "steady"
signal = "preset"
from_us = 11.524
to_us = 28.024
value = 0
about = "no recalibration"

[[check]]
kind = "value"
signal = "band"
at_us = 27.824
value = 16
about = "band unchanged"

[[check]]
kind = "windows"
from_us = 11.524
to_us = 28.024
at_least = 30
min = 63
max = 65
about = "every watch window reads 64 +/- 1"

[[check]]
kind = "value"
signal = "vctrl"
at_us = 27.824
min = 0.42
max = 0.78
about = "vctrl back inside the window at the end"
