"""Pending list"""

import re
import sys
from pathlib import Path

# accuracy checks that fail CI when they stand on the list
ACCURACY = {"reference", "arcs", "heldout-sigma", "paths", "unseen", "kit-median"}
UNBUILT = "unbuilt:"
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def read(path) -> list[tuple[str, str]]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        rows.append((match[1], match[2].strip()))
    return rows


def accuracy(key: str) -> bool:
    """A part not built yet has no figure to miss, so only built checks count."""
    if key.startswith(UNBUILT):
        return False
    return key.endswith("/present") or any(part in ACCURACY for part in key.split(":"))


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
    standing = [key for key, _ in rows if accuracy(key)]
    for key in standing:
        print(f"pending: accuracy item on the list: {key}", file=sys.stderr)
    print(f"pending: {len(rows)} rows, {len(standing)} accuracy items")
    return 1 if standing else 0


if __name__ == "__main__":
    sys.exit(main())
