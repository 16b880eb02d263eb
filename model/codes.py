import csv
import re
from pathlib import Path

from model import measure

TABLE = Path(__file__).resolve().parent / "operating_codes.csv"
CORNERS = ("typ", "slow", "fast")
COLUMNS = ("corner", "vb", "it")
CODE_TOP = 15


class CodesError(measure.MeasureError):
    """A table of operating codes that cannot be read whole."""


def read_table(path=None):
    """{corner: (vb, it)} of every corner; lines that start with # are comments."""
    path = Path(TABLE if path is None else path)
    if not path.is_file():
        raise CodesError(f"no table of operating codes at {path}")
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(field.strip() for field in rows[0]) != COLUMNS:
        raise CodesError(f"{path}: columns {rows[0] if rows else []}, expected {list(COLUMNS)}")

    table = {}
    for row in rows[1:]:
        fields = [field.strip() for field in row]
        if len(fields) != len(COLUMNS):
            raise CodesError(f"{path}: row {row} does not hold {len(COLUMNS)} fields")
        corner, *values = fields
        if corner not in CORNERS:
            raise CodesError(f"{path}: unknown corner {corner!r}")
        if corner in table:
            raise CodesError(f"{path}: corner {corner} given twice")
        if not all(re.fullmatch(r"\d+", value) for value in values):
            raise CodesError(f"{path}: {corner} codes {values} are not whole numbers")
        vb, it = (int(value) for value in values)
        if not (0 <= vb <= CODE_TOP and 0 <= it <= CODE_TOP):
            raise CodesError(f"{path}: {corner} codes vb {vb}, it {it} lie outside 0 to {CODE_TOP}")
        table[corner] = (vb, it)

    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise CodesError(f"{path}: no codes for {', '.join(missing)}")
    return table


def at(corner, path=None):
    """(vb, it) that the VCO runs at a corner."""
    table = read_table(path)
    if corner not in table:
        raise CodesError(f"no operating codes for corner {corner!r}")
    return table[corner]
