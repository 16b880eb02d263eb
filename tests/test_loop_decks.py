import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_decks  # noqa: E402


def fake_bench(tmp_path, kv=500e6):
    """A bench whose VCO runs are answered from a straight tuning line, and which counts them."""
    bench = loop_decks.Bench(tmp_path, "header", "netlist", "typ", 1.8, 1.2, 1)
    bench.runs = []

    def run_many(jobs):
        bench.runs += list(jobs)
        return {name: f"1/period = {16e9 + kv * (loop_decks.name_point(name)[1] - 0.9):g}" for name in jobs}

    bench.run_many = run_many
    return bench


def test_fit_finds_its_points_and_runs_each_once(tmp_path):
    bench = fake_bench(tmp_path)
    bench.vco_frequency(7, [0.9])
    fit = bench.fit(7)
    assert fit["kv"] == pytest.approx(500e6)
    assert fit["v_lock"] == pytest.approx(0.9)
    assert sorted(bench.runs) == ["vco_b7_v0p600", "vco_b7_v0p900", "vco_b7_v1p200"]


def test_short_and_long_runs_are_told_apart(tmp_path):
    bench = fake_bench(tmp_path)
    bench.tuning_points([(3, 0.4)], loop_decks.SHORT_RUN)
    bench.tuning_points([(3, 0.4)], loop_decks.LONG_RUN)
    assert bench.runs == ["tune_b3_v0p400", "vco_b3_v0p400"]


@pytest.mark.parametrize("band, vc", [(0, 0.4), (15, 1.4), (7, 0.6000000000000001)])
def test_point_names_round_trip(band, vc):
    assert loop_decks.name_point(loop_decks.point_name(band, vc, "tune")) == (band, round(vc, 3))
