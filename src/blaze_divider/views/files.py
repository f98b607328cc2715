"""Atomic file writes"""

import os
import tempfile
from pathlib import Path


def write_atomic(path, text: str):
    """Write through a temporary file and rename, so a stopped run leaves no half view"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
