"""Pending-list gate check."""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

# Accuracy gates
# Keys are NAME:CHECK or NAME:CHECK:ITEM, and the project's own check:NAME keys read the same way.
# None makes every item a gate. A word list makes only items holding one of the words a gate,
# and a whole check with no item is always a gate.
GATES = {
    "reference": None,
    "arcs": ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
             "delay", "slew", "transition", "*"),
    "ramps": None,
    "stages": None,
    "paths": None,
    "median": None,
}

# Own forms that never name a gate
OWN_FORMS = ("todo", "miss", "untimed")

# Sign-off's own reading of an item can be wrong. A row on one arcs item, named in full and with a
# reason that starts with this word, stands while the project's own transistor check of the same
# entries stays a gate
TOOL_WORD = "tool:"
TOOL_CHECKS = ("arcs",)

# Sign-off names an item's side state with @ and !, and a sense with ~
KEY_CHARACTERS = "[A-Za-z0-9_:*./+~@!-]"


class PendingError(Exception):
    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        where = f"{path}:{line}" if line else f"{path}"
        super().__init__(f"{where}: {message}")


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_pending(path) -> list[Row]:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(path, None, "pending list does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(path, None, f"can't read pending list ({error})") from None

    rows = []
    first_line = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue

        # Split key and reason
        fields = stripped.split(None, 1)
        key = fields[0]
        if len(fields) < 2:
            raise PendingError(path, number, f"row '{key}' has no reason")

        # Check the key
        bad = "".join(sorted(set(re.sub(KEY_CHARACTERS, "", key))))
        if bad:
            raise PendingError(path, number, f"key '{key}' holds characters outside {KEY_CHARACTERS}: {bad!r}")
        if "" in key.split(":"):
            raise PendingError(path, number, f"key '{key}' has an empty field")

        # Refuse a second row for a key
        if key in first_line:
            raise PendingError(path, number, f"key '{key}' repeats the row on line {first_line[key]}")
        first_line[key] = number
        rows.append(Row(key, fields[1].strip(), number))
    return rows


def gate_name(key: str) -> str | None:
    fields = key.split(":", 2)
    if len(fields) < 2 or fields[0] in OWN_FORMS:
        return None
    check = fields[1].lower()
    item = fields[2] if len(fields) == 3 else None

    # Match the check, which may be a pattern
    for gate, words in GATES.items():
        if not fnmatchcase(gate, check):
            continue
        if item is None or words is None:
            return gate
        lowered = item.lower()
        if any(word in lowered for word in words):
            return gate
    return None


def tool_row(row: Row) -> bool:
    """A row that lists one item of sign-off's own check as a fault of the command."""
    fields = row.key.split(":", 2)
    if len(fields) != 3 or fields[0] in OWN_FORMS or not row.reason.startswith(TOOL_WORD):
        return False
    return fields[1] in TOOL_CHECKS and not any(mark in row.key for mark in "*?[")


def gate_rows(rows: list[Row]) -> list[Row]:
    return [row for row in rows if gate_name(row.key) and not tool_row(row)]


def main(argv=None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) != 1:
        print("usage: python -m kopath.pending signoff/pending", file=sys.stderr)
        return 2
    path = arguments[0]

    print(f"pending: reading {path}")
    try:
        rows = read_pending(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2

    # List every row for the log
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"  {row.line:4d}  {row.key:<{width}}  {row.reason}")

    print(f"pending: checking {len(rows)} rows for accuracy gates")
    for row in rows:
        if gate_name(row.key) and tool_row(row):
            print(f"pending: {path}:{row.line}: '{row.key}' is listed as a fault of sign-off's "
                  f"{gate_name(row.key)} check, and the project's own check stands in")
    gates = gate_rows(rows)
    if not gates:
        print(f"pending: {len(rows)} rows, no accuracy gate")
        return 0

    # Name each gate row
    for row in gates:
        print(f"pending: {path}:{row.line}: '{row.key}' names the accuracy gate "
              f"{gate_name(row.key)}, which must never stand on the list")
    print(f"pending: {len(gates)} of {len(rows)} rows name an accuracy gate")
    return 1


if __name__ == "__main__":
    sys.exit(main())
