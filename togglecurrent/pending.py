import fnmatch
from dataclasses import dataclass
from pathlib import Path

SIGNOFF_NAME = "sg13g2_csm"
ACCURACY_CHECKS = ("arcs", "reference")


class PendingError(Exception):
    pass


@dataclass
class Row:
    key: str
    reason: str


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row '{text}' has no reason")
        rows.append(Row(parts[0], parts[1]))
    return rows


def cell_key(cell, corner):
    return f"{SIGNOFF_NAME}:liberty:{cell}/{corner}/present"


def corner_key(corner):
    return f"{SIGNOFF_NAME}:liberty:{corner}/present"


def listed(rows, key):
    return any(fnmatch.fnmatchcase(key, row.key) for row in rows)


def corner_left_out(rows, corner):
    return listed(rows, corner_key(corner))


def cell_left_out(rows, cell, corner):
    return corner_left_out(rows, corner) or listed(rows, cell_key(cell, corner))


def accuracy_rows(rows):
    # an accuracy gate never waits on the list; a part not built yet stands as todo:PART
    found = []
    for row in rows:
        parts = row.key.split(":")
        if parts[0] == "verify":
            found.append(row)
        elif parts[0] != "todo" and any(fnmatch.fnmatchcase(f"{SIGNOFF_NAME}:{check}:item", row.key)
                                        or (len(parts) >= 2 and parts[1] == check) for check in ACCURACY_CHECKS):
            found.append(row)
    return found
