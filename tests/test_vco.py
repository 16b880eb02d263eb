import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco  # noqa: E402
from model.measure import MeasureError  # noqa: E402

GHZ = 1e9


def linear_band(f_low, kv, vcs):
    return {vc: f_low + kv * (vc - 0.4) for vc in vcs}


def bank(first, step, kv, vcs, codes=range(16)):
    """Bands falling by `step` from `first` at 0.4 V, each rising by kv over the window."""
    return {band: linear_band(first - band * step, kv, vcs) for band in codes}


# GRID

def test_grid_has_eleven_points():
    assert vco.grid(0.4, 1.4, 0.1) == [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]


def test_grid_refuses_a_broken_step():
    with pytest.raises(MeasureError):
        vco.grid(0.4, 1.4, 0.3)


# LOG READING

def test_read_tuning():
    log = "noise\ntune 7 0.4 1.56960E+10 1.4682\ntune 7 1.4 1.62617E+10 2.0488\n"
    points = vco.read_tuning(log, 7, [0.4, 1.4])
    assert points[0.4] == (15.696e9, 1.4682)
    assert points[1.4][0] == pytest.approx(16.2617e9)


@pytest.mark.parametrize("log", [
    "tune 7 0.4 1.5696E+10 1.4\n",                                  # 1.4 V missing
    "tune 7 0.4 1.5696E+10 1.4\ntune 7 1.4 nan 1.5\n",              # no frequency
    "tune 7 0.4 1.5696E+10 1.4\ntune 7 1.4 0 0\n",                  # no oscillation
    "tune 7 0.4 1.5696E+10 1.4\ntune 7 1.4 1.6E+10\n",              # short line
    "tune 7 0.4 1.5696E+10 1.4\ntune 8 1.4 1.6E+10 1.5\n",          # other band
    "tune 7 0.4 1.5696E+10 1.4\ntune 7 0.4 1.5696E+10 1.4\n",       # repeated point
    "tune 7 0.4 1.5696E+10 1.4\ntune 7 1.4 16GHz 1.5\n",            # garbled number
    "",
])
def test_read_tuning_refuses(log):
    with pytest.raises(MeasureError):
        vco.read_tuning(log, 7, [0.4, 1.4])


def test_read_port():
    log = "port 0.4 3.034e-12 408 1.05e8\nport 0.9 3.003e-12 491 1.07e8\n"
    ports = vco.read_port(log, [0.4, 0.9])
    assert ports[0.9] == (3.003e-12, 491.0, 1.07e8)


@pytest.mark.parametrize("log", [
    "port 0.4 3.034e-12 408 1.05e8\n",
    "port 0.4 3.034e-12 408 1.05e8\nport 0.9 3.003e-12 491 0\n",
    "port 0.4 3.034e-12 408 1.05e8\nport 0.9 3pF 491 1e8\n",
])
def test_read_port_refuses(log):
    with pytest.raises(MeasureError):
        vco.read_port(log, [0.4, 0.9])


def test_read_held():
    assert vco.read_held("x\nheld 1.2913 1.6021e-04 1.6465\n") == {"vbase": 1.2913, "itail": 1.6021e-4,
                                                                  "vwell": 1.6465}


@pytest.mark.parametrize("log", ["", "held 1.29\n", "held 1.29 1.6e-4\n", "held 1.29 abc 1.65\n",
                                 "held 0.1 1.6e-4 1.65\n", "held 1.29 1.6e-4 0.2\n",
                                 "held 1.29 1.6e-4 1.65\nheld 1.29 1.6e-4 1.65\n"])
def test_read_held_refuses(log):
    with pytest.raises(MeasureError):
        vco.read_held(log)


# RANGE AND OVERLAP

def test_coverage_and_overlap_of_a_regular_bank():
    table = bank(17.0 * GHZ, 0.15 * GHZ, 0.5 * GHZ, [0.4, 1.4])
    low, high = vco.coverage(table)
    assert low == pytest.approx(17.0 * GHZ - 15 * 0.15 * GHZ)
    assert high == pytest.approx(17.5 * GHZ)
    gaps = vco.overlaps(table)
    assert len(gaps) == 15
    assert all(gap == pytest.approx(0.35 * GHZ) for gap in gaps.values())


@pytest.mark.parametrize("narrow", [3, 11])
def test_overlap_finds_the_narrow_pair_wherever_it_is(narrow):
    table = bank(17.0 * GHZ, 0.15 * GHZ, 0.5 * GHZ, [0.4, 1.4])
    table[narrow + 1] = {vc: hz - 0.3 * GHZ for vc, hz in table[narrow + 1].items()}
    gaps = vco.overlaps(table)
    worst = min(gaps, key=gaps.get)
    assert worst == narrow
    assert gaps[narrow] == pytest.approx(0.05 * GHZ)


def test_overlap_is_negative_for_a_gap():
    table = {0: {0.4: 16.0 * GHZ, 1.4: 16.2 * GHZ}, 1: {0.4: 15.6 * GHZ, 1.4: 15.9 * GHZ}}
    assert vco.overlaps(table)[0] == pytest.approx(-0.1 * GHZ)


def test_overlap_refuses_missing_codes():
    table = bank(17.0 * GHZ, 0.15 * GHZ, 0.5 * GHZ, [0.4, 1.4], codes=[0, 1, 3])
    with pytest.raises(MeasureError):
        vco.overlaps(table)


def test_coverage_refuses_an_empty_table():
    with pytest.raises(MeasureError):
        vco.coverage({})


# LOCKING RANGE

def test_locking_bands():
    table = bank(17.02 * GHZ, 0.15 * GHZ, 0.5 * GHZ, [0.4, 1.4])
    # band b spans 17.02 - 0.15 b to 17.52 - 0.15 b GHz
    assert vco.locking_bands(table) == [5, 6, 7, 8, 9, 10, 11, 12]


def test_locking_bands_refuse_a_bank_out_of_range():
    with pytest.raises(MeasureError):
        vco.locking_bands(bank(20.0 * GHZ, 0.15 * GHZ, 0.5 * GHZ, [0.4, 1.4]))


def test_gain_steps_keep_only_steps_meeting_the_range():
    vcs = vco.grid(0.4, 1.4, 0.1)
    table = {0: linear_band(16.0 * GHZ, 0.6 * GHZ, vcs)}
    steps = vco.gain_steps(table, [0])
    # 16.0 to 16.6 GHz: steps up to the one holding 16.4 GHz, 1.0 to 1.1 V
    assert [(v1, v2) for _, v1, v2, *_ in steps] == [(0.4, 0.5), (0.5, 0.6), (0.6, 0.7), (0.7, 0.8),
                                                      (0.8, 0.9), (0.9, 1.0), (1.0, 1.1)]
    assert all(kv == pytest.approx(0.6e9) for *_, kv in steps)


def test_gain_steps_refuse_a_gap_inside_the_range():
    table = {0: {0.4: 15.9 * GHZ, 0.5: 15.95 * GHZ, 0.8: 16.1 * GHZ}}
    with pytest.raises(MeasureError):
        vco.gain_steps(table, [0])


def test_gain_steps_accept_a_gap_outside_the_range():
    table = {0: {0.4: 16.3 * GHZ, 0.5: 16.36 * GHZ, 0.6: 16.42 * GHZ, 1.4: 16.9 * GHZ}}
    steps = vco.gain_steps(table, [0])
    assert [(v1, v2) for _, v1, v2, *_ in steps] == [(0.4, 0.5), (0.5, 0.6)]


def test_gain_steps_refuse_close_points():
    with pytest.raises(MeasureError):
        vco.gain_steps({0: {0.4: 16.0 * GHZ, 0.45: 16.02 * GHZ}}, [0])


@pytest.mark.parametrize("order", [(300e6, 700e6), (700e6, 300e6)])
def test_gain_span_picks_both_extremes_in_either_order(order):
    steps = [(7, 0.4, 0.5, 0, 0, order[0]), (7, 0.5, 0.6, 0, 0, 500e6), (7, 0.6, 0.7, 0, 0, order[1])]
    least, most, span = vco.gain_span(steps)
    assert (least, most) == (300e6, 700e6)
    assert span == pytest.approx(7 / 3)


@pytest.mark.parametrize("gains", [[], [500e6, 0.0], [500e6, -100e6]])
def test_gain_span_refuses(gains):
    with pytest.raises(MeasureError):
        vco.gain_span([(0, 0.4, 0.5, 0, 0, kv) for kv in gains])


# REACH

def test_reach_in_band_steps():
    table = bank(17.0 * GHZ, 0.15 * GHZ, 0.5 * GHZ, [0.4, 1.4])
    assert vco.reach(table, [6, 7, 8]) == pytest.approx(0.5 / 0.15)


@pytest.mark.parametrize("short", [6, 8])
def test_reach_takes_the_shortest_band_in_either_place(short):
    table = bank(17.0 * GHZ, 0.15 * GHZ, 0.5 * GHZ, [0.4, 1.4])
    middle = 17.0 * GHZ - short * 0.15 * GHZ + 0.25 * GHZ
    table[short] = {0.4: middle - 0.15 * GHZ, 1.4: middle + 0.15 * GHZ}
    assert vco.reach(table, [6, 7, 8]) == pytest.approx(2.0)


def test_reach_refuses_a_lone_band():
    with pytest.raises(MeasureError):
        vco.reach({7: {0.4: 16.0 * GHZ, 1.4: 16.5 * GHZ}}, [7])


# POINT SELECTION

def test_needed_points_between_the_ends():
    vcs = vco.grid(0.4, 1.4, 0.1)
    table = {0: {0.4: 16.0 * GHZ, 1.4: 16.8 * GHZ}, 1: {0.4: 15.2 * GHZ, 1.4: 15.55 * GHZ},
             2: {0.4: 15.3 * GHZ, 1.4: 16.3 * GHZ}}
    needed = vco.needed_points(table, [0, 1, 2], vcs)
    # band 0 reaches 16.4 GHz at 0.9 V, so the step 0.9-1.0 V is the last one needed
    assert needed[0] == [0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
    assert 1 not in needed
    # band 2 passes 15.6 GHz at 0.7 V
    assert needed[2] == [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]


def test_needed_points_refuse_a_band_of_one_point():
    with pytest.raises(MeasureError):
        vco.needed_points({0: {0.4: 16.0 * GHZ}}, [0], [0.4, 0.5])


def test_probe_order_walks_out_to_the_neighbours():
    table = bank(17.02 * GHZ, 0.15 * GHZ, 0.5 * GHZ, [0.4, 1.4])
    done = {band: table[band] for band in (5, 6, 7, 8, 9)}
    # bands 5 to 12 lock; 4 and 13 are their outer neighbours
    assert vco.probe_order(done, done) == [4, 10]
    done = {band: table[band] for band in range(4, 14)}
    assert vco.probe_order(done, done) == []


def test_probe_order_refuses_bands_out_of_order():
    table = {5: {0.4: 16.0 * GHZ, 1.4: 16.5 * GHZ}, 6: {0.4: 16.1 * GHZ, 1.4: 16.6 * GHZ}}
    with pytest.raises(MeasureError):
        vco.probe_order(table, table)


def test_nearest_band_centres_on_16_ghz():
    table = bank(17.0 * GHZ, 0.15 * GHZ, 0.5 * GHZ, [0.4, 1.4])
    # band 8 spans 15.8 to 16.3 GHz, centred at 16.05 GHz; band 9 at 15.9 GHz
    assert vco.nearest_band(table, [6, 7, 8, 9, 10]) == 8


def test_short_run_stops_two_cycles_after_the_last_crossing():
    stop, first, last = vco.short_run({0.4: 16.0 * GHZ, 1.4: 16.6 * GHZ}, (1.5e-9, 6, 18))
    assert (first, last) == (6, 18)
    assert stop == pytest.approx(20 / (0.97 * 16.0 * GHZ))


def test_short_run_keeps_the_full_run_for_a_slow_band():
    assert vco.short_run({0.4: 12.0 * GHZ, 1.4: 12.5 * GHZ}, (1.5e-9, 6, 18))[0] == 1.5e-9


# PUSHING FROM VDD

def test_pushing_of_a_falling_frequency():
    assert vco.pushing({1.80: 15.9990 * GHZ, 1.85: 15.9758 * GHZ}) == pytest.approx(-464e6)


def test_pushing_is_the_same_in_either_order():
    rising = {1.85: 16.0100 * GHZ, 1.80: 16.0000 * GHZ}
    assert vco.pushing(rising) == pytest.approx(200e6)
    assert vco.pushing(dict(reversed(list(rising.items())))) == pytest.approx(200e6)


@pytest.mark.parametrize("points", [
    {1.80: 16 * GHZ},
    {1.80: 16 * GHZ, 1.85: 16 * GHZ, 1.90: 16 * GHZ},
    {1.80: 16 * GHZ, 1.8001: 16.1 * GHZ},
    {1.80: 16 * GHZ, 1.85: float("nan")},
    {1.80: 16 * GHZ, 1.85: 0.0},
])
def test_pushing_refuses(points):
    with pytest.raises(MeasureError):
        vco.pushing(points)


@pytest.mark.parametrize("vdd, other", [(1.80, 1.85), (1.71, 1.76), (1.89, 1.84)])
def test_supply_step_stays_inside_the_range(vdd, other):
    assert vco.supply_step(vdd) == pytest.approx(other)


def test_local_gain_over_two_steps():
    table = {6: linear_band(16 * GHZ, 500e6, [0.8, 0.9, 1.0])}
    assert vco.local_gain(table, 6, 0.9) == pytest.approx(500e6)


def test_local_gain_at_the_ends_of_the_window():
    table = {6: {0.4: 16 * GHZ, 0.5: 16.04 * GHZ, 1.3: 16.5 * GHZ, 1.4: 16.53 * GHZ}}
    assert vco.local_gain(table, 6, 0.4) == pytest.approx(400e6)
    assert vco.local_gain(table, 6, 1.4) == pytest.approx(300e6)


@pytest.mark.parametrize("table", [
    {6: {0.8: 16 * GHZ, 1.0: 16.1 * GHZ}},
    {6: {0.8: 16.1 * GHZ, 0.9: 16.05 * GHZ, 1.0: 16 * GHZ}},
    {5: linear_band(16 * GHZ, 500e6, [0.8, 0.9, 1.0])},
])
def test_local_gain_refuses(table):
    with pytest.raises(MeasureError):
        vco.local_gain(table, 6, 0.9)


def pushing_case():
    table = {6: {0.4: 16 * GHZ, 0.5: 16.05 * GHZ, 0.8: 16.2 * GHZ, 0.9: 16.25 * GHZ, 1.0: 16.3 * GHZ,
                 1.3: 16.45 * GHZ, 1.4: 16.48 * GHZ}}
    supplies = {0.4: {1.80: 16 * GHZ, 1.85: 16.0005 * GHZ},       # +10 MHz/V against 500
                0.9: {1.80: 16.25 * GHZ, 1.85: 16.249 * GHZ},     # -20 MHz/V against 500
                1.4: {1.80: 16.48 * GHZ, 1.85: 16.4785 * GHZ}}    # -30 MHz/V against 300
    return table, supplies


def test_worst_pushing_takes_the_largest_share_of_k_v():
    table, supplies = pushing_case()
    found, worst = vco.worst_pushing(supplies, table, 6)
    assert worst == 1.4
    assert found[1.4][0] == pytest.approx(-30e6)
    assert found[0.9] == (pytest.approx(-20e6), pytest.approx(500e6))
    assert found[0.4][0] == pytest.approx(10e6)


def test_worst_pushing_in_the_other_order():
    table, supplies = pushing_case()
    supplies[0.4] = {1.80: 16 * GHZ, 1.85: 16.002 * GHZ}        # +40 MHz/V against 500, 0.08
    found, worst = vco.worst_pushing(dict(reversed(list(supplies.items()))), table, 6)
    assert worst == 1.4
    supplies[0.4] = {1.80: 16 * GHZ, 1.85: 16.003 * GHZ}        # +60 MHz/V against 500, 0.12
    assert vco.worst_pushing(supplies, table, 6)[1] == 0.4


def test_worst_pushing_refuses_an_empty_run():
    table, _ = pushing_case()
    with pytest.raises(MeasureError):
        vco.worst_pushing({}, table, 6)


@pytest.mark.parametrize("line", [".param vdd=1.8", ".PARAM vdd = 1.8", "  .param vdd =1.8"])
def test_bench_at_another_supply_moves_only_vdd(tmp_path, line):
    header = tmp_path / "header.spice"
    header.write_text(f"* typ\n{line}\n.param vddl=1.2\n")
    bench = vco.VcoBench(tmp_path, str(header), "cells.spice", "typ", 1.8, 1.2, 1)
    moved = bench.at_supply(1.85, "supply")
    assert moved.vdd == 1.85
    assert Path(moved.header).read_text() == "* typ\n.param vdd=1.85\n.param vddl=1.2\n"


def test_bench_at_another_supply_needs_one_vdd_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.param vddl=1.2\n")
    with pytest.raises(MeasureError):
        vco.VcoBench(tmp_path, str(header), "cells.spice", "typ", 1.8, 1.2, 1).at_supply(1.85, "supply")
