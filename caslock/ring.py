import math

import numpy as np


class RingError(Exception):
    pass


class RingModel:
    """f = I / (k C vr(I)) for one ring at one corner.

    k C is taken as one constant, the charge that the ring moves a cycle for each volt of vr, and
    vr(I) as a quadratic in log I through the characterised points."""

    def __init__(self, current, freq, vr):
        current = np.asarray(current, dtype=float)
        freq = np.asarray(freq, dtype=float)
        vr = np.asarray(vr, dtype=float)
        if not (current.shape == freq.shape == vr.shape) or current.size < 3:
            raise RingError("the ring model needs at least three points of current, frequency and vr")
        if not (np.all(np.isfinite(current)) and np.all(np.isfinite(freq)) and np.all(np.isfinite(vr))):
            raise RingError("the ring points hold a value that is not finite")
        if np.any(current <= 0) or np.any(freq <= 0) or np.any(vr <= 0):
            raise RingError("the ring points must all be positive")
        order = np.argsort(current)
        self.current, self.freq, self.vr = current[order], freq[order], vr[order]
        if np.any(np.diff(self.current) <= 0):
            raise RingError("the ring points repeat a current")
        self.charge = float(np.mean(self.current / (self.freq * self.vr)))
        self.vr_fit = np.polyfit(np.log(self.current), np.log(self.vr), 2)

    def supply(self, current):
        return float(np.exp(np.polyval(self.vr_fit, math.log(current))))

    def frequency(self, current):
        return current / (self.charge * self.supply(current))

    def exponent(self, current):
        # d ln f / d ln I = 1 - d ln vr / d ln I
        return 1.0 - float(np.polyval(np.polyder(self.vr_fit), math.log(current)))

    def residual_pct(self):
        model = np.array([self.frequency(current) for current in self.current])
        return float(np.max(np.abs(model / self.freq - 1)) * 100)

    def current_for(self, freq):
        # the current that gives freq, by bisection within twice the characterised span
        low, high = self.current[0] / 2, self.current[-1] * 2
        if not self.frequency(low) <= freq <= self.frequency(high):
            return None
        for _ in range(60):
            middle = math.sqrt(low * high)
            if self.frequency(middle) < freq:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)
