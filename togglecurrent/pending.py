import codecs
import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

SIGNOFF_NAME = "sg13g2_csm"
ACCURACY_CHECKS = ("arcs", "reference")
# the checks that 'signoff help checks' lists for a library of kind models, the kind of the project's limits file
SIGNOFF_CHECKS = ("lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults")
# the project's speed figures besides the benchmark's evaluator targets, as the manual's budgets name them
PROJECTION_KEYS = ("speed:characterisation-projection", "speed:ci-projection")
# the project's own row kinds besides signoff's liberty keys: KIND:NAME, NAME lower-case words joined by '-'
OWN_KINDS = ("todo", "speed", "tool")
OWN_NAME = re.compile(r"[a-z][a-z0-9]*(?:-[a-z0-9]+)*")
# signoff's keys are NAME:CHECK or NAME:CHECK:ITEM, and NAME-VARIANT narrows NAME to a variant;
# togglecurrent's own accuracy gate is verify, under verify:ITEM
ACCURACY_KEYS = tuple(f"{name}:{check}{item}"
                      for name in (SIGNOFF_NAME, f"{SIGNOFF_NAME}-*")
                      for check in ACCURACY_CHECKS
                      for item in ("", ":*")) + ("verify", "verify:*")

ACCURACY_REASON = "names an accuracy gate, which may never wait on the list"
UNKNOWN_REASON = ("is no row kind of the project (sg13g2_csm:liberty:CELL/CORNER/present, "
                  "sg13g2_csm:liberty:CORNER/present, todo:NAME, speed:NAME or tool:NAME)")
# signoff run stops with SIGNOFF ERROR on a row whose reason is shorter
REASON_WORDS = 3
SHORT_REASON = f"has a reason of fewer than {REASON_WORDS} words, which signoff refuses"


class PendingError(Exception):
    pass


@dataclass
class Row:
    key: str
    reason: str
    line: int | None = None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list {path} is missing")
    data = path.read_bytes()
    for mark, name in ((codecs.BOM_UTF8, "UTF-8"), (codecs.BOM_UTF16_LE, "UTF-16"), (codecs.BOM_UTF16_BE, "UTF-16")):
        if data.startswith(mark):
            raise PendingError(f"{path}:1: the list starts with a {name} byte-order mark, which would become part "
                               f"of the first key; write it as UTF-8 without one")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise PendingError(f"{path}: byte {error.start} is not UTF-8, so the list cannot be read") from None
    rows = []
    first = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "\ufeff" in line:
            raise PendingError(f"{path}:{number}: the line holds a byte-order mark (U+FEFF), which would become "
                               f"part of its key")
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row '{line}' has no reason")
        if parts[0] in first:
            raise PendingError(f"{path}:{number}: row '{parts[0]}' stands twice, first at line {first[parts[0]]}")
        first[parts[0]] = number
        rows.append(Row(parts[0], parts[1], number))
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


def _tokens(pattern):
    # fnmatch's reading of a pattern: '*', '?', a bracket class (an unclosed '[' is a plain character) or a character
    tokens = []
    i, n = 0, len(pattern)
    while i < n:
        c = pattern[i]
        i += 1
        if c == "*":
            if not tokens or tokens[-1] != ("*",):
                tokens.append(("*",))
        elif c == "?":
            tokens.append(("?",))
        elif c == "[":
            j = i
            if j < n and pattern[j] == "!":
                j += 1
            if j < n and pattern[j] == "]":
                j += 1
            while j < n and pattern[j] != "]":
                j += 1
            if j >= n:
                tokens.append(("char", c))
            else:
                tokens.append(("class", pattern[i - 1:j + 1]))
                i = j + 1
        else:
            tokens.append(("char", c))
    return tokens


def _one_character_in_common(a, b):
    # a or b is a token that reads one character: '*' stands for any character here
    if a[0] == "class" and b[0] == "char":
        a, b = b, a
    if a[0] == "char" and b[0] == "char":
        return a[1] == b[1]
    if a[0] == "char" and b[0] == "class":
        return fnmatch.fnmatchcase(a[1], b[1])
    # any character against a class, or two classes: taken as sharing one, which errs towards refusing
    return True


def overlap(first, second):
    """True when some text matches both fnmatch patterns."""
    a, b = _tokens(first), _tokens(second)
    seen = set()
    todo = [(0, 0)]
    while todo:
        i, j = todo.pop()
        if (i, j) in seen:
            continue
        seen.add((i, j))
        if i == len(a) and j == len(b):
            return True
        star_a = i < len(a) and a[i] == ("*",)
        star_b = j < len(b) and b[j] == ("*",)
        if star_a:
            todo.append((i + 1, j))
        if star_b:
            todo.append((i, j + 1))
        if i < len(a) and j < len(b) and not (star_a and star_b):
            if _one_character_in_common(a[i], b[j]):
                todo.append((i if star_a else i + 1, j if star_b else j + 1))
    return False


def names_accuracy_gate(key):
    return any(overlap(key, accuracy) for accuracy in ACCURACY_KEYS)


def speed_keys():
    # imported here because the benchmark imports this module as it loads
    from .benchmark import ROW_PREFIX, TARGETS

    return tuple(ROW_PREFIX + target for target in TARGETS) + PROJECTION_KEYS


def _relative(config, path):
    path = Path(path)
    return path.relative_to(config.root) if path.is_relative_to(config.root) else path


def _liberty_parts(key):
    # CELL/CORNER/present or CORNER/present of a signoff liberty row as (CELL or None, CORNER); CELL and CORNER
    # may be patterns
    fields = key.split(":")
    if len(fields) == 3 and fields[:2] == [SIGNOFF_NAME, "liberty"]:
        parts = fields[2].split("/")
        if len(parts) in (2, 3) and parts[-1] == "present" and all(parts[:-1]):
            return (parts[0] if len(parts) == 3 else None), parts[-2]
    return None


def _matches(names, pattern):
    return any(fnmatch.fnmatchcase(name, pattern) for name in names)


def configuration_refusal(key, config):
    """Why a row of a known kind names nothing that the configuration or signoff has, or None."""
    fields = key.split(":")
    if fields[0] == "speed":
        keys = speed_keys()
        return None if key in keys else f"is no speed figure of the project ({', '.join(keys)})"
    liberty = _liberty_parts(key)
    if liberty is not None:
        cell, corner = liberty
        source = _relative(config, config.path)
        if cell is not None and not _matches(config.specification_cells, cell):
            return f"names the cell '{cell}', which matches no cell of specification_cells in {source}"
        if not _matches([c.name for c in config.corners], corner):
            return f"names the corner '{corner}', which matches no corner of {source}"
        return None
    if fields[0] == SIGNOFF_NAME and fields[1] not in SIGNOFF_CHECKS:
        return (f"names the check '{fields[1]}', which is no check of signoff for a library of kind models "
                f"({', '.join(SIGNOFF_CHECKS)})")
    return None


def known_kind(key, reason=""):
    fields = key.split(":")
    if len(fields) == 2 and fields[0] in OWN_KINDS:
        return OWN_NAME.fullmatch(fields[1]) is not None
    if _liberty_parts(key) is not None:
        return True
    if len(fields) == 3 and fields[0] == SIGNOFF_NAME and reason.startswith("tool:"):
        # an item that the sign-off command itself cannot judge stays open with a reason that says so
        return fields[1].isidentifier() and bool(fields[2])
    return False


def refusal(key, reason, config):
    """Why the list may not hold a row of this key, or None when it may."""
    if names_accuracy_gate(key):
        return ACCURACY_REASON
    if not known_kind(key, reason):
        return UNKNOWN_REASON
    named = configuration_refusal(key, config)
    if named is not None:
        return named
    if len(reason.split()) < REASON_WORDS:
        return SHORT_REASON
    return None


def accuracy_rows(rows, config):
    # an accuracy gate never waits on the list; a part not built yet stands as todo:PART
    return [row for row in rows if refusal(row.key, row.reason, config) == ACCURACY_REASON]


def unknown_rows(rows, config):
    return [row for row in rows if refusal(row.key, row.reason, config) == UNKNOWN_REASON]


def refused_rows(rows, config):
    """(row, reason) for each row that the list may not hold, in the list's order."""
    refused = []
    for row in rows:
        reason = refusal(row.key, row.reason, config)
        if reason is not None:
            refused.append((row, reason))
    return refused


def refusal_message(config, row, reason):
    where = _relative(config, config.pending_path)
    return f"{where}:{row.line}: {row.key} {reason}" if row.line else f"{where}: {row.key} {reason}"

