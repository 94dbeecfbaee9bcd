import itertools
import math
import re
from pathlib import Path

import numpy as np

from . import fit, table
from .sweep import CharError, corner_name

LOGARITHMIC = ("id_w", "cgg_w")
FIGURES = ("vgs", "id_w", "gm_id", "gm_gds", "cgg_w", "n")
SLACK = 1e-9


def bracket(name, grid, value, logarithmic=False):
    grid = sorted(grid)
    low_edge = grid[0] - SLACK * max(1.0, abs(grid[0]))
    high_edge = grid[-1] + SLACK * max(1.0, abs(grid[-1]))
    if not low_edge <= value <= high_edge:
        raise CharError(f"{name} {value:g} lies outside the table's {grid[0]:g} to {grid[-1]:g}")
    value = min(max(value, grid[0]), grid[-1])
    for point in grid:
        if math.isclose(point, value, rel_tol=SLACK, abs_tol=SLACK):
            return [(point, 1.0)]
    upper = next(index for index, point in enumerate(grid) if point > value)
    low, high = grid[upper - 1], grid[upper]
    if logarithmic:
        share = math.log(value / low) / math.log(high / low)
    else:
        share = (value - low) / (high - low)
    return [(low, 1.0 - share), (high, share)]


class Curve:
    def __init__(self, rows, fits_row, where):
        self.where = where
        self.vgs = np.array([row["vgs_v"] for row in rows])
        self.id_w = np.array([row["id_w_a_um"] for row in rows])
        self.gm_id = np.array([row["gm_id_per_v"] for row in rows])
        self.gm_gds = np.array([row["gm_gds"] for row in rows])
        self.cgg_w = np.array([row["cgg_w_f_um"] for row in rows])
        self.n = fits_row["n"]
        low, peak, _ = fit.weak_band(self.vgs, self.gm_id, where)

        # The plateau is flat to the tables' five digits, so gm/ID picks a point only where it falls.
        start = len(self.gm_id) - 1
        while start > peak and self.gm_id[start - 1] > self.gm_id[start]:
            start -= 1
        if start > len(self.gm_id) - 3:
            raise CharError(f"{where}: gm/ID does not fall steadily above the weak-inversion plateau")
        self.low, self.peak = low, start
        if np.any(self.id_w[low:] <= 0) or np.any(np.diff(self.id_w[low:]) <= 0):
            raise CharError(f"{where}: the current density does not rise steadily along the sweep")

    def at(self, gm_id=None, id_w=None):
        if (gm_id is None) == (id_w is None):
            raise CharError("give either gm_id or id_w")
        if gm_id is not None:
            part = slice(self.peak, None)
            keys = self.gm_id[part][::-1]
            if not keys[0] <= gm_id <= keys[-1]:
                raise CharError(f"gm/ID {gm_id:g} per V lies outside {keys[0]:.4g} to {keys[-1]:.4g} of {self.where}")
            order = slice(None, None, -1)
            target = gm_id
        else:
            part = slice(self.low, None)
            keys = np.log(self.id_w[part])
            if not self.id_w[part][0] <= id_w <= self.id_w[part][-1]:
                raise CharError(f"current density {id_w:g} A/um lies outside {self.id_w[part][0]:.4g} to "
                                f"{self.id_w[part][-1]:.4g} of {self.where}")
            order = slice(None)
            target = math.log(id_w)
        found = {}
        for figure in ("vgs", "id_w", "gm_id", "gm_gds", "cgg_w"):
            values = getattr(self, figure)[part][order]
            if figure in LOGARITHMIC:
                found[figure] = math.exp(float(np.interp(target, keys, np.log(values))))
            else:
                found[figure] = float(np.interp(target, keys, values))
        found["n"] = self.n
        return found

    def biased(self, vgs):
        # The whole sweep, below the weak-inversion band as well, since a device held near VGS = 0 idles there.
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise CharError(f"VGS {vgs:g} V lies outside {self.vgs[0]:.4g} to {self.vgs[-1]:.4g} V of {self.where}")
        found = {"vgs": float(vgs)}
        for figure in ("id_w", "gm_id", "gm_gds", "cgg_w"):
            values = getattr(self, figure)
            if figure in LOGARITHMIC:
                found[figure] = math.exp(float(np.interp(vgs, self.vgs, np.log(values))))
            else:
                found[figure] = float(np.interp(vgs, self.vgs, values))
        found["n"] = self.n
        return found


class Tables:
    def __init__(self, folder="char"):
        self.folder = Path(folder)
        self.curves = {}

    def temperatures(self, device, process):
        pattern = re.compile(rf"^{re.escape(device)}_{re.escape(process)}_(n?)(\d+(?:\.\d+)?)\.csv$")
        found = []
        for path in self.folder.glob(f"{device}_{process}_*.csv"):
            match = pattern.match(path.name)
            if match:
                found.append(-float(match[2]) if match[1] else float(match[2]))
        if not found:
            raise CharError(f"no table for {device} at process {process} in {self.folder}")
        return sorted(found)

    def _corner(self, device, process, temp):
        name = corner_name(process, temp)
        if (device, name) not in self.curves:
            rows = table.read_table(self.folder / f"{device}_{name}.csv")
            fits = [row for row in table.read_fits(self.folder / f"fits_{name}.csv") if row["device"] == device]
            curves = {}
            for row in fits:
                key = table.key_of(row)
                part = [item for item in rows if table.key_of(item) == key]
                if not part:
                    raise CharError(f"{device}_{name}.csv holds no rows of the fitted sweep at w = {key[0]:g} um, "
                                    f"l = {key[1]:g} um, vds = {key[2]:g} V, vsb = {key[3]:g} V")
                where = (f"{device} at {name}, w = {key[0]:g} um, l = {key[1]:g} um, vds = {key[2]:g} V, "
                         f"vsb = {key[3]:g} V")
                curves[key] = Curve(part, row, where)
            if not curves:
                raise CharError(f"fits_{name}.csv holds no fit of {device}")
            self.curves[(device, name)] = curves
        return self.curves[(device, name)]

    def point(self, device, process, temp, width, length, vds, vsb=0.0, gm_id=None, id_w=None, vgs=None):
        if vgs is not None and (gm_id is not None or id_w is not None):
            raise CharError("give vgs alone, or either gm_id or id_w")
        weights = {}
        for corner_temp, temp_share in bracket("temperature", self.temperatures(device, process), temp):
            curves = self._corner(device, process, corner_temp)
            grids = [sorted({key[axis] for key in curves}) for axis in range(len(table.KEY))]
            axes = [bracket("width", grids[0], width, logarithmic=True),
                    bracket("length", grids[1], length, logarithmic=True), bracket("vds", grids[2], vds),
                    bracket("vsb", grids[3], vsb)]
            for corner_key in itertools.product(*axes):
                key = tuple(value for value, _ in corner_key)
                if key not in curves:
                    raise CharError(f"{device} at {corner_name(process, corner_temp)} has no sweep at "
                                    f"w = {key[0]:g} um, l = {key[1]:g} um, vds = {key[2]:g} V, vsb = {key[3]:g} V")
                weights[(corner_temp, key)] = temp_share * math.prod(share for _, share in corner_key)
        blend = dict.fromkeys(FIGURES, 0.0)
        for (corner_temp, key), weight in weights.items():
            curve = self._corner(device, process, corner_temp)[key]
            found = curve.at(gm_id=gm_id, id_w=id_w) if vgs is None else curve.biased(vgs)
            for figure in FIGURES:
                blend[figure] += weight * (math.log(found[figure]) if figure in LOGARITHMIC else found[figure])
        for figure in LOGARITHMIC:
            blend[figure] = math.exp(blend[figure])
        return blend

    def size(self, device, process, temp, width, length, current, vds, vsb=0.0, gm_id=None, id_w=None):
        if not current > 0:
            raise CharError(f"a drain current of {current:g} A cannot be sized")
        found = self.point(device, process, temp, width, length, vds, vsb, gm_id=gm_id, id_w=id_w)
        found["w"] = current / found["id_w"]
        found["units"] = found["w"] / width
        found["gm"] = found["gm_id"] * current
        found["gds"] = found["gm"] / found["gm_gds"]
        found["cgg"] = found["cgg_w"] * found["w"]
        return found
