# Loop model: the pump's table ran on past the rails

The model's pump current is a pwl of vctrl through the pump bench's measured points, 0.1 to 1.1 V. ngspice's
pwl runs on along its end segments, so below 0.1 V the up current kept the slope it had between 0.1 and
0.2 V and reversed below about -0.1 V. A cold start of the model with the control logic at tt (deck
bench/decks/model_lock.sp on the model bench's own parameters, divider phase 0.1, netlists of the working tree
on 2026-12-22 from commit e552555) ended the band search on band 17, where the oscillator could not come down
to 6 GHz with four segments. vctrl ran to -0.15 V, where the down current's own run-on balanced it, and at the
next segment step to a lower frequency the reversed up current pulled vctrl away for good: -1e289 V at
10.9 us, then "timestep too small" at 11.1 us.

Each table now has one more point outside the grid: the up current is zero at 1.2 V and the down current zero
at 0 V, as the transistor pump's are at the rails, and beyond them both push vctrl back. The same run then
locked at 11.27 us on band 17 with two segments, vctrl resting at 0 V while the segments were searched.
