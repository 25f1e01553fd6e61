"""Match-line race

A match line is pre-discharged, then charged for a window by its controller's PMOS. The line
holds a charge Q(V), drawn from the controller's current I_ch(V) less the current of any
conducting compare stack, I_stack(V). The controller's inverter decides the line at the end
of the window, against its threshold V_M. Voltages are in V, currents in A, charges in C and
times in s unless a name says otherwise.
"""
import bisect
import math


class Curve:
    """y(x) by straight lines between samples, held flat past either end."""

    def __init__(self, x, y):
        if len(x) != len(y) or len(x) < 2:
            raise ValueError("a curve needs at least two samples, as many x as y")
        pairs = sorted(zip(x, y))
        self.x = [p[0] for p in pairs]
        self.y = [p[1] for p in pairs]
        if any(b <= a for a, b in zip(self.x, self.x[1:])):
            raise ValueError("a curve's samples need distinct x")

    def __call__(self, x):
        if x <= self.x[0]:
            return self.y[0]
        if x >= self.x[-1]:
            return self.y[-1]
        k = bisect.bisect_right(self.x, x)
        x0, x1, y0, y1 = self.x[k - 1], self.x[k], self.y[k - 1], self.y[k]
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)

    def plus(self, other):
        """The sum of two curves, on this one's samples."""
        return Curve(self.x, [y + other(x) for x, y in zip(self.x, self.y)])

    def minus(self, other):
        return Curve(self.x, [y - other(x) for x, y in zip(self.x, self.y)])


def first_root(curve):
    """Lowest x where y(x) = 0, with y changing sign there."""
    for x0, x1, y0, y1 in zip(curve.x, curve.x[1:], curve.y, curve.y[1:]):
        if y0 == 0:
            return x0
        if (y0 < 0) != (y1 < 0):
            return x0 + (x1 - x0) * y0 / (y0 - y1)
    raise ValueError("the curve never crosses zero")


def threshold(ml, inv):
    """Inverter threshold V_M, where the inverter's output equals its input: inv(V_M) = V_M."""
    return first_root(Curve(ml, [out - v for v, out in zip(ml, inv)]))


def charge_per_volt(ramp_v, ramp_current, static_current, rate):
    """C(V) = (i_ramp(V) - i_dc(V)) / (dV/dt), the line's capacitance from a forced ramp.

    i_ramp is the current that the forcing source drives into the line while it ramps at
    `rate` (V/s), and i_dc the current that it drives at the same voltage when held.
    """
    if rate <= 0:
        raise ValueError("the ramp must rise")
    return Curve(ramp_v, [(i - static_current(v)) / rate for v, i in zip(ramp_v, ramp_current)])


def charge(capacitance, v):
    """Q(V) = integral of C(V) dV from 0 to V, by the trapezoid rule on C's samples."""
    points = [0.0] + [x for x in capacitance.x if 0 < x < v] + [v]
    return sum(0.5 * (capacitance(a) + capacitance(b)) * (b - a) for a, b in zip(points, points[1:]))


def effective_capacitance(capacitance, v_m):
    """C_eff = Q(V_M) / V_M, the charge per volt of a line up to the threshold."""
    return charge(capacitance, v_m) / v_m


def line_voltage(window, current, capacitance, v_start=0.0, step=1e-12):
    """V(T) of a line that starts at v_start and obeys C(V) dV/dt = I(V), after a window T.

    I(V) is the net current into the line: the charger's less any conducting stack's. The
    equation is integrated by fourth-order Runge-Kutta in steps of at most `step`.
    """
    if window <= 0:
        raise ValueError("the window must be positive")
    steps = max(1, math.ceil(window / step))
    h = window / steps
    slope = lambda v: current(v) / capacitance(v)  # noqa: E731
    v = v_start
    for _ in range(steps):
        k1 = slope(v)
        k2 = slope(v + 0.5 * h * k1)
        k3 = slope(v + 0.5 * h * k2)
        k4 = slope(v + h * k3)
        v += h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return v


def crossing_time(v_m, current, capacitance, samples=400):
    """t_x = integral of C(V) / I(V) dV from 0 to V_M, the time a matched line takes to cross."""
    if min(current(v_m * k / samples) for k in range(samples + 1)) <= 0:
        raise ValueError("the line stops below the threshold")
    h = v_m / samples
    values = [capacitance(k * h) / current(k * h) for k in range(samples + 1)]
    return h * (sum(values) - 0.5 * (values[0] + values[-1]))


def settled_miss_level(current):
    """V_s where a missing line settles, I_ch(V_s) = I_stack(V_s)."""
    return first_root(current)


def sigma_from_terms(deviations):
    """Root-sum-square of the one-sigma deviations of independent terms."""
    return math.sqrt(sum(d * d for d in deviations))


def failure_probability(distance, sigma):
    """P(X < 0) for X normal with mean `distance` and standard deviation `sigma`."""
    if sigma <= 0:
        raise ValueError("sigma must be positive")
    return 0.5 * math.erfc(distance / (sigma * math.sqrt(2)))


def sense_failure_rate(match_above, sigma_match, miss_below, sigma_miss):
    """Failure probability of a line in one search: the worse of a matched line that ends below
    its threshold and a missing line that ends above it."""
    return max(failure_probability(match_above, sigma_match), failure_probability(miss_below, sigma_miss))


def replica_share_over(rate_at, limit, z_max=8.0, steps=40):
    """Share of dice whose replica ends the window so early that a line fails more often than
    `limit`: P(Z > z*) where rate_at(z*) = limit, rate_at(z) being the failure rate with the
    replica z sigma early, rising with z. When the rate stays under the limit up to z_max, the
    share returned is P(Z > z_max), an upper bound.
    """
    low, high = -z_max, z_max
    if rate_at(low) >= limit:
        return 1.0 - failure_probability(z_max, 1.0)
    if rate_at(high) < limit:
        return failure_probability(high, 1.0)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if rate_at(middle) < limit:
            low = middle
        else:
            high = middle
    return failure_probability(0.5 * (low + high), 1.0)


def spread_scale(pairs):
    """Factor on a modelled sigma that makes it the larger of the measured and modelled
    spreads: the largest measured over modelled ratio of (measured, modelled) pairs, or 1."""
    if not pairs or any(model <= 0 or measured < 0 for measured, model in pairs):
        raise ValueError("spreads must be positive")
    return max(1.0, *(measured / model for measured, model in pairs))


def mismatch_terms(kind, w, l, kit):
    """One-sigma draws of the kit's four mismatch terms for one device of width w and length l (m).

    Threshold and mobility scale with one over the root of the area in square micrometres;
    the width and length offsets do not scale. `kit` holds the kit's mismatch parameters by
    their names in its model library, for example sg13g2_lv_nmos_delvto_mm.
    """
    root_area = math.sqrt(w * l * 1e12)
    prefix = f"sg13g2_lv_{kind}_"
    return {
        "delvto": kit[prefix + "delvto_mm"] / root_area,
        "factuo": kit[prefix + "factuo_mm"] / root_area,
        "w": kit[prefix + "dw_mm"],
        "l": kit[prefix + "dl_mm"],
    }
