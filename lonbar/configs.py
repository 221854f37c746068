"""Cells and their built views as the sign-off configurations list them."""

import re
import tomllib
from pathlib import Path

CELL_NAME = re.compile(r"\w[\w.-]*")


class ConfigError(ValueError):
    pass


def read_config(path, view="layout"):
    """(cell, path) of one view of every cell in [library] cells and [[cell]], a [[cell]] entry taking precedence.

    A view given as a list of patterns (lef) gives one pair for each pattern."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None
    library = config.get("library", {})
    entries = config.get("cell", [])
    if not isinstance(library, dict) or not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise ConfigError(f"{path}: [library] must be a table and [[cell]] an array of tables")
    names = library.get("cells", [])
    if not isinstance(names, list):
        raise ConfigError(f"{path}: library.cells must be a list of names")

    patterns = {name: library.get(view) for name in names}
    for entry in entries:
        patterns[entry.get("name")] = entry.get(view, library.get(view))
    if not patterns:
        raise ConfigError(f"{path} names no cell")
    found = []
    for name, pattern in patterns.items():
        if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
            raise ConfigError(f"{path}: cell name {name!r} may hold only letters, digits and _ . -")
        listed = pattern if isinstance(pattern, list) else [pattern]
        if not listed or not all(isinstance(p, str) and p for p in listed):
            raise ConfigError(f"{path}: {name} has no {view}: set it in [library] or its [[cell]]")
        found += [(name, Path(p.replace("{cell}", name))) for p in listed]
    return found
