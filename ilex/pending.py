"""The rows of signoff/pending: each is an unbuilt part, a written model's miss, or a fault of signoff itself.

A row that says a written model's accuracy check is not run in CI fails, because such a check must run in CI."""

import re
from pathlib import Path

from . import FlowError

KINDS = ("not built yet:", "miss:", "tool:")
NOT_IN_CI = re.compile(r"\b(?:not\s+(?:(?:run|simulated|checked)\s+)?in|outside(?:\s+of)?|skipped\s+in)\s+CI\b", re.I)


def rows(text):
    """[(key, reason)] of the project's own rows (keys under ilex:), in file order."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise FlowError(f"pending line {number}: {line.strip()!r} has a key but no reason")
        if parts[0].startswith("ilex:"):
            found.append((parts[0], parts[1].strip()))
    return found


def check(text):
    """FlowError naming the first row of no known kind, or one that puts an accuracy check outside CI."""
    found = rows(text)
    for key, reason in found:
        if not reason.startswith(KINDS):
            raise FlowError(f"pending row {key}: its reason must start with one of {', '.join(KINDS)}")
        if NOT_IN_CI.search(reason):
            raise FlowError(f"pending row {key} says that a check is not run in CI; a written model's accuracy "
                            "check must run in CI")
    return found


def check_file(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} not found")
    return check(path.read_text())
