"""The pump's up and down currents at the loop's code against the equalising loop's mismatch budget, from the model
bench's table deck."""

from bench.blocks import pump
from bench.ngspice import figure, guarded, own_check_end, say
from meas.pump import worst_mismatch

# The equalising loop holds the up and down currents within 4% at 3 sigma (design review of the architecture,
# DR-4). Without mismatch every table point from 0.4 to 0.8 V, which spans the comparator window, must hold that in
# both modes.
BUDGET = 0.04
LEVELS = (0.4, 0.8)


def main():
    tables = pump()
    misses = []
    for mode, (grid, up, down) in tables.items():
        mismatch, level = worst_mismatch(grid, up, down, *LEVELS)
        say(f"{mode}: worst mismatch {mismatch * 100:+.2f}% at {level:.1f} V")
        figure(f"{mode}_mismatch_pct", mismatch * 100)
        if abs(mismatch) > BUDGET:
            misses.append(f"{mode} {mismatch * 100:+.1f}% at {level:.1f} V")
    own_check_end(misses, f"pump mismatch outside the {BUDGET * 100:.0f}% budget")


if __name__ == "__main__":
    guarded(main, "pump match")
