# ============================================================================
# benchmod.py  Loads a bench's post script as a module
# ============================================================================
"""Load a bench's post script (benches/NAME.py) as a module for its tests."""
import importlib.util
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name: str):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod
