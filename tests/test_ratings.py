from pathlib import Path

import numpy as np
import pytest

from model import ratings
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 1e-9, 101)
LEVELS = {"vdd": 1.8, "in": 1.2, "out": 0.3, "mid": 1.0, "xtop.n1": 0.1, "xtop.tail": 1.3}


def small_devices(replace=None):
    text = ratings.read_deck(CASES / "ratings_small.sp")
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    return {device.path: device for device in ratings.flatten(text)}


def constant_wave(levels):
    wave = {"time": TIME}
    wave.update({node: np.full_like(TIME, value) for node, value in levels.items()})
    return wave


def write_raw(path, wave, points=None):
    names = list(wave)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or wave['time'].size}", "Variables:"]
    lines += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\t"
              f"{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([wave[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


# NETLIST

def test_flatten_maps_every_device_through_the_hierarchy():
    devices = small_devices()
    assert set(devices) == {"xtop.xinv.xn", "xtop.xinv.xp", "xtop.xhv", "xtop.xhp", "xtop.xq", "xlone"}
    assert devices["xtop.xinv.xn"].nodes == {"d": "xtop.n1", "g": "in", "s": "0", "b": "0"}
    assert devices["xtop.xinv.xp"].nodes == {"d": "xtop.n1", "g": "in", "s": "vdd", "b": "vdd"}
    assert devices["xtop.xq"].nodes == {"c": "vdd", "b": "mid", "e": "xtop.tail", "s": "0"}
    assert {path: device.kind for path, device in devices.items()} == {
        "xtop.xinv.xn": "lv_mos", "xtop.xinv.xp": "lv_mos", "xlone": "lv_mos",
        "xtop.xhv": "hv_mos", "xtop.xhp": "hv_mos", "xtop.xq": "hbt"}
    assert devices["xtop.xhv"].top == "stage"
    assert devices["xlone"].top == "sg13_lv_nmos"
    assert ratings.nodes_of(devices.values()) == sorted(LEVELS)


@pytest.mark.parametrize("replace", [
    ("xinv in n1 vdd vss inner", "xinv in n1 vdd inner"),
    ("xq vdd mid tail vss npn13g2", "xq vdd mid tail npn13g2"),
    ("xinv in n1 vdd vss inner", "xinv in n1 vdd vss outer"),
    ("r1 n1 vss 1meg", "m1 n1 vss vss vss nmos"),
])
def test_flatten_refuses_a_broken_netlist(replace):
    text = ratings.read_deck(CASES / "ratings_small.sp").lower()
    with pytest.raises(MeasureError):
        ratings.flatten(text.replace(*replace))


def test_read_deck_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.sp\n.end\n")
    with pytest.raises(MeasureError):
        ratings.read_deck(deck)


# KNOWN VOLTAGES

def test_each_kind_gives_its_known_figures():
    found = ratings.worst(list(small_devices().values()), constant_wave(LEVELS), 0.1e-9, "run")
    assert found["lv_mos_max_v"][:3] == (pytest.approx(1.7), "xtop.xinv.xp", "vds")
    assert found["hv_mos_max_v"][:3] == (pytest.approx(1.7), "xtop.xhp", "vgs")
    assert found["hbt_vcb_max_v"][:2] == (pytest.approx(0.8), "xtop.xq")
    assert found["hbt_veb_rev_max_v"][:2] == (pytest.approx(0.3), "xtop.xq")
    assert found["hbt_vce_mean_max_v"][:2] == (pytest.approx(0.5), "xtop.xq")
    assert found["lv_mos_max_v"][3] == "run"


def test_swapped_collector_and_emitter_is_caught():
    device = small_devices(("xq vdd mid tail", "xq tail mid vdd"))["xtop.xq"]
    stress = ratings.device_stress(device, constant_wave(LEVELS), 0.1e-9)
    assert stress["hbt_vcb_max_v"][0] == pytest.approx(0.3)
    assert stress["hbt_veb_rev_max_v"][0] == pytest.approx(0.8)
    assert stress["hbt_vce_mean_max_v"][0] == pytest.approx(-0.5)


def test_swapped_gate_and_drain_is_caught():
    right = ratings.device_stress(small_devices()["xtop.xhv"], constant_wave(LEVELS), 0.1e-9)
    wrong = ratings.device_stress(small_devices(("xhv out n1 mid", "xhv n1 out mid"))["xtop.xhv"],
                                  constant_wave(LEVELS), 0.1e-9)
    assert right["hv_mos_max_v"] == (pytest.approx(0.9), "vgs")
    assert wrong["hv_mos_max_v"] == (pytest.approx(0.9), "vds")


def test_cycle_mean_is_not_the_peak():
    period = 0.1e-9
    time = np.linspace(0, 1e-9, 2001)
    wave = constant_wave(LEVELS)
    wave = {name: np.interp(time, TIME, value) for name, value in wave.items() if name != "time"}
    wave["time"] = time
    wave["xtop.tail"] = 0.25 + 0.2 * np.sin(2 * np.pi * time / period)
    stress = ratings.device_stress(small_devices()["xtop.xq"], wave, period)
    assert stress["hbt_vce_mean_max_v"][0] == pytest.approx(1.55, abs=1e-4)
    assert stress["hbt_veb_rev_max_v"][0] == pytest.approx(0.45 - 1.0, abs=1e-4)


def test_sliding_mean_follows_a_step():
    time = np.linspace(0, 2e-9, 2001)
    value = np.where(time < 1e-9, 0.4, 1.2)
    mean = ratings.sliding_mean(time, value, 0.2e-9)
    assert mean[0] == pytest.approx(0.4)
    assert mean[-1] == pytest.approx(1.2)
    assert mean.size == 1801
    with pytest.raises(MeasureError):
        ratings.sliding_mean(time, value, 3e-9)


# WORST OF SEVERAL

PAIR = (CASES / "ratings_pair.sp").read_text()


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_picks_the_larger_in_both_orders(reverse, first_worse):
    devices = ratings.flatten(PAIR)
    if reverse:
        devices = devices[::-1]
    high, low = (1.5, 1.1) if first_worse else (1.1, 1.5)
    wave = constant_wave({"a": high, "b": low, "g1": 0.0, "g2": 0.0, "vdd": 1.8,
                          "b1": 0.9, "e1": 1.8 - high, "b2": 0.9, "e2": 1.8 - low})
    found = ratings.worst(devices, wave, 0.1e-9)
    assert found["lv_mos_max_v"][:2] == (pytest.approx(1.5), "x1" if first_worse else "x2")
    assert found["hbt_vce_mean_max_v"][:2] == (pytest.approx(1.5), "x3" if first_worse else "x4")


@pytest.mark.parametrize("first_worse", [True, False])
def test_merge_keeps_the_worse_run_in_both_orders(first_worse):
    one = {"lv_mos_max_v": (1.2, "x1", "vgs", "one")}
    two = {"lv_mos_max_v": (1.4, "x2", "vds", "two")}
    runs = [one, two] if first_worse else [two, one]
    assert ratings.merge(runs)["lv_mos_max_v"] == (1.4, "x2", "vds", "two")


# REFUSALS

def test_missing_node_raises():
    levels = dict(LEVELS)
    del levels["xtop.tail"]
    with pytest.raises(MeasureError, match="xtop.tail"):
        ratings.worst(list(small_devices().values()), constant_wave(levels), 0.1e-9)


def test_no_device_raises():
    with pytest.raises(MeasureError):
        ratings.worst([], constant_wave(LEVELS), 0.1e-9)


# RAW FILES

def test_raw_file_round_trip(tmp_path):
    wave = constant_wave(LEVELS)
    wave["out"] = np.linspace(0, 1, TIME.size)
    write_raw(tmp_path / "run.raw", wave)
    read = ratings.read_raw(tmp_path / "run.raw")
    assert set(read) == set(wave)
    assert np.array_equal(read["out"], wave["out"])
    assert np.array_equal(read["time"], TIME)


def test_raw_file_refusals(tmp_path):
    wave = constant_wave(LEVELS)
    write_raw(tmp_path / "short.raw", wave, points=TIME.size + 1)
    (tmp_path / "ascii.raw").write_text("Title: x\nNo. Variables: 1\nNo. Points: 2\nValues:\n")
    for name in ("short.raw", "ascii.raw", "absent.raw"):
        with pytest.raises(MeasureError):
            ratings.read_raw(tmp_path / name)


def test_nested_definition_is_seen_only_inside_its_parent():
    text = """scope
.subckt outer a b
.subckt cell p q
xm p q 0 0 sg13_hv_nmos w=1u l=0.5u
.ends
xc a b cell
.ends outer
.subckt cell p q
xm p q 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
xo n1 n2 outer
xg n3 n4 cell
.end
"""
    kinds = {device.path: (device.kind, device.nodes["d"]) for device in ratings.flatten(text)}
    assert kinds == {"xo.xc.xm": ("hv_mos", "n1"), "xg.xm": ("lv_mos", "n3")}


def test_control_section_is_not_netlist():
    text = """control
x1 a g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
meas tran t1 when v(a)=0.6 rise=1
mismatch lines here are commands
.endc
.end
"""
    assert [device.path for device in ratings.flatten(text)] == ["x1"]
