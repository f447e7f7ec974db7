# Files written whole or not at all

import tempfile
from pathlib import Path


def _umask():
    # Read the mask rather than set it, since setting it briefly would touch every thread's files
    for line in Path("/proc/self/status").read_text().splitlines():
        if line.startswith("Umask:"):
            return int(line.split()[1], 8)
    raise OSError("/proc/self/status gives no Umask line")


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
