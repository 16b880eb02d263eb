import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_decks  # noqa: E402
import quad  # noqa: E402
from model import noise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def statements(text):
    """Netlist lines with continuations joined and whitespace collapsed, comments and end-of-line notes dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [" ".join(line.split()) for line in joined]


def subcircuit(text, name):
    lines = statements(text)
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start], lines[start + 1:end]


def collector_capacitors(text):
    """Top-level capacitors written on cp or cn."""
    return [line for line in statements(text)
            if re.match(r"c\w*\s", line, re.IGNORECASE) and {"cp", "cn"} & set(line.split()[1:3])]


def bench(tmp_path):
    return loop_decks.Bench(tmp_path, "header.spice", "cells.spice", "typ", 1.8, 1.2, 1)


# ONE PLACE FOR THE ESTIMATES

def test_the_tank_deck_writes_the_vco_level_of_vco_sp():
    _, body = subcircuit((ROOT / "spice/vco.sp").read_text(), "vco")
    deck = statements((ROOT / "layout/vco_core_tank.sp").read_text())
    for line in body:
        assert " ".join("0" if word == "vss" else word for word in line.split()) in deck


def test_the_routes_hold_a_collector_estimate():
    _, body = subcircuit((ROOT / "spice/vco.sp").read_text(), "vco_routes")
    assert {"cp", "cn"} <= {line.split()[1] for line in body}


def test_the_quad_deck_writes_no_collector_estimate_of_its_own(tmp_path):
    text = quad.quad_deck(bench(tmp_path), 6)
    assert " vco" in text.split("xvco ", 1)[1].split("\n", 1)[0]
    assert collector_capacitors(text) == []


def test_the_latch_deck_takes_the_collector_routes_from_vco_sp(tmp_path):
    text = noise.latch_circuit(bench(tmp_path))
    assert collector_capacitors(text) == []
    assert "xroutes 0 0 0 cp cn vco_routes" in statements(text)


def test_a_hand_run_of_the_quad_bench_takes_the_extracted_core(tmp_path, monkeypatch):
    extracted = tmp_path / "vco_core_merged.spice"
    extracted.write_text(".subckt vco_core\n.ends\n")
    monkeypatch.setitem(quad.deckrun.DRAWN, "vco_core", extracted)
    args = quad.argparse.Namespace(corner="slow", passives=None, vddl=None, temp=None, vdd=None, seed=None,
                                   dir=str(tmp_path / "run"))
    included = (quad.hand_bench(args).netlist).read_text().split()
    assert str(extracted) in included
    assert str(ROOT / "spice/vco_core.sp") not in included
