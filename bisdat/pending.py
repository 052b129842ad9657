"""Pending list"""

import re
import sys
from pathlib import Path

# accuracy checks that fail CI when they stand on the list: nominal tables, the step, the timed
# paths, and the statistics, their tails and the LVF tables written from them
ACCURACY = {"reference", "arcs", "heldout-sigma", "paths", "unseen", "kit-median", "step",
            "stats", "statistics", "tails", "sigma", "mean-shift", "skewness", "lvf"}
UNBUILT = "unbuilt:"
# a left-out cell at a corner, or a whole corner: the only presence rows allowed
LEFT_OUT = re.compile(r"^(?:[^/]+/)?[^/]+/present$")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def read(path) -> list[tuple[str, str]]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    try:
        # an editor's byte order mark would otherwise become part of the first key
        text = path.read_text(encoding="utf-8-sig")
    except UnicodeDecodeError as error:
        raise PendingError(f"{path}: not UTF-8 text (byte {error.start})") from None
    except OSError as error:
        raise PendingError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        rows.append((match[1], match[2].strip()))
    return rows


def failure(key: str) -> str:
    """Why the row fails CI, or "" when it does not; keys split as NAME:CHECK:ITEM."""
    if key.startswith(UNBUILT):
        return ""
    if "*" in key:
        return "wildcard"
    check, _, item = key.partition(":")[2].partition(":")
    if not check:
        return "no check part"
    if check in ACCURACY:
        return f"accuracy check {check}"
    if check != "liberty":
        return ""
    if not item:
        return "check-level row"
    if item.endswith("/present") and not LEFT_OUT.match(item):
        return "presence item not CELL/CORNER/present or CORNER/present"
    return ""


def accuracy(key: str) -> bool:
    return bool(failure(key))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2

    # print the list, then the accuracy items on it
    width = max((len(key) for key, _ in rows), default=0)
    for key, reason in rows:
        print(f"{key:<{width}}  {reason}")
    standing = [(key, why) for key, _ in rows if (why := failure(key))]
    for key, why in standing:
        print(f"pending: accuracy item on the list: {key} ({why})", file=sys.stderr)
    print(f"pending: {len(rows)} rows, {len(standing)} accuracy items")
    return 1 if standing else 0


if __name__ == "__main__":
    sys.exit(main())
