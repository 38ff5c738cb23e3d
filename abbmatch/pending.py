# ----------------------------------------------------------------------
# pending.py  Reader of the sign-off pending list
# ----------------------------------------------------------------------

import re
from pathlib import Path

PENDING = Path("signoff/pending")


class PendingError(Exception):
    pass


def read(path=PENDING):
    """Rows of the pending list, key to reason; a row without a reason fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise PendingError(f"{path} cannot be read: {problem}") from problem
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = re.fullmatch(r"(\S+)\s+(\S.*)", line.strip())
        if not found:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason")
        if found.group(1) in rows:
            raise PendingError(f"{path}:{number}: {found.group(1)} is listed twice")
        rows[found.group(1)] = found.group(2)
    return rows


def judge(missed, key, rows):
    """The verdict on an own figure with a pending row: a listed miss passes, a met row that is still listed fails."""
    if missed and key in rows:
        return f"listed miss ({key})", True
    if missed:
        return f"missed, and {key} is not in the pending list", False
    if key in rows:
        return f"met, but {key} is still in the pending list", False
    return "met", True
