import math

import numpy as np

CODES = np.arange(21)
SLOPE_CODE = 10
ITERATIONS = 80


class DacError(Exception):
    pass


class UnitCurve:
    """Drain current of one DAC unit against its drain voltage, at the iref it was run on."""

    def __init__(self, drain, current, iref):
        drain = np.asarray(drain, dtype=float)
        current = np.asarray(current, dtype=float)
        if drain.size < 2 or drain.shape != current.shape or np.any(np.diff(drain) <= 0):
            raise DacError("the unit curve needs rising drain voltages, one current each")
        if not iref > 0:
            raise DacError("the unit curve needs a positive iref")
        self.drain, self.current, self.iref = drain, current, iref

    def at(self, voltage, iref=None):
        # a mirror scales with iref; the curve is re-run at the chosen iref before predictions
        scale = 1.0 if iref is None else iref / self.iref
        if not self.drain[0] <= voltage <= self.drain[-1]:
            raise DacError(f"vr of {voltage:.3f} V lies outside the unit's drain sweep")
        return scale * float(np.interp(voltage, self.drain, self.current))


def operating_point(ring, unit, units, iref=None):
    # the DAC and the ring agree on a current, I = units x I_unit(vr(I)), found by bisection;
    # above VDD the unit carries what it carries at VDD
    def excess(current):
        vr = min(ring.supply(current), unit.drain[-1])
        return units * unit.at(vr, iref) - current

    # within twice the characterised span of the ring, where its fit holds
    low, high = ring.current[0] / 2, ring.current[-1] * 2
    if not (excess(low) > 0 and excess(high) <= 0):
        raise DacError(f"the DAC of {units} units and the ring find no common current between "
                       f"{low * 1e6:.0f} and {high * 1e6:.0f} uA")
    for _ in range(ITERATIONS):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    current = math.sqrt(low * high)
    return current, ring.supply(current)


def code_line(ring, unit, n0, iref=None):
    # frequency, current and vr at codes 0 to 20, and the fitted slope in % of f(10) a code
    points = [operating_point(ring, unit, n0 + code, iref) for code in CODES]
    current = np.array([point[0] for point in points])
    vr = np.array([point[1] for point in points])
    freq = np.array([ring.frequency(value) for value in current])
    slope = np.polyfit(CODES, freq, 1)[0]
    return {"freq": freq, "current": current, "vr": vr,
            "slope_pct": slope / freq[SLOPE_CODE] * 100}


def slope_for(ring, current, n0):
    # relative slope of an ideal unit current: the exponent of f against I over the units at code 10
    return ring.exponent(current) / (n0 + SLOPE_CODE) * 100


def base_units(ring, current, slope_pct, low=1, high=300):
    # the n0 whose slope lies nearest the target, from the exponent at the code-10 current
    if not slope_pct > 0:
        raise DacError("the slope target must be positive")
    best = min(range(low, high + 1), key=lambda n0: abs(slope_for(ring, current, n0) - slope_pct))
    if best in (low, high):
        raise DacError(f"a slope of {slope_pct:g}% a code needs n0 outside {low} to {high}")
    return best


def mismatch_pct(unit_sigma_pct, units, exponent):
    # independent units in parallel average their errors; the frequency follows as I^exponent
    return exponent * unit_sigma_pct / math.sqrt(units)


def unit_area_scale(unit_sigma_pct, units, exponent, budget_pct):
    # area ratio that brings the DAC's share of the frequency mismatch to its budget (Pelgrom)
    if not budget_pct > 0:
        raise DacError("the DAC has no share left of the mismatch budget")
    return (mismatch_pct(unit_sigma_pct, units, exponent) / budget_pct) ** 2
