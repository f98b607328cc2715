"""Atomic file writes"""

import os
import tempfile
from pathlib import Path

# Views are read by every user of a shared install, and mkstemp makes files 0600
MODE = 0o644


def replace_atomic(path, write):
    """Call write(temporary path) beside path, then rename it over path"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    os.close(handle)
    try:
        write(temporary)
        os.chmod(temporary, MODE)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def write_atomic(path, text: str):
    """Write text through a temporary file, so a stopped run leaves no half view"""
    replace_atomic(path, lambda temporary: Path(temporary).write_text(text))
