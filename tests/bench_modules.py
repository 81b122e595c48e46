"""The project's benches, loaded as modules for their tests or started as commands"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(name: str):
    """benches/NAME.py as a module"""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def start(name: str, tmp_path: Path, cell: str, *arguments, corner: str):
    """Run benches/NAME.py on cell outside signoff, with no SIGNOFF_ variable set, and give its exit status,
    output and errors"""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, f"benches/{name}.py", cell, "--corner", corner, "--work",
                             str(tmp_path / "bench"), "--jobs", "2", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    return result.returncode, result.stdout, result.stderr
