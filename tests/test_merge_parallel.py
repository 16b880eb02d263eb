import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_parallel  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(lines):
    """{name: (terminals, {parameter: value})} of the MOS lines."""
    found = {}
    for line in lines:
        tokens = line.split()
        if merge_parallel.is_mos(tokens):
            found[tokens[0]] = (tokens[1:5], dict(token.split("=", 1) for token in tokens[6:]))
    return found


def test_parallel_fingers_become_one_device_with_their_total_junction():
    lines, fingers, written = merge_parallel.merge((CASES / "merge_fingers.spice").read_text().splitlines())
    assert (fingers, written) == (6, 3)
    found = devices(lines)
    terminals, params = found["X0"]
    assert terminals == ["a", "g", "b", "vss"] and params["m"] == "3"
    # X1 is turned round, so its source area 0.665p lands on a and its drain area on b
    assert merge_parallel.number(params["ad"]) * 3 == pytest.approx((0.665 + 0.665 + 0.665) * 1e-12)
    assert merge_parallel.number(params["as"]) * 3 == pytest.approx((1.19 + 0.665 + 0.665) * 1e-12)
    assert merge_parallel.number(params["ps"]) * 3 == pytest.approx((7.68 + 3.88 + 3.88) * 1e-6)
    assert params["w"] == "3.5u" and params["pre_layout"] == "0"


def test_a_finger_of_another_width_stays_apart_and_gets_no_m():
    lines, _, _ = merge_parallel.merge((CASES / "merge_fingers.spice").read_text().splitlines())
    terminals, params = devices(lines)["X3"]
    assert params["w"] == "4u" and "m" not in params
    assert merge_parallel.number(params["ad"]) == pytest.approx(0.7e-12)


def test_varactor_fingers_keep_the_well_area_in_their_mean():
    lines, _, _ = merge_parallel.merge((CASES / "merge_fingers.spice").read_text().splitlines())
    _, params = devices(lines)["X4"]
    assert params["m"] == "2" and params["rfmode"] == "1"
    assert merge_parallel.number(params["as"]) * 2 == pytest.approx(39.1527e-12)
    assert merge_parallel.number(params["ps"]) * 2 == pytest.approx(417.62e-6)


def test_lines_that_are_not_mos_are_copied_in_order():
    text = (CASES / "merge_fingers.spice").read_text().splitlines()
    lines, _, _ = merge_parallel.merge(text)
    others = [line for line in lines if not merge_parallel.is_mos(line.split())]
    assert others == [line for line in text if not merge_parallel.is_mos(line.split())]


@pytest.mark.parametrize("line, message", [
    ("X0 a g b vss sg13_lv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.13u m=2", "already has m"),
    ("X0 a g b vss sg13_lv_nmos pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.13u", "no ad"),
    ("X0 a g b vss sg13_lv_nmos ad=0.66x5p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.13u", "not a number"),
    ("X0 a g b vss sg13_lv_nmos ad=0.665p pd=3.88u as=0.665p ps=3.88u w=3.5u l=0.13u stray", "without a value"),
])
def test_a_line_it_cannot_read_fails(line, message):
    with pytest.raises(merge_parallel.MergeError, match=message):
        merge_parallel.merge([line])


def test_a_file_that_is_not_a_flat_subcircuit_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt cell a b\nX0 a g b vss sg13_lv_nmos ad=1p\n+ as=1p\n.ends\n")
    with pytest.raises(merge_parallel.MergeError, match="not one flat subcircuit"):
        merge_parallel.main(["merge_parallel.py", str(broken), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.main(["merge_parallel.py", str(empty), str(tmp_path / "out.spice")])
