# Loop model: a dead zone from sensing edges at the simulator's time points

The first closed run of the loop model (`pll_model` with its default parameters at band 16, four segments,
released from preset with the detector enabled; a scratch deck in the model's own run folder, tt, netlists of
the working tree on 2026-12-22 from commit e552555) would not settle. After the release the offset walked
between about -0.2 and +14.8 ps in fixed steps while vctrl ramped from 0.42 to 0.48 V over 0.34 us with the
offset standing still at 14.8 ps.

Cause: an adc_bridge turns an analog input into an event at the first time point past its threshold, with no
interpolation. With a 100 ps step limit the reference and feedback edges were therefore placed on a grid of
up to 100 ps, so the detector saw no change for small phase errors and the loop hunted inside that dead
zone.

Fix: the model bounds its own time step as a rising edge nears. The oscillator module knows its divider
phase, so it cuts the step to a share of the time left to the next whole period, down to edge_step; a small
module on ref_in holds the step at edge_step while the reference is rising and has not yet been sensed high.
Only rising edges are sensed, since the detector and the control-clock divider use no others. With
edge_step 0.5 ps the same run settled smoothly, at about 3.3 s of CPU a simulated microsecond; the phase-step
runs use 0.5 ps and the cold starts 10 ps.
