"""The open-item list, signoff/pending, as the project's own checks read it.

A check whose figure is not met passes as OPEN only while the list holds its key, as signoff does with its own
items. A check that did not run fails whatever the list says, and a check that passes while the list still holds
its key fails too, so that a stale row is removed.
"""
from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


class PendingError(RuntimeError):
    pass


def reason(path, key):
    """The reason of key in the open-item list, or None where no row holds it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PendingError(f"{path}: the open-item list can't be read ({error.strerror})") from None
    for line in lines:
        fields = line.split(None, 1)
        if fields and not fields[0].startswith("#") and fields[0] == key:
            return fields[1].strip() if len(fields) > 1 else ""
    return None


def verdict(check, line, listed, key, path, did_not_run=False):
    """Exit status and last line of check, given its own verdict line and the reason that the list holds for key
    (None where no row holds it)."""
    if did_not_run:
        return 1, line
    if line == f"{check}: PASS":
        if listed is not None:
            return 1, f"{check}: FAIL (passes, but {path} still lists {key}; remove the row)"
        return 0, line
    if listed is not None:
        return 0, f"{check}: OPEN ({key} stands in {path}: {listed})"
    return 1, line
