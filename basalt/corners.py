import tomllib
from pathlib import Path

LIMITS = Path("signoff/stup.limits.toml")


class CornerError(Exception):
    pass


def load(path=LIMITS):
    try:
        raw = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CornerError(f"limits file {path} is missing") from None
    corners = {}
    for entry in raw.get("corner", []):
        try:
            corners[entry["name"]] = {"name": entry["name"], "process": entry["process"], "temp": float(entry["temp"]),
                                      "vdd": float(entry["vdd"]), "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")}
        except KeyError as error:
            raise CornerError(f"{path}: a corner lacks {error.args[0]}") from None
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


def pick(corners, names):
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CornerError(f"unknown corner {unknown[0]!r}")
    return [corners[name] for name in names]
