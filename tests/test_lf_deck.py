import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURES = ("r_kohm", "c1_pf", "c2_pf", "zero_khz", "pole_mhz")


def run_deck(tmp_path, cell):
    """The lf bench's deck as signoff runs it, with a filter of ideal parts in place of the block."""
    title, body = (ROOT / "benches" / "lf.sp").read_text().split("\n", 1)
    body = body.replace("{vdd}", "1.8").replace("{vddl}", "1.2")
    include = f".include {cell}\n" if cell else ""
    (tmp_path / "deck.sp").write_text(f"{title}\n{include}{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if match:
            found[name] = float(match.group(1))
    return found, text


def test_known_filter(tmp_path):
    found, text = run_deck(tmp_path, CASES / "lf_ideal.sp")
    assert found["r_kohm"] == pytest.approx(2.0, rel=1e-3), text
    assert found["c1_pf"] == pytest.approx(100.0, rel=1e-3)
    assert found["c2_pf"] == pytest.approx(1.0, rel=1e-3)
    assert found["zero_khz"] == pytest.approx(795.8, rel=1e-3)
    assert found["pole_mhz"] == pytest.approx(80.37, rel=1e-3)


def test_swapped_capacitors_show(tmp_path):
    found, _ = run_deck(tmp_path, CASES / "lf_swapped.sp")
    assert found["c1_pf"] == pytest.approx(1.0, rel=1e-3)
    assert found["c2_pf"] == pytest.approx(100.0, rel=1e-3)
    assert found["zero_khz"] == pytest.approx(79580, rel=1e-3)


def test_missing_filter_prints_no_figure(tmp_path):
    found, text = run_deck(tmp_path, None)
    assert not found
    assert re.search(r"error", text, re.I)
