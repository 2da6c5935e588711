"""The tall library's cells, found by scanning this package: every module named `tall_*.py` is
imported and every `TallCell` subclass it defines with a `name` of its own is registered, in the
order of the cell names (a new module needs no edit here). Two cells of one name are refused.
"""
from __future__ import annotations

import importlib
import pkgutil

from silink.errors import SilinkError
from silink.tall.cell import TallCell


def _tall_cells() -> list[type]:
    found: dict[str, type] = {}
    for mod in sorted(m.name for m in pkgutil.iter_modules(__path__) if m.name.startswith("tall_")):
        module = importlib.import_module(f"{__name__}.{mod}")
        for obj in vars(module).values():
            if (isinstance(obj, type) and issubclass(obj, TallCell) and obj.__module__ == module.__name__
                    and "name" in vars(obj)):
                if obj.name in found and found[obj.name] is not obj:
                    raise SilinkError(f"two tall cells are named {obj.name}: {found[obj.name].__module__} "
                                      f"and {obj.__module__}")
                found[obj.name] = obj
    return [found[n] for n in sorted(found)]


TALL_CELLS = tuple(_tall_cells())
