"""Shared test fixtures"""

import fcntl
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
EXTRACT_LOCK = ROOT / "build" / "extracted.lock"


@pytest.fixture(scope="session")
def extract():
    """Give build/extracted/NAME.spice for each name, running signoff extract once for those missing"""

    def netlists(*names):
        # Look and extract under one lock, since every xdist worker runs this fixture in its own session.
        # Two signoff extract runs on the same first cell refuse each other's run folder, and a worker
        # could read a netlist that another is still writing.
        EXTRACT_LOCK.parent.mkdir(parents=True, exist_ok=True)
        with open(EXTRACT_LOCK, "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                print(f"waiting for another worker's signoff extract ({EXTRACT_LOCK.relative_to(ROOT)})", flush=True)
                fcntl.flock(lock, fcntl.LOCK_EX)

            # Extract the missing netlists
            missing = [name for name in names if not (EXTRACTED / f"{name}.spice").is_file()]
            if missing:
                print(f"signoff extract signoff/esmaj.toml {' '.join(missing)}", flush=True)
                result = subprocess.run(["signoff", "extract", "signoff/esmaj.toml", *missing], cwd=ROOT,
                                        capture_output=True, text=True)
                print(result.stdout + result.stderr, flush=True)
                assert result.returncode == 0
        return [EXTRACTED / f"{name}.spice" for name in names]

    return netlists
