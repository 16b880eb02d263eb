import re
import sys
from pathlib import Path

import pytest

from model import codes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import tank_codes  # noqa: E402


# READER

def test_a_good_table_reads_every_corner_in_its_own_columns():
    table = codes.read_table(CASES / "operating_codes_good.csv")
    assert table == {"typ": (8, 5), "slow": (11, 3), "fast": (2, 14)}
    assert codes.at("fast", CASES / "operating_codes_good.csv") == (2, 14)


def test_the_committed_table_reads_at_every_corner():
    assert sorted(codes.read_table()) == sorted(codes.CORNERS)


@pytest.mark.parametrize("name, words", [
    ("operating_codes_garbled.csv", "whole numbers"),
    ("operating_codes_duplicate.csv", "twice"),
    ("operating_codes_no_fast.csv", "no codes for fast"),
    ("operating_codes_out_of_range.csv", "outside 0 to 15"),
    ("operating_codes_swapped_columns.csv", "columns"),
    ("operating_codes_absent.csv", "no table"),
])
def test_a_faulty_or_missing_table_is_refused(name, words):
    with pytest.raises(codes.CodesError, match=words):
        codes.read_table(CASES / name)


@pytest.mark.parametrize("text", [
    "",
    "corner,vb,it\n",
    "corner,vb,it\ntyp,8,5\nslow,8,5\nfast,8\n",
    "corner,vb,it\ntyp,8,5\nslow,8,5\nfast,8,5,1\n",
    "corner,vb,it\ntyp,8,5\nslow,8,5\nfast,-1,5\n",
    "corner,vb,it\ntyp,8,5\nslow,8,5\nfast,8.0,5\n",
    "corner,vb,it\ntyp,8,5\nslow,8,5\nfast,8,5\nhot,8,5\n",
])
def test_short_long_signed_fractional_and_unknown_rows_are_refused(tmp_path, text):
    path = tmp_path / "codes.csv"
    path.write_text(text)
    with pytest.raises(codes.CodesError):
        codes.read_table(path)


def test_an_unknown_corner_has_no_codes():
    with pytest.raises(codes.CodesError, match="corner"):
        codes.at("fast_hot")


# TANK DECK CORNERS

def test_the_core_configuration_follows_the_table():
    text = tank_codes.CONFIG.read_text()
    assert tank_codes.config_text(text, codes.read_table()) == text
    assert tank_codes.NOTE in text.split("\n")
    for corner, (vb, it) in codes.read_table().items():
        start, end = tank_codes.corner_blocks(text)[corner]
        assert f"vbcode = {vb}, it = {it}}}" in text[start:end]


def test_the_tank_deck_keeps_no_code_of_its_own():
    deck = (tank_codes.ROOT / "layout" / "vco_core_tank.sp").read_text()
    assert not [line for line in deck.split("\n") if re.match(r"\.param\s+(vbcode|it)\s*=", line)]


def test_new_codes_move_only_their_corner_params():
    text = tank_codes.CONFIG.read_text()
    table = codes.read_table(CASES / "operating_codes_good.csv")
    moved = tank_codes.config_text(text, table)
    assert len(moved.split("\n")) == len(text.split("\n"))
    changed = [(old, new) for old, new in zip(text.split("\n"), moved.split("\n")) if old != new]
    assert all(old.startswith("params") and new.startswith("params") for old, new in changed)
    for corner, (vb, it) in table.items():
        start, end = tank_codes.corner_blocks(moved)[corner]
        assert f"vbcode = {vb}, it = {it}}}" in moved[start:end]
    assert tank_codes.config_text(moved, table) == moved


def test_params_keep_their_other_entries_in_order():
    assert tank_codes.with_codes("params = {vddl = 1.20, vbcode = 2, coil_q = 11, it = 9}", 7, 3) == (
        "params = {vddl = 1.20, coil_q = 11, vbcode = 7, it = 3}")


def test_a_configuration_without_a_table_corner_is_refused():
    text = tank_codes.CONFIG.read_text().replace('name = "slow"', 'name = "slower"')
    with pytest.raises(codes.CodesError, match="slow"):
        tank_codes.config_text(text, codes.read_table())


def test_a_corner_with_two_params_lines_is_refused():
    text = tank_codes.CONFIG.read_text().replace('name = "typ"', 'name = "typ"\nparams = {band = 1}')
    with pytest.raises(codes.CodesError, match="not one"):
        tank_codes.config_text(text, codes.read_table())
