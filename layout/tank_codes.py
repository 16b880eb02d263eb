#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import codes  # noqa: E402

CONFIG = ROOT / "signoff" / "vco_core.toml"
NOTE = ("# vbcode and it in each corner's params are written by layout/tank_codes.py from "
        "model/operating_codes.csv; rerun it when the table changes.")
CORNERS_HEADING = "# CORNERS\n"


def corner_blocks(text):
    """{corner name: (start, end)} of each [[corner]] block of the configuration."""
    starts = [match.start() for match in re.finditer(r"^\[\[corner\]\]\s*$", text, re.MULTILINE)]
    ends = []
    for start in starts:
        body = text.index("\n", start) + 1
        following = re.search(r"^\[", text[body:], re.MULTILINE)
        ends.append(body + following.start() if following else len(text))
    blocks = {}
    for start, end in zip(starts, ends):
        names = re.findall(r'^name\s*=\s*"([^"]+)"\s*$', text[start:end], re.MULTILINE)
        if len(names) != 1:
            raise codes.CodesError("a [[corner]] block of the configuration has no single name")
        if names[0] in blocks:
            raise codes.CodesError(f"corner {names[0]} appears twice in the configuration")
        blocks[names[0]] = (start, end)
    return blocks


def with_codes(params, vb, it):
    """An inline params table with its vbcode and it set, every other entry kept in order."""
    match = re.fullmatch(r"params\s*=\s*\{(.*)\}\s*", params)
    if not match:
        raise codes.CodesError(f"unreadable params line: {params}")
    entries = [entry.strip() for entry in match.group(1).split(",") if entry.strip()]
    kept = [entry for entry in entries if entry.split("=")[0].strip() not in ("vbcode", "it")]
    return "params = {" + ", ".join(kept + [f"vbcode = {vb}", f"it = {it}"]) + "}"


def config_text(text, table):
    """The configuration with each corner's params holding the table's codes, and the note above the corners."""
    blocks = corner_blocks(text)
    missing = sorted(set(table) - set(blocks))
    if missing:
        raise codes.CodesError(f"the configuration has no corner {', '.join(missing)}")
    pieces, last = [], 0
    for name, (start, end) in sorted(blocks.items(), key=lambda item: item[1][0]):
        block = text[start:end]
        lines = [index for index, line in enumerate(block.split("\n")) if line.startswith("params")]
        if len(lines) != 1:
            raise codes.CodesError(f"corner {name} has {len(lines)} params lines, not one")
        if name in table:
            split = block.split("\n")
            split[lines[0]] = with_codes(split[lines[0]], *table[name])
            block = "\n".join(split)
        pieces += [text[last:start], block]
        last = end
    written = "".join(pieces) + text[last:]
    if CORNERS_HEADING not in written:
        raise codes.CodesError("the configuration has no CORNERS heading for the note")
    head, tail = written.split(CORNERS_HEADING, 1)
    if tail.startswith(NOTE + "\n"):
        return written
    return head + CORNERS_HEADING + NOTE + "\n" + tail


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="fail when the configuration does not follow the table")
    args = parser.parse_args()

    text = CONFIG.read_text()
    written = config_text(text, codes.read_table())
    if args.check:
        if written != text:
            sys.exit(f"{CONFIG.relative_to(ROOT)} does not follow the table; run layout/tank_codes.py")
        return
    CONFIG.write_text(written)


if __name__ == "__main__":
    main()
