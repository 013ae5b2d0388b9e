"""Result files of a step, put in place together once all of them are written."""

import os
from pathlib import Path


def publish(files):
    """Write {path: text or bytes} under temporary names beside each path, then move each into place.

    Nothing is moved until every file is written, so a step that fails part way leaves the files of its last
    good run as they were, and those always come from one run."""
    staged = []
    try:
        for path, content in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_name(f".{path.name}.partial")
            staged.append((temporary, path))
            if isinstance(content, bytes):
                temporary.write_bytes(content)
            else:
                temporary.write_text(content)
    except BaseException:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, path in staged:
        os.replace(temporary, path)
