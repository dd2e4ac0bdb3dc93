import os
import shutil
from pathlib import Path


class SetupError(Exception):
    pass


def kit_root(kit):
    """The kit's folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SetupError(f"PDK_ROOT is not set; it must point to the folder that holds the {kit} kit "
                         f"(PDK_ROOT/{kit}/libs.tech/klayout and PDK_ROOT/{kit}/libs.tech/ngspice)")
    path = Path(root) / kit
    if not (path / "libs.tech").is_dir():
        raise SetupError(f"PDK_ROOT is {root}, which holds no {kit}/libs.tech; it must point to the folder "
                         f"that holds the {kit} kit")
    return path


def program(name, step):
    found = shutil.which(name)
    if found is None:
        raise SetupError(f"{name} is not on PATH; the {step} step runs it")
    return found
