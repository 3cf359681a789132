import math

import numpy as np

CODES = np.arange(21)
SLOPE_CODE = 10
ITERATIONS = 80


class DacError(Exception):
    pass


class UnitCurve:
    """Drain current of one DAC unit against the voltage at its far end, at the iref it was run on.

    current is a unit of the base group, whose drain is that voltage; steered is a unit of a
    binary group behind its share of the steering switch, and is the base unit where not given."""

    def __init__(self, drain, current, iref, steered=None):
        drain = np.asarray(drain, dtype=float)
        current = np.asarray(current, dtype=float)
        steered = current if steered is None else np.asarray(steered, dtype=float)
        if drain.size < 2 or drain.shape != current.shape or np.any(np.diff(drain) <= 0):
            raise DacError("the unit curve needs rising drain voltages, one current each")
        if steered.shape != drain.shape:
            raise DacError("the steered unit curve needs one current for each drain voltage")
        if not iref > 0:
            raise DacError("the unit curve needs a positive iref")
        self.drain, self.current, self.steered, self.iref = drain, current, steered, iref

    def at(self, voltage, iref=None):
        # a mirror scales with iref; the curve is re-run at the chosen iref before predictions
        return self._at(self.current, voltage, iref)

    def steered_at(self, voltage, iref=None):
        return self._at(self.steered, voltage, iref)

    def _at(self, table, voltage, iref):
        scale = 1.0 if iref is None else iref / self.iref
        if not self.drain[0] <= voltage <= self.drain[-1]:
            raise DacError(f"vr of {voltage:.3f} V lies outside the unit's drain sweep")
        return scale * float(np.interp(voltage, self.drain, table))


def operating_point(ring, unit, n0, code=0, iref=None):
    # the DAC and the ring agree on a current, I = n0 I_base(vr) + code I_steered(vr), found by
    # bisection; above VDD a unit carries what it carries at VDD
    def excess(current):
        vr = min(ring.supply(current), unit.drain[-1])
        return n0 * unit.at(vr, iref) + code * unit.steered_at(vr, iref) - current

    # within twice the characterised span of the ring, where its fit holds
    low, high = ring.current[0] / 2, ring.current[-1] * 2
    if not (excess(low) > 0 and excess(high) <= 0):
        raise DacError(f"the DAC of {n0} + {code} units and the ring find no common current between "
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
    points = [operating_point(ring, unit, n0, code, iref) for code in CODES]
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
