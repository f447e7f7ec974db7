# Errors raised for bad input

import sys


class PaltrimError(Exception):
    """An input that the tool refuses, with a message for the user."""


class KitError(PaltrimError):
    """A kit name, kit file or kit entry that cannot be used."""


class DesignError(PaltrimError):
    """A design file that cannot be used."""


class RuleError(PaltrimError):
    """A layout request below a design rule of the kit."""


def refused(error, program="paltrim"):
    """Print ERROR as a command's refusal and give its exit status, 2."""
    print(f"{program}: error: {error}", file=sys.stderr)
    return 2
