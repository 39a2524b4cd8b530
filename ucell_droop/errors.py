"""Errors"""


class UsageError(Exception):
    """Bad input from the user: exit 2."""


class RunError(Exception):
    """A simulation or measurement failed: exit 1."""
