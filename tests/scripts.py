# ==============================================================================
# scripts.py    loads a project script as a module for tests
# ==============================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(folder, name, module_name=None):
    """Module of ROOT/folder/name.py, loaded under module_name (default name)."""
    spec = importlib.util.spec_from_file_location(module_name or name, ROOT / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
