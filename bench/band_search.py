"""The band search alone: the logic bench's cold starts that end just after the search, which must settle on band 16."""

import resource
import sys

from bench.logic import CASES, read_case, run_cases
from bench.ngspice import figure, folder, guarded, say

# The divider phase sweep stops at 9.2 us, 0.6 us after the search ends, and checks the band it leaves
SEARCH_CASES = ("logic_divider_phase",)


def main():
    cases = [read_case(CASES / f"{name}.toml") for name in SEARCH_CASES]
    _, misses, crashed, total = run_cases(cases, folder())
    own = resource.getrusage(resource.RUSAGE_SELF)
    say(f"CPU of the case runs: {total:.0f} s, and this script {own.ru_utime + own.ru_stime:.1f} s")
    figure("failures", len(misses))
    figure("cpu_s", total + own.ru_utime + own.ru_stime)
    if crashed:
        sys.exit(1)

    # The reason goes to standard error as the last line, where sign-off quotes it
    if misses:
        print(f"band search cases failed: {misses[0]} ({len(misses)} checks failed; see bench.log)", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    guarded(main, "band search")
