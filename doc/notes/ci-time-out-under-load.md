# CI stopped by a run's time-out under extra load

The CI run of commit c836d3f (`.ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-25) ended its pll
spec check in ERROR: the model bench failed at tt, slow and fast with "tuning.sp ran past 30 minutes", so
loop_bandwidth, phase_margin, both fallback rows and lock_time had no value. Every other row printed the same
figure as the CI run of commit 97f6ed8, and the bank ended SIGNOFF PASS. The run was stopped during its faults
check.

The cause was the machine, not the commit. Four simulations of other work (one a helper each, each one ngspice
process) ran beside CI for most of its hour, so CI's fourteen parallel ngspice processes each got about a third of
a core. The model bench's tuning run at the loop's codes needs about 620 s of CPU, 19 minutes of wall time in a CI
run alone, and under that load it passed bench.ngspice's 30-minute limit of a single run. The limit is one of wall
time, a guard against a hung simulator, so a loaded machine turns into a failed figure.

The fix is procedural: CI runs on a machine with nothing else on it, as the CI run of commit 9801d0b then did (60 min 52 s of wall time, 282 minutes of CPU, SIGNOFF PASS for the bank
and SIGNOFF OPEN for the pll). The
limit stays, since a run that hangs must fail rather than stall CI to its 120 minutes; a limit by steps would serve
better and is not built (ngspice has no option that stops a transient after a count of steps).
