import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deckrun  # noqa: E402

CORE = """.subckt vco_core vdd vss tp tn
* a comment that names well9p
xv1 well1p gate well1p well1p sg13_lv_pmos w=2u l=0.13u m=67
c1 well1n
+ vss 1f
.ends vco_core
"""

LEVEL = """.subckt vco vdd vss tp tn
xcore vdd vss tp tn vco_core
xwells vss xcore.well1p xcore.well1n vco_wells
.ends vco
.subckt vco_wells vss a b
ca a vss 1f
cb b vss 1f
.ends vco_wells
"""


def deck(folder, core, level=LEVEL):
    (folder / "core.spice").write_text(core)
    (folder / "levels").mkdir(exist_ok=True)
    (folder / "levels" / "vco.sp").write_text(level)
    return "title\n.include core.spice\n.include 'levels/vco.sp'\nxvco vdd 0 tp tn vco\n.end\n"


# INNER NODES

def test_a_core_that_holds_every_named_node_passes(tmp_path):
    deckrun.check_inner_nodes(deck(tmp_path, CORE), tmp_path)


def test_a_core_without_a_named_node_fails(tmp_path):
    with pytest.raises(deckrun.SimulationError, match="well1n"):
        deckrun.check_inner_nodes(deck(tmp_path, CORE.replace("c1 well1n", "c1 wellx")), tmp_path)


def test_a_node_named_only_in_a_comment_or_parameter_does_not_count(tmp_path):
    level = LEVEL.replace("xcore.well1n", "xcore.well9p")
    with pytest.raises(deckrun.SimulationError, match="well9p"):
        deckrun.check_inner_nodes(deck(tmp_path, CORE, level), tmp_path)


@pytest.mark.parametrize("core", ["", CORE + CORE])
def test_a_missing_or_doubled_core_fails(tmp_path, core):
    with pytest.raises(deckrun.SimulationError, match="vco_core"):
        deckrun.check_inner_nodes(deck(tmp_path, core), tmp_path)


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(deckrun.SimulationError, match="missing"):
        deckrun.check_inner_nodes("title\n.include nothere.sp\n.end\n", tmp_path)


def test_a_deck_that_names_no_inner_node_needs_no_core(tmp_path):
    deckrun.check_inner_nodes("title\nr1 a 0 1k\n.end\n", tmp_path)


def test_a_level_that_the_deck_does_not_instantiate_needs_no_core(tmp_path):
    text = deck(tmp_path, "").replace("xvco vdd 0 tp tn vco\n", "")
    deckrun.check_inner_nodes(text, tmp_path)


def test_a_name_at_the_top_level_is_checked(tmp_path):
    (tmp_path / "core.spice").write_text(CORE)
    text = "title\n.include core.spice\nxcore vdd 0 tp tn vco_core\ncw xcore.well2p 0 1f\n.end\n"
    with pytest.raises(deckrun.SimulationError, match="well2p"):
        deckrun.check_inner_nodes(text, tmp_path)
    deckrun.check_inner_nodes(text.replace("well2p", "well1p"), tmp_path)


def test_the_projects_vco_level_matches_the_core_schematic(tmp_path):
    spice = deckrun.ROOT / "spice"
    text = f"title\n.include {spice / 'vco_core.sp'}\n.include {spice / 'vco.sp'}\n.end\n"
    lines = deckrun.included_statements(text, tmp_path)
    assert any("xcore.well5n" in line for line in lines)
    deckrun.check_inner_nodes(text, tmp_path)
