# Files written whole or not at all

import os
import tempfile
from pathlib import Path


def _umask():
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


def write_file(path, write):
    """Write PATH through a temporary file in the same folder, so a failed step leaves the old file.

    WRITE is called with the temporary path. The finished file gets the mode that a plain open()
    would give under the user's umask, not the 0600 of the temporary file.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile(dir=path.parent, prefix=f".{path.name}.", delete=False) as handle:
        temporary = Path(handle.name)
    try:
        write(temporary)
        temporary.chmod(0o666 & ~_umask())
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)
    print(f"paltrim: wrote {path}")
