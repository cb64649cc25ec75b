import pytest

from bench.vco import case_sources


def values(lines):
    found = {}
    for line in lines:
        words = line.split()
        assert words[0] == "alter" and words[2:4] == ["dc", "="]
        found[words[1]] = float(words[4])
    return found


def test_case_sources_set_band_bits_segments_fallback_and_control():
    found = values(case_sources(1.2, 19, 3, 0.42, 1))
    assert [found[f"vband{bit}"] for bit in range(5)] == [1.2, 1.2, 0, 0, 1.2]
    assert [found[f"vseg{bit}"] for bit in range(7)] == [1.2, 1.2, 1.2, 0, 0, 0, 0]
    assert found["vfallback"] == 1.2
    assert found["vtune"] == pytest.approx(0.42)


def test_case_sources_at_the_code_ends():
    low = values(case_sources(1.08, 0, 0, 0.45, 0))
    high = values(case_sources(1.08, 31, 7, 0.75, 0))
    assert all(low[name] == 0 for name in low if name != "vtune")
    assert all(high[name] == 1.08 for name in high if name.startswith(("vband", "vseg")))
    assert high["vfallback"] == 0 and high["vtune"] == 0.75
