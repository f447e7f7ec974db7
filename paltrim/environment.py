# The project's own Python

import os
import sys
from pathlib import Path

VENV = Path(__file__).resolve().parent.parent / "build" / "venv"


def use_project_python():
    """Run the calling script again under the virtual environment of make install, where one exists.

    A script started by its shebang gets the first python3 in PATH, which may be a distribution's
    Python without the project's packages.
    """
    python = VENV / "bin" / "python"
    if python.exists() and Path(sys.prefix).resolve() != VENV.resolve():
        os.execv(python, [str(python), sys.argv[0], *sys.argv[1:]])
