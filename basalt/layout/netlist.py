from __future__ import annotations

import dataclasses
import re
from pathlib import Path

MOS_MODELS = {"sky130_fd_pr__pfet_g5v0d10v5": "p", "sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__nfet_03v3_nvt": "n"}
NATIVE = {"sky130_fd_pr__nfet_03v3_nvt"}
RES_MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po_(\d)p(\d\d)")
_NUMBER = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u|um)?")


class NetlistError(ValueError):
    """A cell netlist that can't be read or that the layout can't take."""


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    kind: str  # 'n' or 'p'
    w: float  # um
    l: float  # um


@dataclasses.dataclass(frozen=True)
class Res:
    name: str
    a: str
    b: str
    sub: str
    model: str
    w: float  # um, from the model's name
    l: float  # um


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    devices: list  # Mos and Res in the file's order
    path: Path | None = None

    @property
    def mos(self) -> list:
        return [d for d in self.devices if isinstance(d, Mos)]

    @property
    def resistors(self) -> list:
        return [d for d in self.devices if isinstance(d, Res)]


def _size(text: str, where: str) -> float:
    match = _NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a size in um")
    value = float(match[1])
    if value <= 0:
        raise NetlistError(f"{where}: size {text} is not above zero")
    return value


def _logical_lines(text: str):
    """(line number, text) with '+' continuations joined and comments dropped."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            current += " " + stripped[1:]
            continue
        if current is not None:
            yield start, current
        current, start = stripped, number
    if current is not None:
        yield start, current


def parse(text: str, source: str = "netlist") -> Cell:
    """Read one .subckt of a cell netlist."""
    cell, done = None, False
    for number, line in _logical_lines(text):
        where = f"{source}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: a second .subckt; one cell a file")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            cell = Cell(words[1], [w for w in words[2:] if "=" not in w], [])
            continue
        if head == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ends before .subckt")
            done = True
            continue
        if head.startswith("."):
            continue  # .param, .include and the like do not change the drawing
        if cell is None or done:
            raise NetlistError(f"{where}: an element outside .subckt ... .ends: '{line[:60]}'")
        if not head.startswith("x"):
            raise NetlistError(f"{where}: only subcircuit instances (x...) are drawn, not '{words[0]}'")
        params = {}
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise NetlistError(f"{where}: garbled parameter '{word}'")
                params[key.lower()] = value
            elif params:
                raise NetlistError(f"{where}: '{word}' after the parameters")
            else:
                plain.append(word)
        if not plain:
            raise NetlistError(f"{where}: {words[0]} has no model")
        model, nodes = plain[-1], plain[:-1]
        name = words[0]
        if any(d.name.lower() == name.lower() for d in cell.devices):
            raise NetlistError(f"{where}: {name} is there twice")
        if model.lower() in MOS_MODELS:
            if len(nodes) != 4:
                raise NetlistError(f"{where}: {name} ({model}) needs d g s b, has {len(nodes)} nodes")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"{where}: {name} has no {key}=")
            unknown = set(params) - {"w", "l", "m", "nf"}
            if unknown:
                raise NetlistError(f"{where}: {name}: the layout does not draw {', '.join(sorted(unknown))}=")
            for key in ("m", "nf"):
                if key in params and params[key] not in ("1", "1.0"):
                    raise NetlistError(f"{where}: {name}: {key}={params[key]}; repeat the device instead")
            cell.devices.append(Mos(name, *nodes, model.lower(), MOS_MODELS[model.lower()],
                                    _size(params["w"], where), _size(params["l"], where)))
        elif match := RES_MODEL.fullmatch(model.lower()):
            if len(nodes) != 3:
                raise NetlistError(f"{where}: {name} ({model}) needs a b sub, has {len(nodes)} nodes")
            if "l" not in params:
                raise NetlistError(f"{where}: {name} has no l=")
            unknown = set(params) - {"l", "m", "mult"}
            if unknown or any(params.get(k, "1") not in ("1", "1.0") for k in ("m", "mult")):
                raise NetlistError(f"{where}: {name}: the layout draws only l= of a resistor")
            cell.devices.append(Res(name, *nodes, model.lower(), float(f"{match[1]}.{match[2]}"), _size(params["l"], where)))
        else:
            raise NetlistError(f"{where}: {name}: unknown model '{model}'; the layout draws "
                               + ", ".join(sorted(MOS_MODELS)) + " and sky130_fd_pr__res_xhigh_po_*")
    if cell is None:
        raise NetlistError(f"{source}: no .subckt")
    if not done:
        raise NetlistError(f"{source}: .subckt {cell.name} has no .ends")
    if not cell.devices:
        raise NetlistError(f"{source}: .subckt {cell.name} holds no device")
    return cell


def read(path: str | Path) -> Cell:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist; run the sizing step (make netlist) first") from None
    except OSError as error:
        raise NetlistError(f"{path}: can't be read: {error}") from None
    cell = parse(text, str(path))
    cell.path = path
    return cell
