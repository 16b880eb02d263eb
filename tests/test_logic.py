import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from tb import run
from model.loop import LoopParameters
from tb.plant import VPRE, NoiseTable, Plant, PlantError, expected_calibration, predict, to_signed

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
COEFFICIENTS = [-12800, -64, -38, 26, -26]


# PHASE-NOISE TABLE

def test_table_gives_simulated_points_and_interpolates_in_vb():
    table = NoiseTable(CASES / "logic_pn_table.csv", "typ")
    assert table.lookup(7, 4, 8) == (10, -104.0)
    assert table.lookup(7, 2, 8) == (6, pytest.approx(-102.0))
    assert table.lookup(7, 6, 8) == (14, pytest.approx(-105.25))
    assert table.lookup(7, 15, 8) == (18, -106.5)


def test_table_interpolates_in_band():
    table = NoiseTable(CASES / "logic_pn_table.csv", "typ")
    assert table.lookup(8, 0, 8) == (2, pytest.approx(-99.5))
    assert table.lookup(8, 8, 8) == (16, pytest.approx(-105.75))
    assert table.amp(12, 0, 8) == 1
    assert table.amp(3, 0, 8) == 2


def test_table_falls_back_to_the_nearest_column_of_a_sparse_grid():
    table = NoiseTable(CASES / "logic_pn_table.csv", "typ")
    # band 9 has no it 12 column, so band 8 at it 10 takes band 7 at it 8
    assert table.lookup(8, 0, 10) == (2, -100.0)
    assert table.lookup(7, 0, 10) == (4, pytest.approx(-100.5))


def test_table_rows_of_another_corner_are_ignored():
    assert NoiseTable(CASES / "logic_pn_table.csv", "slow").amp(7, 0, 8) == 0


@pytest.mark.parametrize("name, corner", [("logic_pn_table_no_amp.csv", "typ"),
                                          ("logic_pn_table_garbled.csv", "typ"),
                                          ("absent.csv", "typ"),
                                          ("logic_pn_table.csv", "fast")])
def test_table_refuses_bad_input(name, corner):
    with pytest.raises(PlantError):
        NoiseTable(CASES / name, corner)


# PREDICTOR

def test_prediction_in_fixed_point():
    assert predict(COEFFICIENTS, 10, 8, 7, 5) == -12800 - 640 - 304 + 182 - 130
    assert predict([0, 1, 0, 0, 0], 3, 15, 15, 15) == 3


def test_prediction_saturates_both_ways():
    assert predict([32767, 32767, 0, 0, 0], 31, 0, 0, 0) == 32767
    assert predict([-32768, -32768, 0, 0, 0], 31, 0, 0, 0) == -32768


def test_signed_register_values():
    assert to_signed(0xffc0) == -64
    assert to_signed(0x7fff) == 32767
    assert to_signed(0x8000) == -32768


class Amplitudes:
    def __init__(self, codes):
        self.codes = codes

    def amp(self, band, vb, it):
        return self.codes[vb]


def test_calibration_stops_at_the_first_code_that_meets_the_target():
    table = Amplitudes([2 * vb for vb in range(16)])
    coefficients = [0, -10, 0, 0, 0]
    kept, failed, predictions = expected_calibration(coefficients, -95, table, 7, 8)
    assert (kept, failed) == (5, False)
    assert predictions == [0, -20, -40, -60, -80, -100]


@pytest.mark.parametrize("codes, best", [([31 - vb for vb in range(16)], 0),
                                         ([vb for vb in range(16)], 15),
                                         ([5] * 4 + [9] + [5] * 11, 4)])
def test_failed_calibration_keeps_the_lowest_prediction(codes, best):
    kept, failed, predictions = expected_calibration([0, -10, 0, 0, 0], -1000, Amplitudes(codes), 7, 8)
    assert failed
    assert kept == best
    assert len(predictions) == 16


def test_failed_calibration_keeps_the_first_of_equal_predictions():
    kept, failed, _ = expected_calibration([0, 0, 0, 0, 0], -1, Amplitudes([3] * 16), 7, 8)
    assert (kept, failed) == (0, True)


# amplitude codes 2 vb, so AMP_MAX 9 allows codes 0 to 4
@pytest.mark.parametrize("target, amp_max, kept, failed", [(-95, 31, 5, False),
                                                          (-95, 9, 4, True),
                                                          (-45, 9, 3, False),
                                                          (-1000, 12, 6, True)])
def test_calibration_skips_codes_above_amp_max(target, amp_max, kept, failed):
    table = Amplitudes([2 * vb for vb in range(16)])
    assert expected_calibration([0, -10, 0, 0, 0], target, table, 7, 8, amp_max)[:2] == (kept, failed)


def test_calibration_above_amp_max_everywhere_keeps_the_lowest_amplitude():
    table = Amplitudes([20, 19, 18, 18, 21] + [22] * 11)
    kept, failed, _ = expected_calibration([0, 0, 0, 0, -1], -1000, table, 7, 8, 10)
    assert (kept, failed) == (3, True)


# PLANT COUNTER FAULTS

class Level(int):
    is_resolvable = True


class Pins:
    """The ctrl_top pins that the plant reads and drives, held at fixed levels."""

    def __init__(self, **levels):
        for name in ("band", "vb", "it", "thr", "pkclk", "start", "cntclr", "flagclr", "q", "done", "refok",
                     "cmp", "outwin", "quiet"):
            setattr(self, name, SimpleNamespace(value=Level(levels.get(name, 0))))
        self.preset = SimpleNamespace(value=Level(1))


def one_window(plant, pins, cycles=80):
    """Clear and start one window; return (count, logic cycles after start until done, or None)."""
    pins.cntclr.value = Level(1)
    plant.step()
    pins.cntclr.value = Level(0)
    pins.start.value = Level(1)
    plant.step()
    pins.start.value = Level(0)
    for cycle in range(1, cycles + 1):
        plant.step()
        if plant.done:
            return plant.q, cycle
    return plant.q, None


def plant_at_vpre():
    pins = Pins(band=8, vb=8, it=8)
    return Plant(pins, LoopParameters.planned(), NoiseTable(CASES / "logic_pn_table.csv", "typ")), pins


def test_plant_window_of_512_cycles():
    plant, pins = plant_at_vpre()
    count, cycles = one_window(plant, pins)
    expected = 512 * plant.parameters.tuning.frequency(8, VPRE) / (32 * plant.parameters.f_ref)
    assert abs(count - expected) <= 1
    assert cycles == 64


def test_plant_window_that_ends_early():
    plant, pins = plant_at_vpre()
    normal, _ = one_window(plant, pins)
    plant.window_lengths = [106]
    count, cycles = one_window(plant, pins)
    assert abs(count - normal * 106 / 512) <= 1
    assert cycles == 13


def bypass_run(plant, pins, levels):
    """Step the plant through (vb, quiet) pairs, one a logic cycle."""
    for vb, quiet in levels:
        pins.vb.value, pins.quiet.value = Level(vb), Level(quiet)
        plant.step()
    return plant.bypass_faults


def test_plant_accepts_a_code_settled_with_the_filters_bypassed():
    plant, pins = plant_at_vpre()
    assert bypass_run(plant, pins, [(8, 1), (8, 0), (3, 0)] + [(3, 0)] * 12 + [(3, 1)] * 5) == []


@pytest.mark.parametrize("levels, fault", [([(8, 1), (3, 1)], "vb 8 to 3 with the filters in"),
                                           ([(8, 0), (3, 0), (3, 1)], "filters in 16 ns after vb moved")])
def test_plant_records_a_code_moved_with_the_filters_in(levels, fault):
    plant, pins = plant_at_vpre()
    faults = bypass_run(plant, pins, levels)
    assert len(faults) == 1 and faults[0].startswith(fault)


def test_plant_window_without_done():
    plant, pins = plant_at_vpre()
    plant.windows_without_done = 1
    assert one_window(plant, pins, cycles=300)[1] is None
    assert one_window(plant, pins)[1] == 64


# RESULTS FILE

def test_results_file_gives_each_case(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all">'
                    '<testcase name="one"/>'
                    '<testcase name="two"><failure message="no lock"/></testcase>'
                    '<testcase name="three"><skipped/></testcase>'
                    '</testsuite></testsuites>')
    assert run.read_results(path) == {"one": True, "two": False}


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(run.BenchError):
        run.read_results(tmp_path / "results.xml")


# RESET TEST

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@needs_icarus
def test_reset_test_passes_the_logic(tmp_path):
    assert run.run_reset(tmp_path) == 0


@needs_icarus
def test_reset_test_finds_a_register_without_reset(tmp_path):
    copies = []
    for source in run.sources():
        text = source.read_text()
        if source.name == "seq.sv":
            assert "      en                 <= 1'b0;\n" in text
            text = text.replace("      en                 <= 1'b0;\n", "")
        copy = tmp_path / source.name
        copy.write_text(text)
        copies.append(copy)
    assert run.run_reset(tmp_path, copies) == 1


def test_bench_fails_without_icarus(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "python3").symlink_to(sys.executable)
    env = dict(os.environ, PATH=str(bin_dir), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([str(bin_dir / "python3"), str(ROOT / "benches" / "logic.py")], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "Icarus" in done.stderr


def test_bench_fails_without_cocotb(monkeypatch):
    monkeypatch.setitem(sys.modules, "cocotb", None)
    with pytest.raises(run.BenchError, match="cocotb"):
        run.check_tools()
