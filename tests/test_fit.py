from pathlib import Path

import numpy as np
import pytest

from model import fit

CASES = Path(__file__).parent / "cases"
KNOWN = (-98.0, -0.45, -0.30, 0.20, 0.15)


def rows_from(coefficients, scatter=None):
    rows = []
    points = [(amp, it, band, vb) for amp in (4, 12, 20) for it in (8, 12) for band in (0, 7, 15)
              for vb in (0, 7, 15)]
    for number, (amp, it, band, vb) in enumerate(points):
        pn = coefficients[0] + coefficients[1] * amp + coefficients[2] * it + coefficients[3] * band \
            + coefficients[4] * vb
        if scatter is not None:
            pn += scatter[number % len(scatter)]
        rows.append(dict(corner="typ", band=band, vb=vb, it=it, amp=amp, pn_dbc_hz=pn))
    return rows


# LEAST SQUARES

def test_least_squares_recovers_known_coefficients():
    coefficients, rms = fit.least_squares(rows_from(KNOWN))
    assert coefficients == pytest.approx(KNOWN, abs=1e-9)
    assert rms == pytest.approx(0.0, abs=1e-9)


def test_least_squares_rms_of_a_known_residual():
    # +-0.5 dB alternating over 54 rows is orthogonal enough to the codes to stay in the residual
    rows = rows_from(KNOWN, scatter=(0.5, -0.5))
    coefficients, rms = fit.least_squares(rows)
    assert rms == pytest.approx(0.5, abs=0.02)
    assert coefficients[1] == pytest.approx(KNOWN[1], abs=0.02)


def test_a_code_that_never_moves_gets_no_coefficient():
    rows = [row for row in rows_from(KNOWN) if row["band"] == 7]
    coefficients, rms = fit.least_squares(rows)
    assert coefficients[3] == 0.0
    assert coefficients[0] == pytest.approx(KNOWN[0] + 7 * KNOWN[3], abs=1e-9)
    assert rms == pytest.approx(0.0, abs=1e-9)


def test_least_squares_needs_rows():
    with pytest.raises(fit.FitError):
        fit.least_squares(rows_from(KNOWN)[:1])


# FIXED POINT

def test_fixed_point_rounding():
    assert fit.to_fixed(-100.0) == -12800
    assert fit.to_fixed(0.5 / 128) == 1
    assert fit.to_fixed(-0.5 / 128) == -1
    assert fit.to_fixed(0.49 / 128) == 0
    assert fit.to_fixed(-0.45) == -58
    assert fit.to_fixed(0.15) == 19


def test_fixed_point_saturation():
    assert fit.to_fixed(300.0) == 32767
    assert fit.to_fixed(-300.0) == -32768
    with pytest.raises(fit.FitError):
        fit.to_fixed(float("nan"))


def test_prediction_saturates_to_16_bits_both_ways():
    assert fit.predict_fixed([30000, 100, 0, 0, 0], 31, 0, 0, 0) == 32767
    assert fit.predict_fixed([-30000, -100, 0, 0, 0], 31, 0, 0, 0) == -32768
    assert fit.predict_fixed([-12544, -58, -38, 26, 19], 12, 8, 7, 4) == -12544 - 696 - 304 + 182 + 76


def test_prediction_that_overflows_the_accumulator_raises():
    with pytest.raises(fit.FitError):
        fit.predict_fixed([32767, 32767, 32767, 32767, 32767], 31, 15, 15, 15)
    assert not fit.accumulator_fits([32767, 32767, 32767, 32767, 32767])
    assert fit.accumulator_fits([-12544, -58, -38, 26, 19])


def test_prediction_rejects_codes_out_of_range():
    with pytest.raises(fit.FitError):
        fit.predict_fixed([0, 0, 0, 0, 0], 32, 0, 0, 0)
    with pytest.raises(fit.FitError):
        fit.predict_fixed([0, 0, 0, 0, 0], 0, 16, 0, 0)


# AMPLITUDE CODE

def test_amplitude_code_matches_the_detector_bench():
    assert [fit.amplitude_code(volts) for volts in (0.293, 0.586, 0.976, 1.367)] == [3, 9, 19, 29]


def test_amplitude_code_rises_with_amplitude_and_clips():
    codes = [fit.amplitude_code(volts) for volts in np.linspace(0.0, 2.0, 81)]
    assert all(later >= earlier for earlier, later in zip(codes, codes[1:]))
    # no swing sits between the thresholds of codes 0 and 1, which lie one step below and at zero
    assert codes[0] in (0, 1)
    assert codes[-1] == 31


def test_amplitude_code_rejects_a_bad_amplitude():
    with pytest.raises(fit.FitError):
        fit.amplitude_code(-0.1)
    with pytest.raises(fit.FitError):
        fit.amplitude_code(float("nan"))


# FILES

def test_table_and_package_round_trip(tmp_path):
    table = tmp_path / "pn_table.csv"
    package = tmp_path / "pn_coef_pkg.sv"
    coefficients, fixed, rms, fixed_rms, target, best = fit.fit_and_write(rows_from(KNOWN), "test rows", table,
                                                                           package)
    assert fixed == [fit.to_fixed(value) for value in KNOWN]
    assert fixed_rms < 0.5 / 128 * 40
    back = fit.read_table(table)
    assert len(back) == 54
    text = package.read_text()
    assert "package pn_coef_pkg;" in text
    assert f"localparam logic signed [15:0] PN_COEF0 = -16'sd{-fixed[0]};" in text
    assert f"localparam logic signed [15:0] PN_COEF4 = 16'sd{fixed[4]};" in text
    assert f"localparam logic signed [15:0] PN_TARGET_FIT = -16'sd{-target};" in text


def test_committed_package_comes_from_the_committed_table(tmp_path):
    package = tmp_path / "pn_coef_pkg.sv"
    table = tmp_path / "pn_table.csv"
    fit.fit_and_write(fit.read_table(), fit.sweep_text(fit.SWEEP, fit.VB_CODES, fit.IT_CODES), table, package)
    assert package.read_bytes() == fit.PACKAGE.read_bytes()
    assert table.read_bytes() == fit.TABLE.read_bytes()


# RESET TARGET

def target_rows():
    """Two corners at the reset tail code; slow's amplitude peaks at vb 8, fast's rises to the top."""
    rows = []
    for corner, amps in (("slow", {0: 4, 8: 12, 15: 8}), ("fast", {0: 10, 8: 14, 15: 20})):
        for vb, amp in amps.items():
            rows.append(dict(corner=corner, band=3, vb=vb, it=fit.RESET_IT, amp=amp, pn_dbc_hz=-100.0))
    return rows


def test_reset_target_is_the_worst_corner_best_plus_margin():
    fixed = [-12800, -64, 0, 0, 16]           # -100 dB, -0.5 dB an amp code, +0.125 dB a vb code
    target, best = fit.reset_target(fixed, target_rows(), 1.0)
    assert best["slow"] == -12800 - 64 * 12 + 16 * 8
    assert best["fast"] == min(-12800 - 64 * fit.amp_between(target_rows(), "fast", 3, fit.RESET_IT, vb) + 16 * vb
                               for vb in range(16))
    assert best["slow"] > best["fast"]
    assert target == best["slow"] + 128


def test_reset_target_is_the_same_in_either_order():
    fixed = [-12800, -64, 0, 0, 16]
    assert fit.reset_target(fixed, target_rows(), 1.0) == fit.reset_target(fixed, target_rows()[::-1], 1.0)


def test_amp_between_interpolates_and_holds_the_ends():
    rows = target_rows()
    assert [fit.amp_between(rows, "slow", 3, fit.RESET_IT, vb) for vb in (0, 4, 8, 12, 15)] == [4, 8, 12, 10, 8]


def test_reset_target_needs_rows_at_the_reset_tail_code():
    rows = [dict(row, it=fit.RESET_IT + 4) for row in target_rows()]
    with pytest.raises(fit.FitError):
        fit.reset_target([-12800, -64, 0, 0, 16], rows, 1.0)


def test_garbled_table_raises():
    with pytest.raises(fit.FitError, match="line 3"):
        fit.read_table(CASES / "fit_table_garbled.csv")


def test_table_without_amplitude_raises():
    with pytest.raises(fit.FitError, match="columns"):
        fit.read_table(CASES / "fit_table_no_amp.csv")


def test_missing_table_raises(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "none.csv")


# BIAS NOISE THROUGH PUSHING

def bias_rows():
    rows = []
    for vb, it in ((0, 6), (5, 6), (10, 6), (15, 6), (0, 10), (15, 10)):
        volts, amps = 1.05 + 0.03 * vb, 40 * (80e-6 + 10e-6 * it)
        rows.append(dict(corner="typ", band=7, vb=vb, it=it, amp=10, white_dbc_hz=-106.0,
                         frequency=16e9 - 2e7 * volts + 8e9 * amps, vbase_volts=volts, tail_amps=amps,
                         vbase_density=1e-12, tail_density=4e-18, push_well=-5e8, well_density=1e-16))
    return rows


def test_bias_noise_adds_to_the_white_part():
    rows = fit.add_bias_noise(bias_rows())
    # (2e7^2 1e-12 + 8e9^2 4e-18 + 5e8^2 1e-16) / 1e12 / 2 = (400 + 256 + 25) / 2e12
    bias = 10 * np.log10(681 / 2e12)
    for row in rows:
        assert row["push_vbase"] == pytest.approx(-2e7, rel=1e-6)
        assert row["push_tail"] == pytest.approx(8e9, rel=1e-6)
        assert row["bias_dbc_hz"] == pytest.approx(bias, abs=1e-6)
        assert row["pn_dbc_hz"] == pytest.approx(10 * np.log10(10 ** -10.6 + 10 ** (bias / 10)), abs=1e-6)


def test_pushing_is_shared_by_the_bands_of_a_corner():
    rows = bias_rows() + [dict(row, band=0, frequency=row["frequency"] + 1.2e9) for row in bias_rows()
                          if row["it"] == 6]
    for row in fit.add_bias_noise(rows):
        assert row["push_vbase"] == pytest.approx(-2e7, rel=1e-6)
        assert row["push_tail"] == pytest.approx(8e9, rel=1e-6)


def test_amplitude_code_needs_the_corner_detector():
    with pytest.raises(fit.FitError):
        fit.amplitude_code(0.5, "nokit")


def test_pushing_needs_both_codes_to_move():
    rows = [row for row in bias_rows() if row["it"] == 6]
    with pytest.raises(fit.FitError):
        fit.add_bias_noise(rows)


# POINTS AND OPTIMUM

def test_points_take_the_amplitude_code_from_the_detector():
    rows = fit.read_points(CASES / "fit_points_short.csv")
    assert [row["amp"] for row in rows] == [fit.amplitude_code(volts) for volts in (0.932, 1.000, 1.035)]
    assert rows[1]["pn_dbc_hz"] == -101.0 and rows[2]["white_dbc_hz"] == -108.9


@pytest.mark.parametrize("name", ["fit_points_garbled.csv", "fit_points_no_white.csv", "none.csv"])
def test_points_refuse_a_broken_file(name):
    with pytest.raises(fit.FitError):
        fit.read_points(CASES / name)


def test_optimum_codes_of_table_white_part_and_predictor():
    rows = fit.read_points(CASES / "fit_points_short.csv")
    amps = {row["vb"]: row["amp"] for row in rows}
    assert amps[0] < amps[15]
    # a falling amplitude term against a rising vb term: the predictor's lowest code is the last amp step
    fixed = [-12800, -128, 0, 0, 8]
    table, white, predicted = fit.optimum_codes(rows, fixed)[("typ", 7, 8)]
    assert (table, white) == (9, 15)
    predictions = [fit.predict_fixed(fixed, fit.amp_between(rows, "typ", 7, 8, vb), 8, 7, vb) for vb in range(16)]
    assert predicted == predictions.index(min(predictions))
    assert fit.optimum_codes(rows, [-12800, 0, 0, 0, 8])[("typ", 7, 8)][2] == 0
    assert fit.optimum_codes(rows, [-12800, 0, 0, 0, -8])[("typ", 7, 8)][2] == 15


def test_pushing_follows_a_bending_frequency():
    """f = f0 - 4e9 (vbase - 1.14)^2: the slope at a code inside the column is the local derivative."""
    rows = []
    for it, amps in ((8, 7.7e-3), (12, 9.6e-3)):
        for vb in (0, 5, 9, 12, 15):
            volts = 1.14 + 0.03 * vb
            rows.append(dict(corner="typ", band=7, vb=vb, it=it, amp=20, white_dbc_hz=-108.0,
                             frequency=16e9 - 4e9 * (volts - 1.14) ** 2 + 1e10 * amps, vbase_volts=volts,
                             tail_amps=amps, vbase_density=1e-13, tail_density=1e-18, push_well=0.0,
                             well_density=1e-16))
    pushed = {(row["it"], row["vb"]): row for row in fit.add_bias_noise([dict(row) for row in rows])}
    for vb in (5, 9, 12):
        assert pushed[(8, vb)]["push_vbase"] == pytest.approx(-8e9 * 0.03 * vb, rel=1e-6)
        assert pushed[(12, vb)]["push_tail"] == pytest.approx(1e10, rel=1e-6)
    assert pushed[(8, 12)]["bias_dbc_hz"] > pushed[(8, 5)]["bias_dbc_hz"]
    backwards = {(row["it"], row["vb"]): row for row in fit.add_bias_noise([dict(row) for row in rows[::-1]])}
    assert backwards[(8, 9)]["pn_dbc_hz"] == pytest.approx(pushed[(8, 9)]["pn_dbc_hz"])


def test_each_corner_reads_its_own_detector_decisions():
    for corner in ("typ", "slow", "fast"):
        for code, level in fit.DETECTOR[corner]["decisions"]:
            volts = np.interp(level, fit.DETECTOR[corner]["output"], fit.DETECTOR[corner]["volts"])
            assert abs(fit.amplitude_code(volts, corner) - code) <= 1
    # the same swing reads a higher code at fast, whose detector gives more output
    assert fit.amplitude_code(0.586, "fast") != fit.amplitude_code(0.586, "slow")
