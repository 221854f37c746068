import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def built(root):
    """Path of a file under build/, which `make amux4` writes before the tests run."""
    def path(relative):
        target = root / "build" / relative
        if not target.is_file():
            pytest.fail(f"{target} is missing: run `make PDK=ihp-sg13g2 amux4` first")
        return target
    return path


def run(command, **options):
    env = dict(os.environ)
    env.update(options.pop("env", {}))
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300, **options)


def instances(spice):
    """MOS instances of a SPICE subcircuit by name, with source and drain as a set, for comparing two netlists."""
    found = {}
    for line in spice.splitlines():
        match = re.match(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([\d.]+)u l=([\d.]+)u ng=(\d+)", line)
        if match:
            name, d, g, s, b, model, w, l, ng = match.groups()
            found[name] = (frozenset((d.upper(), s.upper())), g.upper(), b.upper(), model, float(w), float(l), int(ng))
    return found
