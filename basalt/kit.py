import os
import re
from pathlib import Path

KITS = {"sky130A": "combined/sky130.lib.spice"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")


class KitError(Exception):
    pass


def library(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; this tool knows {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, kit, "libs.tech", KITS[kit])
    if not path.is_file():
        raise KitError(f"model library {path} is missing")
    return path


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(kit, process, res="typ", cap="typ", mismatch=False):
    if process not in PROCESSES:
        raise KitError(f"unknown process {process!r}")
    for part, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise KitError(f"unknown {part} corner {value!r}")
    if (res == "typ") != (cap == "typ"):
        raise KitError("res and cap corners are both typical or both low or high")
    text = "\n".join(_section(library(kit), process + ("_mm" if mismatch else "")))

    # The kit pairs its passive corners with typical devices only, so they are swapped in here.
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.split("\n")
