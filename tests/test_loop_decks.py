import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_decks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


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


# CHARGE TABLE

def pulse_train(time, starts, width, high=1.2, edge=20e-12):
    """Trapezoid pulses of `width` (at half height) rising at `starts`."""
    level = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
        level = np.maximum(level, high * (rise - fall))
    return level


def charge_wave(plan, first_fb=0.95e-9, up=240e-6, dn=200e-6, pulse=90e-12, swap=False):
    """A run that holds plan's errors, with rectangular pump currents under the PFD's pulses."""
    time = np.arange(0, first_fb + (len(plan) + 0.5) * loop_decks.T_REF, 1e-12)
    fb = np.array([first_fb + k * loop_decks.T_REF for k in range(len(plan))])
    ref = fb - np.array(plan)
    if swap:
        ref, fb = fb, ref
    up_start, dn_start = ref, fb
    up_width = pulse + np.maximum(fb - ref, 0)
    dn_width = pulse + np.maximum(ref - fb, 0)
    up_level = sum(pulse_train(time, [s], w) for s, w in zip(up_start, up_width))
    dn_level = sum(pulse_train(time, [s], w) for s, w in zip(dn_start, dn_width))
    wave = {"time": time, "v(ref)": pulse_train(time, ref, 1e-9), "v(fb)": pulse_train(time, fb, 1e-9),
            "v(up)": up_level, "v(dn)": dn_level,
            "i(vintovc)": (up * up_level - dn * dn_level) / 1.2,
            "i(vintovi)": (up * up_level - dn * dn_level) / 12}
    return wave, up_width, dn_width


PLAN = [0.0] + [error for error in (-80e-12, 0.0, 40e-12) for _ in range(2)]


def test_charge_rows_read_each_error_once():
    wave, up_width, dn_width = charge_wave(PLAN)
    rows = loop_decks.charge_rows(wave, 0.95e-9, PLAN, 2, 1.2)
    assert rows["errors"] == pytest.approx([-80e-12, 0.0, 40e-12], abs=0.05e-12)
    expected = [240e-6 * up_width[k] - 200e-6 * dn_width[k] for k in (2, 4, 6)]
    assert rows["q_vc"] == pytest.approx(expected, rel=1e-3)
    assert rows["q_vi"] == pytest.approx(np.array(expected) / 10, rel=1e-3)
    assert rows["up_width"] == pytest.approx([90e-12, 90e-12, 130e-12], abs=0.05e-12)
    assert rows["dn_width"] == pytest.approx([170e-12, 90e-12, 90e-12], abs=0.05e-12)


def test_charge_rows_refuse_swapped_edges():
    wave, _, _ = charge_wave(PLAN, swap=True)
    with pytest.raises(loop_decks.measure.MeasureError):
        loop_decks.charge_rows(wave, 0.95e-9, PLAN, 2, 1.2)


@pytest.mark.parametrize("garble", ["short", "no fb", "uneven plan"])
def test_charge_rows_refuse_a_garbled_run(garble):
    wave, _, _ = charge_wave(PLAN)
    plan = PLAN
    if garble == "short":
        keep = wave["time"] < 0.95e-9 + 6.5 * loop_decks.T_REF
        wave = {key: value[keep] for key, value in wave.items()}
    elif garble == "no fb":
        wave["v(fb)"] = np.where(np.abs(wave["time"] - (0.95e-9 + 4 * loop_decks.T_REF)) < 0.3e-9, 0.0, wave["v(fb)"])
    else:
        plan = PLAN[:-1]
    with pytest.raises(loop_decks.measure.MeasureError):
        loop_decks.charge_rows(wave, 0.95e-9, plan, 2, 1.2)


# RESET CODES FROM THE LOGIC

def test_rtl_default_reads_the_localparam():
    text = "  localparam logic [3:0] IT_DEFAULT = 4'd5;\n  localparam logic [1:0] ICP_DEFAULT = 2'd2;\n"
    assert loop_decks.rtl_default("IT_DEFAULT", text) == 5
    assert loop_decks.rtl_default("ICP_DEFAULT", text) == 2
    assert loop_decks.rtl_default("IT_DEFAULT", text.replace("4'd5", "4'd12")) == 12


@pytest.mark.parametrize("text", [
    "",
    "localparam logic [3:0] IT_DEFAULT = 4'h5;",
    "localparam logic [3:0] IT_DEFAULT = 4'd5;\nlocalparam logic [3:0] IT_DEFAULT = 4'd6;",
    "localparam logic [3:0] IT_DEFAULTS = 4'd5;",
])
def test_rtl_default_fails_on_a_missing_or_garbled_localparam(text):
    with pytest.raises(loop_decks.measure.MeasureError):
        loop_decks.rtl_default("IT_DEFAULT", text)


def test_the_benches_run_the_logics_reset_pump_code():
    assert loop_decks.ICP_CODE == loop_decks.rtl_default("ICP_DEFAULT")


# OPERATING CODES

def _code_lines(deck):
    return [line for line in deck.split("\n") if line.startswith(("xtie", "xhigh ", "xlow ", "xbias ", "xvco "))]


def test_the_vco_deck_at_typ_keeps_its_code_lines(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_decks.operating_codes, "TABLE", CASES / "operating_codes_good.csv")
    bench = loop_decks.Bench(tmp_path, "header", "netlist", "typ", 1.8, 1.2, 1)
    deck = bench.vco_decks([(7, 0.9)])["vco_b7_v0p900"]
    assert _code_lines(deck) == [
        "xtiehi high_raw vddb 0 sg13g2_tiehi",
        "xtielo low_raw vddb 0 sg13g2_tielo",
        "xhigh high high_raw vddb 0 sg13g2_buf_2",
        "xlow low low_raw vddb 0 sg13g2_buf_2",
        "xbias vdd 0 vddl high high low low low low high low high high vbase itail iref vpre vwell bias",
        "xvco vdd 0 vddl tp tn cp cn vc vbase itail vwell low high high high high vco",
    ]


@pytest.mark.parametrize("corner, vb, it", [("typ", 8, 5), ("slow", 11, 3), ("fast", 2, 14)])
def test_each_bench_takes_the_codes_of_its_own_corner(tmp_path, monkeypatch, corner, vb, it):
    monkeypatch.setattr(loop_decks.operating_codes, "TABLE", CASES / "operating_codes_good.csv")
    _, pins = loop_decks.Bench(tmp_path, "header", "netlist", corner, 1.8, 1.2, 1).codes(0)
    level = {"high": 1, "low": 0}
    assert sum(level[pins[f"vb{index}"]] << index for index in range(4)) == vb
    assert sum(level[pins[f"it{index}"]] << index for index in range(4)) == it


def test_a_bench_at_a_corner_without_codes_fails(tmp_path):
    with pytest.raises(loop_decks.measure.MeasureError):
        loop_decks.Bench(tmp_path, "header", "netlist", "hot", 1.8, 1.2, 1).codes(0)


# OPERATING POINT RETRIES

def _labels(deck):
    return [label for label, _ in loop_decks.retries_for(deck)]


def test_decks_that_hold_the_bias_block_are_never_shunted_at_1e8(tmp_path):
    bench = loop_decks.Bench(tmp_path, "header", "netlist", "typ", 1.8, 1.2, 1)
    holders = {"vco": bench.vco_decks([(7, 0.9)])["vco_b7_v0p900"], "filter": bench.filter_deck("vc"),
               "pll": bench.pll_deck(7, 0.9, 0.9, 1e-9, 10e-9),
               "pll_loop": bench.pll_deck(7, 0.9, 0.9, 1e-9, 10e-9, counter=False)}
    for name, deck in holders.items():
        assert loop_decks.holds_bias(deck), name
        assert _labels(deck) == ["the deck as written", "rshunt 1e10", "gmin 1e-11", "no nodeset"], name


def test_decks_without_the_bias_block_keep_the_whole_ladder(tmp_path):
    bench = loop_decks.Bench(tmp_path, "header", "netlist", "typ", 1.8, 1.2, 1)
    for deck in (bench.window_deck([0.0, 10e-12]), bench.buffer_deck()):
        assert not loop_decks.holds_bias(deck)
        assert _labels(deck) == [label for label, _ in loop_decks.OP_RETRIES]
        assert "rshunt 1e8" in _labels(deck)


@pytest.mark.parametrize("line, held", [
    ("xbias vdd 0 vddl high low low low low low low low low high vbase itail iref vpre vwell bias", True),
    ("xbias vdd 0 vddl high\n+ vbase itail iref vpre vwell bias ; the bias block", True),
    ("xpll vdd vddl 0 refin\n+ lip lin fb\n+ pll_loop", True),
    ("xu1 a b BIAS", True),
    ("xvco vdd 0 vddl tp tn cp cn vc vbase itail vwell low high high high high vco", True),
    ("xvco_probe tp 0 sg13g2_buf_1", False),
    ("xbias_probe vbase 0 sg13g2_buf_1", False),
    ("* xbias vdd 0 bias", False),
    ("rbias vbase 0 1k ; bias", False),
    (".subckt bias vdd vss\n.ends bias", False),
    ("xcp vdd vddl 0 up upb dn dnb iref low high high vc vi cp", False),
])
def test_bias_holders_are_told_by_their_instance_lines(line, held):
    assert loop_decks.holds_bias(f"title\n{line}\n.end\n") == held


def test_a_shunted_retry_is_left_out_even_when_the_family_starts_past_it(tmp_path, monkeypatch):
    bench = loop_decks.Bench(tmp_path, "header", "netlist", "typ", 1.8, 1.2, 1)
    tried = []

    def run(attempt, folder, name, stops=False):
        tried.append(attempt)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("")
        raise loop_decks.deckrun.SimulationError("operating point could not be simulated")

    monkeypatch.setattr(loop_decks.deckrun, "run", run)
    bench.settings["filter"] = [label for label, _ in loop_decks.OP_RETRIES].index("rshunt 1e10")
    with pytest.raises(loop_decks.deckrun.SimulationError):
        bench.run_one(bench.filter_deck("vc"), "filter_vc")
    assert tried and not any(".options rshunt=1e8" in attempt for attempt in tried)
    assert any(".options rshunt=1e10" in attempt for attempt in tried)


# DRAWN BLOCKS IN RUNS OUTSIDE SIGNOFF

def test_a_drawn_block_takes_its_extraction_and_fails_without_it(tmp_path, monkeypatch):
    deckrun = loop_decks.deckrun
    netlist = tmp_path / "vco_core_merged.spice"
    monkeypatch.setitem(deckrun.DRAWN, "vco_core", netlist)
    with pytest.raises(deckrun.SimulationError, match="make extract"):
        deckrun.leaf("vco_core")
    with pytest.raises(deckrun.SimulationError):
        deckrun.cells()
    netlist.write_text(".subckt vco_core\n.ends\n")
    assert deckrun.leaf("vco_core") == netlist
    assert deckrun.leaf("bias") == deckrun.ROOT / "spice" / "bias.sp"
    assert f".include {netlist}\n" in deckrun.cells()
    assert "spice/vco_core.sp" not in deckrun.cells()


# THE LOOP WITHOUT THE COUNTER

TOP = """* top
.subckt pll vdd vddl vss refin q0 done
xrefaux refx ref vddl vss sg13g2_buf_2
xcounter vddl vss fbx refx start cntclr q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok counter
xpfd vddl vss refp fbp up upb dn dnb flagclr outwin pfd
.ends pll
"""


def test_loop_top_replaces_the_counter_by_its_input_load():
    text = loop_decks.loop_top(TOP)
    lines = text.splitlines()
    assert lines[1] == ".subckt pll_loop vdd vddl vss refin q0 done"
    assert lines[-1] == ".ends pll_loop"
    assert not any(line.startswith("xcounter") for line in lines)
    assert any(line.startswith("xcntfb fbx vss cap_cmim") for line in lines)
    assert any(line.startswith("xcntref refx vss cap_cmim") for line in lines)
    assert "xrefaux refx ref" in text and "xpfd vddl vss refp fbp" in text


def test_loop_top_of_the_project_keeps_every_other_block():
    text = loop_decks.loop_top()
    source = (loop_decks.deckrun.ROOT / "spice" / "pll.sp").read_text()
    instances = {line.split()[0] for line in source.splitlines() if line.startswith("x")}
    kept = {line.split()[0] for line in text.splitlines() if line.startswith("x")}
    assert kept == instances - {"xcounter"} | {"xcntfb", "xcntref"}


@pytest.mark.parametrize("broken", [
    TOP.replace("xcounter", "xcnt"),                                   # no counter
    TOP.replace("xpfd", "xcounter vddl vss a b c d e f g h i j k l m n o p counter\nxpfd"),   # two
    TOP.replace(" refok counter", " counter"),                          # a pin short
    TOP.replace(".ends pll\n", ""),                                     # no end
])
def test_loop_top_of_a_garbled_top_fails(broken):
    with pytest.raises(loop_decks.measure.MeasureError):
        loop_decks.loop_top(broken)
