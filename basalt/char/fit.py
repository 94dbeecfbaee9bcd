import math

import numpy as np
from scipy import stats

from .sweep import CharError

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
BAND = 0.10
LEAST_POINTS = 4
FLATNESS = 0.6
MODERATE = 0.3


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def weak_band(vgs, gm_id, where):
    vgs, gm_id = np.asarray(vgs, float), np.asarray(gm_id, float)
    if len(vgs) < LEAST_POINTS or len(vgs) != len(gm_id):
        raise CharError(f"{where}: the sweep is too short")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(gm_id)) and np.all(gm_id > 0)):
        raise CharError(f"{where}: the sweep holds a gm/ID of zero or less, or a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise CharError(f"{where}: the gate voltage does not rise along the sweep")

    # first level step seen from the strong-inversion end, then up to its maximum
    # Deep in strong inversion gm/ID also falls slowly, so a step counts only where gm/ID is still high.
    rise = (gm_id[:-1] / gm_id[1:] - 1) / np.diff(vgs)
    flat = np.flatnonzero((rise < FLATNESS) & (gm_id[1:] >= MODERATE * gm_id.max()))
    if len(flat) == 0:
        raise CharError(f"{where}: no weak-inversion region (gm/ID never levels off)")
    peak = int(flat[-1]) + 1
    if peak == len(gm_id) - 1:
        raise CharError(f"{where}: the sweep ends before strong inversion")
    while peak > 0 and gm_id[peak - 1] >= gm_id[peak] and rise[peak - 1] < FLATNESS:
        peak -= 1

    # points within the band about that step
    level = gm_id[peak]
    inside = np.abs(gm_id / level - 1) <= BAND
    low = peak
    while low > 0 and inside[low - 1]:
        low -= 1
    high = peak
    while high < len(gm_id) - 1 and inside[high + 1]:
        high += 1
    if high - low + 1 < LEAST_POINTS:
        raise CharError(f"{where}: no weak-inversion region ({high - low + 1} points within "
                        f"{BAND:.0%} of the gm/ID plateau, {LEAST_POINTS} needed)")
    return low, peak, high


def exponential(vgs, current_per_square, vth, temp, where):
    vgs, current = np.asarray(vgs, float), np.asarray(current_per_square, float)
    if np.any(current <= 0):
        raise CharError(f"{where}: a drain current of zero or less in the weak-inversion region")
    line = stats.linregress(vgs, np.log(current))
    if not line.slope > 0:
        raise CharError(f"{where}: the drain current does not rise with the gate voltage")
    voltage = thermal_voltage(temp)
    n = 1.0 / (line.slope * voltage)
    residual = np.log(current) - (line.intercept + line.slope * vgs)
    return {"n": n, "vth": vth, "id0": math.exp(line.intercept + line.slope * vth),
            "rms_percent": 100.0 * math.expm1(float(np.sqrt(np.mean(residual ** 2))))}


def fit(vgs, current_per_square, gm_id, vth, temp, where):
    low, peak, high = weak_band(vgs, gm_id, where)
    part = slice(low, high + 1)
    result = exponential(np.asarray(vgs)[part], np.asarray(current_per_square)[part], vth, temp, where)
    result.update(vgs_from=float(vgs[low]), vgs_to=float(vgs[high]), points=high - low + 1,
                  plateau=float(np.median(np.asarray(gm_id)[part])), band=(low, peak, high))
    return result


def regions(gm_id, vds, vdsat, band):
    low, peak, high = band
    level = gm_id[peak]
    labels = []
    for index, value in enumerate(gm_id):
        if index < low:
            label = "off"
        elif index <= high:
            label = "weak"
        elif value >= MODERATE * level:
            label = "moderate"
        else:
            label = "strong"
        if label in ("moderate", "strong") and vds < abs(vdsat[index]):
            label = "linear"
        labels.append(label)
    return labels


def worst(rows, figure, highest=True):
    if not rows:
        raise CharError(f"no rows to pick the worst {figure} from")
    try:
        values = [float(row[figure]) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise CharError(f"a row lacks a number for {figure}") from None
    if not all(math.isfinite(value) for value in values):
        raise CharError(f"a row holds no finite number for {figure}")
    index = int(np.argmax(values) if highest else np.argmin(values))
    return rows[index]
