import re
from dataclasses import dataclass
from pathlib import Path

CONFIGS = ("hd", "hdll")
# checks whose misses are accuracy gates: a cell or corner that misses is left out instead
GATED_CHECKS = ("arcs", "reference")
GATED_PARTS = ("verify", "paths")

_ROW = re.compile(r"^(\S+)\s+(\S.*)$")
_KEY = re.compile(r"^([A-Za-z0-9_*-]+):([A-Za-z0-9_]+)(?::([^\s:]+))?$")


class PendingError(Exception):
    pass


@dataclass
class Row:
    line: int
    key: str
    name: str
    check: str
    item: str
    reason: str


def read(path="signoff/pending"):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        row = _ROW.match(text)
        key = _KEY.match(row.group(1)) if row else None
        if not key:
            raise PendingError(f"{path}:{number}: not a key and a reason: {text!r}")
        rows.append(Row(number, row.group(1), key.group(1), key.group(2), key.group(3) or "", row.group(2)))
    return rows


def problems(rows):
    """Rows that may not stand on the list: accuracy gates, and duplicates."""
    found, seen = [], set()
    for row in rows:
        if row.key in seen:
            found.append(f"line {row.line}: {row.key} is listed twice")
        seen.add(row.key)
        if row.name in CONFIGS and row.check in GATED_CHECKS and not row.reason.startswith("tool:"):
            found.append(f"line {row.line}: {row.key} is an accuracy gate; leave the part out instead")
        if row.name == "quietline" and row.check in GATED_PARTS and not row.reason.startswith("not built yet"):
            found.append(f"line {row.line}: {row.key} is an accuracy gate of a built part")
    return found
