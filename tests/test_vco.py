import sys
from pathlib import Path

import numpy as np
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



# PUSHING FROM BOTH SUPPLIES

def logic_case(pushes, table):
    """vddl runs at 1.20 and 1.25 V whose frequency moves by `pushes` Hz/V at each vc of band 6."""
    return {vc: {1.20: table[6][vc], 1.25: table[6][vc] + push * 0.05} for vc, push in pushes.items()}


def flipped(pushings):
    return {supply: dict(reversed(list(points.items()))) for supply, points in reversed(list(pushings.items()))}


@pytest.mark.parametrize("order", [dict, flipped])
def test_worst_over_supplies_takes_vddl_when_it_pushes_more(order):
    table, vdd = pushing_case()
    vddl = logic_case({0.4: 5e6, 0.9: -60e6, 1.4: 3e6}, table)     # 0.12 of K_v at 0.9 V
    found, worst, overall = vco.worst_over_supplies(order({"vdd": vdd, "vddl": vddl}), table, 6)
    assert overall == ("vddl", 0.9)
    assert worst == {"vdd": 1.4, "vddl": 0.9}
    assert found["vddl"][0.9] == (pytest.approx(-60e6), pytest.approx(500e6))
    assert found["vdd"][1.4][0] == pytest.approx(-30e6)


@pytest.mark.parametrize("order", [dict, flipped])
def test_worst_over_supplies_takes_vdd_when_it_pushes_more(order):
    table, vdd = pushing_case()
    vddl = logic_case({0.4: 5e6, 0.9: 40e6, 1.4: -12e6}, table)     # 0.08 and 0.04 of K_v
    found, worst, overall = vco.worst_over_supplies(order({"vdd": vdd, "vddl": vddl}), table, 6)
    assert overall == ("vdd", 1.4)
    assert worst == {"vdd": 1.4, "vddl": 0.9}
    assert found["vddl"][1.4][0] == pytest.approx(-12e6)


@pytest.mark.parametrize("change", ["no vddl", "vddl without 1.4 V", "vdd without 0.4 V", "a third supply",
                                    "vddl at 0.5 V too"])
def test_worst_over_supplies_refuses(change):
    table, vdd = pushing_case()
    vddl = logic_case({0.4: 5e6, 0.9: 40e6, 1.4: -12e6}, table)
    pushings = {"vdd": vdd, "vddl": vddl}
    if change == "no vddl":
        del pushings["vddl"]
    elif change == "vddl without 1.4 V":
        del vddl[1.4]
    elif change == "vdd without 0.4 V":
        del vdd[0.4]
    elif change == "a third supply":
        pushings["vddb"] = dict(vddl)
    else:
        table[6][0.5] = 16.05 * GHZ
        vddl[0.5] = {1.20: 16.05 * GHZ, 1.25: 16.05 * GHZ}
    with pytest.raises(MeasureError):
        vco.worst_over_supplies(pushings, table, 6)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_share_in_either_order(reverse):
    shares = {("vdd", 0.4): (10e6, 500e6), ("vddl", 0.9): (-36e6, 400e6), ("vdd", 1.4): (30e6, 300e6)}
    if reverse:
        shares = dict(reversed(list(shares.items())))
    assert vco.worst_share(shares) == ("vdd", 1.4)
    shares[("vddl", 0.9)] = (-45e6, 400e6)
    assert vco.worst_share(shares) == ("vddl", 0.9)


@pytest.mark.parametrize("shares", [{}, {("vdd", 0.9): (float("nan"), 500e6)}, {("vdd", 0.9): (10e6, 0.0)},
                                    {("vdd", 0.9): (10e6, -500e6)}])
def test_worst_share_refuses(shares):
    with pytest.raises(MeasureError):
        vco.worst_share(shares)


@pytest.mark.parametrize("vddl, other", [(1.20, 1.25), (1.14, 1.19), (1.26, 1.21)])
def test_logic_supply_step_stays_inside_its_range(vddl, other):
    assert vco.supply_step(vddl, middle=vco.SUPPLY_MIDDLE["vddl"]) == pytest.approx(other)


def test_bench_at_another_logic_supply_moves_only_the_ip_pin(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.param vdd=1.8\n.param vddl=1.2\n")
    bench = vco.VcoBench(tmp_path, str(header), "cells.spice", "typ", 1.8, 1.2, 3)
    bench.slots = object()
    moved = bench.at_supply(1.25, "logic", "vddl")
    assert (moved.vdd, moved.vddl, moved.header, moved.slots) == (1.8, 1.25, str(header), bench.slots)
    deck = moved.deck("title", "body")
    assert "\nvlogic vddl 0 1.25\n" in deck
    assert "\nvsupply vdd 0 {vdd}\n" in deck and "\nvdrive vddb 0 {vddl} " in deck
    assert vco.LOGIC_SOURCE in bench.deck("title", "body")
    assert header.read_text() == "* typ\n.param vdd=1.8\n.param vddl=1.2\n"
    both = moved.at_supply(1.85, "supply", "vdd")
    assert (both.vdd, both.vddl) == (1.85, 1.25)
    assert "\nvlogic vddl 0 1.25\n" in both.deck("title", "body")


def test_bench_at_another_supply_refuses_an_unknown_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.param vdd=1.8\n")
    with pytest.raises(MeasureError):
        vco.VcoBench(tmp_path, str(header), "cells.spice", "typ", 1.8, 1.2, 1).at_supply(0.05, "ground", "vss")


def test_a_moved_logic_pin_needs_its_source_in_the_deck(tmp_path, monkeypatch):
    bench = vco.VcoBench(tmp_path, "header.spice", "cells.spice", "typ", 1.8, 1.2, 1)
    monkeypatch.setattr(vco.Bench, "deck", lambda self, title, body, behavioural=False: f"{title}\n{body}\n.end\n")
    bench.logic_pin = 1.25
    with pytest.raises(MeasureError):
        bench.deck("title", "body")


# PUSHING AT 1 MHZ

CASES = Path(__file__).resolve().parent / "cases"


def ripple_log():
    return (CASES / "vco_ripple_fast.log").read_text()


def stepped_log():
    return (CASES / "vco_stepped_fast.log").read_text()


def test_read_ripple_of_a_fast_run():
    points, transfers = vco.read_ripple(ripple_log(), [0.9])
    assert points == {0.9: {"vbase": 1.41794, "itail": 0.000178615, "vwell": 1.63526}}
    assert transfers[0.9]["vdd"]["vbase"] == (complex(0.968286, 5.65975e-06), complex(0.9984, -0.000390891))
    assert transfers[0.9]["vdd"]["vwell"][1] == complex(0.0769273, 0.0675739)
    assert transfers[0.9]["vddl"]["vddl"] == (1, 1)
    assert transfers[0.9]["vddl"]["vdd"] == (0, 0)
    assert sorted(transfers[0.9]["vdd"]) == sorted(vco.RIPPLE_NODES)


@pytest.mark.parametrize("old, new", [
    ("ripple 0.9 vddl vwell 1 1E+06 6.71708E-21 -1.88718E-21 -1.50367E-09 3.24128E-10\n", ""),
    ("0.9984 -0.000390891", "0.9984 -0.00039o891"),
    ("0.9984 -0.000390891", "0.9984"),
    ("ripple 0.9 vdd tailgate 1 1E+06", "ripple 0.9 vdd tailgate 1 1E+05"),
    ("ripple 0.9 vdd tailgate", "ripple 0.9 vdd itail"),
    ("ripple 0.9 vdd vdd 1 1E+06 1 0 1 0\n", "ripple 0.9 vdd vdd 1 1E+06 1 0 1 0\nripple 0.9 vdd vdd 1 1E+06 1 0 1 0\n"),
    ("ripple 0.9 vdd vdd 1 1E+06 1 0 1 0", "ripple 0.9 vdd vdd 1 1E+06 1 0 nan 0"),
    ("point 0.9 1.41794 0.000178615 1.63526\n", ""),
    ("point 0.9 1.41794 0.000178615 1.63526", "point 0.9 1.41794 0.178615 1.63526"),
])
def test_read_ripple_refuses(old, new):
    log = ripple_log()
    assert old in log
    with pytest.raises(MeasureError):
        vco.read_ripple(log.replace(old, new), [0.9])


def test_read_ripple_refuses_a_vc_it_lacks():
    with pytest.raises(MeasureError):
        vco.read_ripple(ripple_log(), [0.4, 0.9])


def test_read_stepped_of_a_fast_run():
    assert vco.read_stepped(stepped_log(), 12, 0.9) == 1.598121248660e10
    nodes = vco.read_nodes(stepped_log(), 0.9)
    assert nodes == {"vbase": 1.4179, "tailgate": 0.491161, "vwell": 1.6348, "vdd": 1.89, "vddl": 1.26}


@pytest.mark.parametrize("old, new", [
    ("stepped_hz = 1.598121248660e+10\n", ""),
    ("stepped_hz = 1.598121248660e+10", "stepped_hz = 1.599121248660e+10"),
    ("stepped_hz = 1.598121248660e+10", "stepped_hz = 1.5981212486.60e+10"),
    ("tune 12 0.9 1.59812E+10 2.28154", "tune 12 0.9 0 0"),
])
def test_read_stepped_refuses(old, new):
    log = stepped_log()
    assert old in log
    with pytest.raises(MeasureError):
        vco.read_stepped(log.replace(old, new), 12, 0.9)


@pytest.mark.parametrize("old, new", [
    ("nodes 0.9 1.4179 0.491161 1.6348 1.89 1.26\n", ""),
    ("nodes 0.9 1.4179 0.491161 1.6348 1.89 1.26", "nodes 0.9 1.4179 0.491161 1.6348 1.89"),
    ("nodes 0.9 1.4179", "nodes 0.4 1.4179"),
    ("nodes 0.9 1.4179", "nodes 0.9 1.41.79"),
])
def test_read_nodes_refuses(old, new):
    log = stepped_log()
    assert old in log
    with pytest.raises(MeasureError):
        vco.read_nodes(log.replace(old, new), 0.9)


BASE_NODES = {"vbase": 1.418, "tailgate": 0.491, "vwell": 1.635, "vdd": 1.89, "vddl": 1.26}


def stepped_runs():
    """Runs a step each side of the base for every node, with known sensitivities, the lower run first."""
    moves = {"vbase": (0.01, 0.2e6), "tailgate": (0.0015, 0.45e6), "vwell": (0.01, -3.25e6), "vdd": (0.01, 0.18e6),
             "vddl": (0.01, -0.17e6)}
    runs = {}
    for node, (volts, hz) in moves.items():
        runs[node] = tuple((16e9 + sign * hz, dict(BASE_NODES, **{node: BASE_NODES[node] + sign * volts}))
                           for sign in (-1, 1))
    return runs


@pytest.mark.parametrize("order", [1, -1])
def test_node_sensitivities_of_known_runs_in_either_order(order):
    runs = {node: pair[::order] for node, pair in stepped_runs().items()}
    found = vco.node_sensitivities(runs)
    assert found == {"vbase": pytest.approx(20e6), "tailgate": pytest.approx(300e6), "vwell": pytest.approx(-325e6),
                     "vdd": pytest.approx(18e6), "vddl": pytest.approx(-17e6)}


def test_node_sensitivities_are_centred_on_a_bent_curve():
    # f = 16 GHz + a x + b x^2 on the tail gate: the centred difference reads a, either one-sided step a +- b h
    runs = stepped_runs()
    step, slope, bend = 0.0015, -4.3e9, 2e11
    runs["tailgate"] = tuple((16e9 + slope * sign * step + bend * step ** 2,
                              dict(BASE_NODES, tailgate=BASE_NODES["tailgate"] + sign * step)) for sign in (-1, 1))
    assert vco.node_sensitivities(runs)["tailgate"] == pytest.approx(slope)


@pytest.mark.parametrize("change", ["vdd runs move vbase too", "no tailgate runs", "one vwell run", "vwell not moved",
                                    "vddl run without vwell", "no oscillation", "an extra node"])
def test_node_sensitivities_refuse(change):
    runs = stepped_runs()
    if change == "vdd runs move vbase too":
        runs["vdd"][1][1]["vbase"] += 0.002
    elif change == "no tailgate runs":
        del runs["tailgate"]
    elif change == "one vwell run":
        runs["vwell"] = runs["vwell"][:1]
    elif change == "vwell not moved":
        runs["vwell"] = ((16e9, dict(BASE_NODES)), (16.001e9, dict(BASE_NODES)))
    elif change == "vddl run without vwell":
        del runs["vddl"][0][1]["vwell"]
    elif change == "no oscillation":
        runs["vbase"] = ((0.0, runs["vbase"][0][1]), runs["vbase"][1])
    else:
        runs["itail"] = runs["vbase"]
    with pytest.raises(MeasureError):
        vco.node_sensitivities(runs)


SENSITIVITIES = {"vbase": 20e6, "tailgate": 300e6, "vwell": -325e6, "vdd": 18e6, "vddl": -17e6}


def test_ripple_pushing_adds_every_path_with_its_phase():
    transfers = {"vbase": 1.0, "tailgate": 0.02j, "vwell": 0.1, "vdd": 1.0, "vddl": 0.0}
    assert vco.ripple_pushing(SENSITIVITIES, transfers) == pytest.approx(complex(5.5e6, 6e6))
    transfers["vwell"] = -0.1
    assert vco.ripple_pushing(SENSITIVITIES, transfers) == pytest.approx(complex(70.5e6, 6e6))


def test_ripple_pushing_of_the_fast_run_at_1_hz_and_1_mhz():
    _, transfers = vco.read_ripple(ripple_log(), [0.9])
    paths = transfers[0.9]["vdd"]
    at_dc = vco.ripple_pushing(SENSITIVITIES, {node: pair[0] for node, pair in paths.items()})
    at_ripple = vco.ripple_pushing(SENSITIVITIES, {node: pair[1] for node, pair in paths.items()})
    # 20 x 0.968 + 300 x 0.00277 - 325 x 0.0999 + 18 MHz/V at 1 Hz; vwell turns by 41 deg at 1 MHz
    assert at_dc.real == pytest.approx(5.74e6, abs=0.05e6)
    assert abs(at_dc.imag) < 0.01e6
    assert at_ripple == pytest.approx(complex(18.12e6, -20.94e6), abs=0.05e6)


@pytest.mark.parametrize("change", ["no vddl transfer", "an extra node", "nan", "empty"])
def test_ripple_pushing_refuses(change):
    transfers = {"vbase": 1.0, "tailgate": 0.02j, "vwell": 0.1, "vdd": 1.0, "vddl": 0.0}
    sensitivities = dict(SENSITIVITIES)
    if change == "no vddl transfer":
        del transfers["vddl"]
    elif change == "an extra node":
        transfers["itail"] = 1.0
    elif change == "nan":
        transfers["vwell"] = complex(float("nan"), 0)
    else:
        transfers, sensitivities = {}, {}
    with pytest.raises(MeasureError):
        vco.ripple_pushing(sensitivities, transfers)


HELD = {"vbase": 1.418, "itail": 1.786e-4, "vwell": 1.635}


def test_stepped_deck_prints_its_nodes_before_the_run(tmp_path):
    bench = vco.VcoBench(tmp_path, "header.spice", "cells.spice", "typ", 1.8, 1.2, 1)
    deck = vco.stepped_deck(bench, 6, 0.9, HELD)
    lines = deck.split("\n")
    assert lines.index("op") < lines.index("save v(tp) v(tn)") < lines.index("print stepped_hz")
    assert "let node1 = v(xvco.xcore.tailgate)" in lines
    assert 'echo "nodes 0.9 $&node0 $&node1 $&node2 $&node3 $&node4"' in lines
    assert "vbaseheld baseheld 0 1.418000" in deck and "xbias " not in deck


def test_ripple_deck_drives_one_supply_at_a_time(tmp_path):
    bench = vco.VcoBench(tmp_path, "header.spice", "cells.spice", "typ", 1.8, 1.2, 1)
    lines = vco.ripple_deck(bench, 6, [0.4, 0.9]).split("\n")
    assert lines.count("ac dec 1 1 1e+06") == 4
    first = lines.index("alter vsupply acmag = 1")
    assert lines[first - 1] == "alter vlogic acmag = 0"
    assert lines[lines.index("alter vlogic acmag = 1") - 1] == "alter vsupply acmag = 0"
    assert "let r1 = hr[6]" in lines and "vitail itail itailvco 0" in lines
    assert any(line.startswith("xbias ") for line in lines)


# PHASE NOISE AGAINST BASE BIAS

def v_curve(minimum, left=0.5, right=0.3, floor=-128.0, codes=range(16)):
    """dBc/Hz falling by `left` a code down to `minimum`, then rising by `right`."""
    return {code: floor + (left * (minimum - code) if code < minimum else right * (code - minimum))
            for code in codes}


def test_coarse_codes_keep_the_top_code():
    assert vco.coarse_codes(15, 5) == [0, 5, 10, 15]
    assert vco.coarse_codes(15, 3) == [0, 3, 6, 9, 12, 15]
    assert vco.coarse_codes(15, 4) == [0, 4, 8, 12, 15]


def test_best_code_of_a_known_curve():
    curve = {0: -126.1, 5: -127.4, 10: -127.9, 15: -126.8}
    assert vco.best_code(curve, [0, 5, 10, 15]) == (10, [9, 11])
    curve.update({9: -128.2, 11: -127.6})
    assert vco.best_code(curve, [0, 5, 10, 15]) == (9, [8])
    curve[8] = -128.0
    assert vco.best_code(curve, [0, 5, 10, 15]) == (9, [])


@pytest.mark.parametrize("edge, inner, step", [(0, 1, 1), (15, 14, -1)])
def test_best_code_at_either_end_of_the_range(edge, inner, step):
    curve = {code: -128.0 + 0.2 * abs(code - edge) for code in (0, 5, 10, 15)}
    assert vco.best_code(curve, [0, 5, 10, 15]) == (edge, [inner])
    curve[inner] = -127.9
    assert vco.best_code(curve, [0, 5, 10, 15]) == (edge, [])


def test_best_code_between_equal_neighbours():
    curve = {0: -126.0, 5: -127.0, 6: -127.5, 7: -127.0, 10: -126.5, 15: -126.0}
    assert vco.best_code(curve, [0, 5, 10, 15]) == (6, [])


@pytest.mark.parametrize("order", [1, -1])
def test_best_code_of_equal_values_is_the_lower_code(order):
    curve = dict(list({0: -126.0, 5: -127.5, 6: -127.5, 10: -126.5, 15: -126.0}.items())[::order])
    assert vco.best_code(curve, [0, 5, 10, 15]) == (5, [4])


@pytest.mark.parametrize("low, high", [(5, 10), (10, 5)])
def test_best_code_follows_the_lower_value_in_either_place(low, high):
    curve = {0: -126.0, low: -127.8, high: -127.2, 15: -126.4}
    best, wanted = vco.best_code(curve, [0, 5, 10, 15])
    assert best == low
    assert wanted == [low - 1, low + 1]


@pytest.mark.parametrize("curve", [
    {},
    {0: -126.0, 5: -127.0, 15: -126.0},                             # a coarse code missing
    {0: -126.0, 5: None, 10: -127.0, 15: -126.0},
    {0: -126.0, 5: float("nan"), 10: -127.0, 15: -126.0},
    {0: -126.0, 5: float("-inf"), 10: -127.0, 15: -126.0},
    {0: -126.0, 5: "-127.0", 10: -127.0, 15: -126.0},
    {0: -126.0, 5: -127.0, 10: -127.0, 15: -126.0, 16: -130.0},     # outside the 4-bit range
    {-1: -130.0, 0: -126.0, 5: -127.0, 10: -127.0, 15: -126.0},
    {0: -126.0, 5: -127.0, 10: -127.0, 15: -126.0, 7.0: -130.0},
])
def test_best_code_refuses(curve):
    with pytest.raises(MeasureError):
        vco.best_code(curve, [0, 5, 10, 15])


def search(curve, coarse):
    asked = []

    def run(codes):
        asked.append(list(codes))
        return {code: curve[code] for code in codes}

    best, found = vco.search_codes(run, coarse)
    return best, found, asked


@pytest.mark.parametrize("minimum", range(16))
@pytest.mark.parametrize("left, right", [(0.5, 0.3), (0.2, 0.9)])
def test_search_finds_every_minimum_exactly(minimum, left, right):
    curve = v_curve(minimum, left, right)
    best, found, asked = search(curve, [0, 5, 10, 15])
    assert best == minimum
    assert asked[0] == [0, 5, 10, 15]
    assert all(found[code] == curve[code] for code in found)
    assert all(code in found for code in (minimum - 1, minimum + 1) if 0 <= code <= 15)
    assert len(found) <= 9
    flat = [code for codes in asked for code in codes]
    assert len(flat) == len(set(flat))


def test_search_with_the_finer_coarse_step():
    best, found, asked = search(v_curve(7), [0, 3, 6, 9, 12, 15])
    assert best == 7
    assert asked == [[0, 3, 6, 9, 12, 15], [5, 7], [8]]


def test_search_refuses_runs_that_miss_a_code():
    with pytest.raises(MeasureError):
        vco.search_codes(lambda codes: {code: -127.0 for code in codes[:-1]}, [0, 5, 10, 15])


def pair_wave(tp_side, tn_side, samples=400):
    """A tank whose bases swing over the collectors by peaks of tp_side and tn_side volts, at 16 GHz."""
    time = np.linspace(0, 1e-9, samples)
    phase = np.sin(2 * np.pi * 16e9 * time)
    return {"time": time,
            "v(tp)": 0.9 + 0.3 * phase, "v(cp)": 1.1 - (tp_side - 0.1) * phase,
            "v(tn)": 0.9 - 0.3 * phase, "v(cn)": 1.1 + (tn_side - 0.1) * phase}


@pytest.mark.parametrize("tp_side, tn_side", [(0.45, 0.30), (0.30, 0.45)])
def test_collector_base_peak_takes_the_larger_side(tp_side, tn_side):
    # each side's peak is 0.3 + (side - 0.1) - 0.2 = side
    assert vco.collector_base_peak(pair_wave(tp_side, tn_side), 0, 1e-9) == pytest.approx(0.45, abs=2e-3)


def test_collector_base_peak_of_a_reverse_biased_pair():
    wave = pair_wave(0.3, 0.3)
    wave["v(cp)"] = wave["v(cp)"] + 0.5
    wave["v(cn)"] = wave["v(cn)"] + 0.5
    assert vco.collector_base_peak(wave, 0, 1e-9) == pytest.approx(-0.2, abs=2e-3)


def test_collector_base_peak_reads_only_its_window():
    wave = pair_wave(0.3, 0.3)
    wave["v(tp)"] = np.where(wave["time"] > 0.5e-9, wave["v(tp)"] + 1.0, wave["v(tp)"])
    assert vco.collector_base_peak(wave, 0, 0.5e-9) == pytest.approx(0.3, abs=2e-3)


@pytest.mark.parametrize("change", ["no cn", "short window"])
def test_collector_base_peak_refuses(change):
    wave = pair_wave(0.3, 0.3)
    start, stop = 0, 1e-9
    if change == "no cn":
        del wave["v(cn)"]
    else:
        start, stop = 0.5e-9, 0.55e-9
    with pytest.raises(MeasureError):
        vco.collector_base_peak(wave, start, stop)


def test_hold_outputs_replaces_the_bias_instance():
    deck = "xtiehi high_raw vddb 0 sg13g2_tiehi\nxbias vdd 0 vddl high low vbase itail iref vpre vwell bias\nxvco vdd"
    held = vco.hold_outputs(deck, {"vbase": 1.3, "itail": 1.3e-4, "vwell": 1.65})
    assert "xbias" not in held
    assert "vbaseheld baseheld 0 1.300000" in held
    assert "iitailheld vdd itail 1.300000e-04" in held
    assert held.startswith("xtiehi") and held.endswith("xvco vdd")
    with pytest.raises(MeasureError):
        vco.hold_outputs("xvco vdd", {"vbase": 1.3, "itail": 1.3e-4, "vwell": 1.65})


def test_bench_at_another_supply_shares_the_run_slots(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.param vdd=1.8\n")
    bench = vco.VcoBench(tmp_path, str(header), "cells.spice", "typ", 1.8, 1.2, 3)
    bench.slots = object()
    assert bench.at_supply(1.85, "supply").slots is bench.slots
