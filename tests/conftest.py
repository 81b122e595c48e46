"""Shared test fixtures"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture(scope="session")
def extract():
    """Give build/extracted/NAME.spice for each name, running signoff extract once for those missing"""

    def netlists(*names):
        missing = [name for name in names if not (EXTRACTED / f"{name}.spice").is_file()]
        if missing:
            print(f"signoff extract signoff/esmaj.toml {' '.join(missing)}", flush=True)
            result = subprocess.run(["signoff", "extract", "signoff/esmaj.toml", *missing], cwd=ROOT,
                                    capture_output=True, text=True)
            print(result.stdout + result.stderr, flush=True)
            assert result.returncode == 0
        return [EXTRACTED / f"{name}.spice" for name in names]

    return netlists
