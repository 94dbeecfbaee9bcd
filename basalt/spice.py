import os
import re
import subprocess
from pathlib import Path

from . import kit

INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10"]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"could not find a valid modelname|Unable to open|no such function|^Undefined parameter", re.M)
MINUTES = 20


class SimulationError(Exception):
    pass


def header(corner, kit_name="sky130A", seed=None):
    lines = kit.model_lines(kit_name, corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"), seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def values(text, wanted=()):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise SimulationError(f"unparsable value in line {line.strip()!r}") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def run(deck, folder, name, wanted=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {MINUTES} minutes on {path}") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = "; ".join(errors[:2]) or f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return values(text, wanted)
