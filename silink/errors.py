"""The project's one error type: bad input, a missing tool or kit, a check that cannot be made."""
from __future__ import annotations


class SilinkError(Exception):
    """A problem the user can fix: bad cell name, bad parameter, missing kit or tool."""
