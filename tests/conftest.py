import os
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
