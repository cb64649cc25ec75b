"""bench.model: the cold starts' cases and the logic's release bounds read from the constraints."""

import re

import numpy as np
import pytest

from bench.model import LADDER_BANDS, SDC, lock_cases, release_delays
from bench.ngspice import SimulationError

BOUNDS = "# release\nset release_late 1.1\nset release_early 0.4\nset_max_delay $release_late -to x\n"


class Line:
    """A tuning whose frequency rises 1% a band and 0.4% a segment from 5.9 GHz at band 0, four segments."""

    def frequency(self, band, count, vctrl, fallback=False):
        return 5.9e9 * (1 + 0.01 * band + 0.004 * (count - 4) + 0.01 * (vctrl - 0.6))


def test_release_bounds_from_the_constraints():
    assert release_delays(BOUNDS) == pytest.approx((1.1e-9, 0.4e-9))
    # the project's own constraints hold both bounds, early under late
    late, early = release_delays(SDC.read_text())
    assert 0 < early < late < 2e-9


@pytest.mark.parametrize("text", [
    BOUNDS.replace("set release_early 0.4\n", ""),
    BOUNDS + "set release_late 1.2\n",
    BOUNDS.replace("0.4", "1.5"),
    BOUNDS.replace("1.1", "one"),
])
def test_garbled_release_bounds_fail(text):
    with pytest.raises(SimulationError):
        release_delays(text)


def test_ladder_places_span_one_band_step(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    cases = lock_cases(Line())
    ladder = [case for case in cases if case[0].startswith("ladder")]
    relock = [case for case in cases if case[3]]
    assert len(ladder) == len(LADDER_BANDS) == 8 and len(cases) == len(ladder) + len(relock)
    # 6 GHz at place/8 of the step from each place's band to the next: the oscillator detuned to move it there
    for place, (band, (_, detune, _, step)) in enumerate(zip(LADDER_BANDS, ladder)):
        low, high = Line().frequency(band, 4, 0.6), Line().frequency(band + 1, 4, 0.6)
        assert 6e9 / (1 + detune) == pytest.approx(low + (high - low) * place / 8, rel=1e-12)
        assert step == 0
    assert 16 in LADDER_BANDS and LADDER_BANDS.index(16) == 4
    assert len({phase for _, _, phase, _ in ladder}) == 8
    # the relock cases start from the oscillator as measured and step it lower, so 6 GHz moves up the table
    assert [step for *_, step in relock] == [-0.02, -0.04]
    assert all(detune == 0 for _, detune, _, _ in relock)
    # fallback's cold starts are the five of before, without the ladder or a step
    fallback = lock_cases(Line(), fallback=True)
    assert [case[0] for case in fallback] == [
        "fallback_lock_measured", "fallback_lock_band1", "fallback_lock_band8", "fallback_lock_band24",
        "fallback_lock_band30"]
    assert not any(step for *_, step in fallback)


def test_the_logic_models_default_delay_is_the_late_bound():
    """The logic bench's model releases restart as late as the constraints allow the routed logic."""
    text = (SDC.parent.parent / "model" / "pll_ctrl.spice").read_text()
    defaults = re.findall(r"(?m)^\+.*\bclock_to_output=([0-9.]+)n\b", text)
    assert len(defaults) == 1
    assert float(defaults[0]) * 1e-9 == pytest.approx(release_delays(SDC.read_text())[0])
