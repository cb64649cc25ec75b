title = "No cnt_clk"
stimulus = """
The oscillator does not run (detune -1, so the model gives no fb and no cnt_clk) until 5 us, and then starts on
its typical tuning. Start-up sees no counter activity and ends at its 1.0 us limit, the first band-search
window times out, cal_fail is set and the loop is left closed. Once cnt_clk runs, two completed windows count as
a count error and calibration reruns from the band search. The model's divider starts at a quarter of a
feedback period (phase0 = 0.25), so the stopped divider rests with fb and cnt_clk high as a real one rests at a
rail; at phase 0 the model would leave both at half the supply, where the receivers toggle on noise. The run
lasts 17.5 us.
"""
stop_us = 17.5
detune = [[0.0, -1.0], [5.0, -1.0], [5.01, 0.0]]

[model]
phase0 = 0.25

[[check]]
kind = "edge"
signal = "startup"
edge = "fall"
after_us = 1.0
before_us = 1.3
about = "start-up ends at its limit, 1.0 us after the reset release"

[[check]]
kind = "timeouts"
from_us = 1.0
to_us = 5.0
min = 1
about = "the count request times out"

[[check]]
kind = "edge"
signal = "cal_fail"
after_us = 1.5
before_us = 3.5
about = "the time-out sets cal_fail"

[[check]]
kind = "steady"
signal = "pfd_en"
from_us = 3.5
to_us = 5.0
value = 1
about = "the loop is left closed"

[[check]]
kind = "edge"
signal = "cal_fail"
edge = "fall"
after_us = 5.0
before_us = 7.0
about = "counts after cnt_clk starts rerun the calibration"

[[check]]
kind = "edge"
signal = "lock"
after_us = 5.0
before_us = 17.0
about = "lock within 12 us of cnt_clk starting"

[[check]]
kind = "value"
signal = "band"
at_us = 17.2
value = 16
about = "band 16 at the end"

[[check]]
kind = "steady"
signal = "cal_fail"
from_us = 7.0
to_us = 17.5
value = 0
about = "cal_fail stays clear after the rerun"
