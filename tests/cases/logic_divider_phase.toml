title = "Sweep of the initial divider phase (SR-5)"
stimulus = """
Three nominal cold starts whose feedback divider starts a third of a feedback period apart (the model's
phase0 = 0, 1/3 and 2/3). The logic restarts the divider on a clk_ctl edge as it enables the detector,
so the first feedback edge after the enable must land within 1 ns of its reference edge whatever the divider's
phase was, where a divider left running could be off by up to half a reference period (2.7 ns). Each run lasts
9.2 us, into the acquisition, and the cold-start case follows one such start through to lock.
"""
stop_us = 9.2

[sweep]
phase0 = [0.0, 0.3333, 0.6667]

[[check]]
kind = "measure"
name = "acquire_offset"
min = -1.0e-9
max = 1.0e-9
about = "the first feedback edge after the enable lies within 1 ns of its reference edge"

[[check]]
kind = "value"
signal = "band"
at_us = 9.1
value = 16
about = "band 16"
