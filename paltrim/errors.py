# Errors raised for bad input


class PaltrimError(Exception):
    """An input that the tool refuses, with a message for the user."""


class KitError(PaltrimError):
    """A kit name, kit file or kit entry that cannot be used."""


class DesignError(PaltrimError):
    """A design file that cannot be used."""


class RuleError(PaltrimError):
    """A layout request below a design rule of the kit."""
