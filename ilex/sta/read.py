"""Reading Liberty in OpenSTA with no warning: each library alone, and a late and an early library as the -max and
-min sides of one corner."""

import shutil
import subprocess
from pathlib import Path

from .. import FlowError

# OpenSTA reads and links in well under a second; a run this long has hung
LIMIT_S = 120


def run(script, folder, name="sta"):
    """OpenSTA's output of a Tcl script run in folder. Fails when sta is missing, exits with an error, or prints
    a warning or an error."""
    if shutil.which("sta") is None:
        raise FlowError("sta (OpenSTA) is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(script)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], cwd=folder, capture_output=True,
                              text=True, timeout=LIMIT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"sta did not end within {LIMIT_S} s on {path}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    flagged = [line for line in output.splitlines() if line.lstrip().startswith(("Warning", "Error"))]
    if done.returncode != 0 or flagged:
        raise FlowError(f"sta on {path} exited {done.returncode}: " + ("; ".join(flagged[:3]) or output[-300:]))
    return output


def tcl_path(path):
    return "{" + str(Path(path).resolve()) + "}"


def read_script(late=None, early=None, alone=()):
    """Tcl that reads libraries alone, or a late one with -max and an early one with -min."""
    lines = [f"read_liberty {tcl_path(path)}" for path in alone]
    if late:
        lines.append(f"read_liberty -max {tcl_path(late)}")
    if early:
        lines.append(f"read_liberty -min {tcl_path(early)}")
    if not lines:
        raise FlowError("no library to read")
    return "\n".join(lines) + "\n"


def read_clean(folder, late, early):
    """Each library alone, then the two as one corner's -max and -min, each in its own OpenSTA run."""
    run(read_script(alone=[late]), folder, "late")
    run(read_script(alone=[early]), folder, "early")
    run(read_script(late, early), folder, "pair")
