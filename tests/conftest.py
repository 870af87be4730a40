"""Shared test helpers."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str
    figures: dict
    info: list


def run_measure(bench, folder=None, environment=None):
    """Run the CLI as the sign-off tool does and split its output."""
    command = [sys.executable, "-m", "measure", bench]
    if folder is not None:
        command += ["--dir", str(folder)]
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)

    figures = {}
    info = []
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in figures, f"figure {match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
        elif line.strip():
            info.append(line)
    return Run(done.returncode, done.stdout, done.stderr, figures, info)


@pytest.fixture
def measure():
    return run_measure


@pytest.fixture
def cases():
    return CASES
