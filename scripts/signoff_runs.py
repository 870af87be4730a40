"""Sign-off simulation runs for the records."""

import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/digrail.toml"
LIMITS = ROOT / "signoff" / "digrail.limits.toml"
EXTRACTED = (
    "# Extracted: every leaf cell is simulated as extracted from its layout with capacitance,\n"
    "# the clamp through the netlist with merged fingers that make layout writes.\n"
)


class RunError(Exception):
    """A run that failed or left a record out."""


def corners():
    """Corner names of the sign-off, in the order of the limits file."""
    with LIMITS.open("rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def simulate(bench, corner_names, out, log, progress, extra=()):
    """Run one bench through signoff sim at the given corners, into a fresh folder."""
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corner_names), *extra,
               "--out", str(Path(out).relative_to(ROOT)), "-j", "2"]
    progress(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"{bench}: signoff sim exited {done.returncode}, see {Path(log).relative_to(ROOT)}")
    return Path(out) / "spec"
