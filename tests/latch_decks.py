"""The own decks of esmaj_atmrl_1 in tests/cases/char, which tests run on its extracted netlist"""

import re
import shutil
from pathlib import Path

from esmaj import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
EXTRACTED = ROOT / "build" / "extracted"
LATCH = "esmaj_atmrl_1"
VDD = 1.2
CAPTURED = 0.1 * VDD


def run(name: str, folder: Path, names: list[str], **values: float) -> dict[str, float]:
    """Set the deck's parameters, copy the extracted netlist beside it and run it"""
    text = (CASES / name).read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value:.6g}", text, flags=re.MULTILINE)
        assert count == 1, f"{name} has no single .param {key}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(EXTRACTED / f"{LATCH}.spice", folder)
    print(f"running {name} with {', '.join(f'{key}={value:.4g}' for key, value in values.items())}", flush=True)
    return spice.run(text, folder, names)


def held(figures: dict[str, float], prefix: str, suffix: str) -> list[float]:
    """The three storage nodes' levels that the deck measured under one prefix and suffix"""
    return [figures[f"{prefix}n{k}_{suffix}"] for k in (1, 2, 3)]


def at_rail(levels: list[float], level: int) -> bool:
    return all(abs(volts - level * VDD) <= CAPTURED for volts in levels)
