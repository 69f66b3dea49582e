"""Tools and kit the tests run against: ngspice from PATH, the kit under $PDK_ROOT."""
import os
import shutil
from pathlib import Path


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise RuntimeError("ngspice is not on PATH")
    return path


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise RuntimeError(f"no IHP SG13G2 kit under {root}")
    return path
