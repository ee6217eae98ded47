"""Delay and error probability of the slicer from its block parameters."""

from dataclasses import dataclass
import math

import numpy as np
from scipy import optimize, stats

# a Gaussian tail of 1e-12 lies 7.03 sigma out
ERROR_TARGET = 1e-12

# kit matching coefficient of NMOS delvto, in V um
NMOS_MATCHING = 3.9e-3


class ModelError(ValueError):
    pass


@dataclass
class Slicer:
    gain: float              # preamp, V/V
    bandwidth: float         # preamp -3 dB, Hz
    tau: float               # latch regeneration time constant, s
    latch_delay: float       # t_latch0, the latch time at an imbalance of one swing, s
    swing: float             # latch output swing to the SR latch threshold, V
    mux_delay: float         # CLK pin to latch clock, s
    sr_delay: float          # latch output to DOUT, s
    memory: float = 0.0      # latch input taken back by the last opposite decision, V
    linear_range: float = math.inf  # latch input at which its input pair limits, V
    noise: float = 0.0       # input-referred, V rms
    offset_sigma: float = 0.0  # input-referred, V

    def __post_init__(self):
        for name in ("gain", "bandwidth", "tau", "swing"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, not {value}")
        for name in ("memory", "latch_delay"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} must be a number, not {getattr(self, name)}")
        if not self.linear_range > 0:
            raise ModelError(f"linear_range must be positive, not {self.linear_range}")
        for name in ("mux_delay", "sr_delay", "noise", "offset_sigma"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must be a number at least zero, not {value}")

    @property
    def pole(self):
        return 1.0 / (2 * math.pi * self.bandwidth)

    def imbalance(self, latch_input):
        """Vs tanh(V / Vs) - memory: what the latch regenerates from."""
        latch_input = np.asarray(latch_input, dtype=float)
        if math.isinf(self.linear_range):
            return latch_input - self.memory
        return self.linear_range * np.tanh(latch_input / self.linear_range) - self.memory

    def latch_time(self, latch_input):
        """t_latch0 + tau ln(dV / (Vs tanh(V / Vs) - memory)), latch clock to the SR latch input."""
        latch_input = np.asarray(latch_input, dtype=float)
        if np.any(~np.isfinite(latch_input)) or np.any(latch_input <= 0):
            raise ModelError("the latch input difference must be positive; pass its magnitude")
        imbalance = self.imbalance(latch_input)
        if np.any(imbalance <= 0):
            raise ModelError("the latch input does not overcome the latch's memory of its last decision")
        return self.latch_delay + self.tau * np.log(self.swing / imbalance)

    def effective_input(self, difference, period, edge, pattern="alternating"):
        """Vin_eff: the preamp output at the latch clock edge, referred to its input."""
        return np.asarray(difference, dtype=float) * settled_fraction(
            self.pole, period, edge, period / 2 + self.mux_delay, pattern)

    def delay(self, difference, period=800e-12, edge=100e-12, pattern="alternating"):
        """t = t_mux + t_latch(A Vin_eff) + t_sr at an input difference.

        Either sign of the difference gives the same delay, because the channel is
        symmetric and its offset is zero here.
        """
        magnitude = np.abs(np.asarray(difference, dtype=float))
        if np.any(magnitude == 0):
            raise ModelError("a zero input difference never resolves")
        latch_input = self.gain * self.effective_input(magnitude, period, edge, pattern)
        return self.mux_delay + self.latch_time(latch_input) + self.sr_delay

    @property
    def fixed_delay(self):
        """t_fixed of the error probability: the latch and the SR latch, not the clock mux."""
        return self.latch_delay + self.sr_delay

    def required_overdrive(self, rate):
        """V_req(f) at the preamp input: the difference whose latch time is half a period.

        Without the memory and the input pair's limit this is
        (dV / A) exp(-(1 / (2 f) - t_fixed) / tau). DOUT must have moved before the
        latch clock falls, because the reset then takes the decision away. The clock
        mux delays both clock edges alike, so it is not part of t_fixed.
        """
        rate = np.asarray(rate, dtype=float)
        if np.any(rate <= 0):
            raise ModelError("a clock rate must be positive")
        imbalance = self.swing * np.exp(-(0.5 / rate - self.fixed_delay) / self.tau) + self.memory
        if math.isinf(self.linear_range):
            return imbalance / self.gain
        ratio = imbalance / self.linear_range
        with np.errstate(divide="ignore", invalid="ignore"):
            latch_input = np.where(ratio < 1, self.linear_range * np.arctanh(np.minimum(ratio, 1)), np.inf)
        return latch_input / self.gain

    def overdrive(self, rate, difference, offset=0.0, edge=100e-12):
        """Input difference left over V_req(f), for the worst bit and the worse sign.

        The data change at the clock rate, and the worst bit for a one-pole preamp is
        the first one after a long run of the other sign. An offset counts against the
        sign that it opposes, so its magnitude is taken from the overdrive.
        """
        rate = float(rate)
        period = 1.0 / rate
        settled = settled_fraction(self.pole, period, edge, period / 2 + self.mux_delay, "step")
        return abs(difference) * settled - abs(offset) - float(self.required_overdrive(rate))

    def error_probability(self, rate, difference, offset=0.0, edge=100e-12):
        """Probability that the input noise leaves less than V_req(f) of the overdrive."""
        overdrive = self.overdrive(rate, difference, offset, edge)
        if self.noise == 0:
            return 0.0 if overdrive > 0 else 1.0
        return float(stats.norm.sf(overdrive / self.noise))

    def fastest_clock(self, difference, offset=0.0, target=ERROR_TARGET, low=0.1e9, high=5e9):
        """Highest clock rate whose error probability stays below target; zero if none.

        The search stops at 5 GHz, where a 100 ps data edge still takes only half a
        bit, so a result of exactly `high` means at least that rate.
        """
        needed = float(stats.norm.isf(target)) * self.noise

        # a rate whose V_req lies beyond the latch's limit has no overdrive at all
        def margin(rate):
            return max(self.overdrive(rate, difference, offset) - needed, -1.0)

        if margin(low) <= 0:
            return 0.0
        if margin(high) > 0:
            return high
        return optimize.brentq(margin, low, high, xtol=1e3)


def settled_fraction(pole, period, edge, sample, pattern="alternating", periods=40):
    """One-pole response to a +-1 bit pattern with linear edges, `sample` into the last bit.

    "alternating" changes sign every bit (the delay bench); "step" is the first bit
    after a long run of the other sign. Edges are centred on the bit boundaries.
    """
    if not (pole > 0 and period > 0 and 0 <= edge < period and 0 <= sample < period + edge / 2):
        raise ModelError("pole, period, edge and sample do not describe a bit pattern")
    if pattern == "alternating":
        levels = [(-1) ** (periods - k) for k in range(periods + 1)]
    elif pattern == "step":
        levels = [-1] * periods + [1]
    else:
        raise ModelError(f"unknown pattern {pattern!r}")

    # corner points, with bit k starting at k * period
    times, values = [0.0], [float(levels[0])]
    for k in range(1, len(levels)):
        boundary = k * period
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [float(levels[k - 1]), float(levels[k])]
    end = (len(levels) - 1) * period + sample
    times.append(end + period)
    values.append(float(levels[-1]))
    return first_order_response(np.array(times), np.array(values), pole, end, values[0])


def first_order_response(times, values, pole, at, start):
    """y' = (x - y) / pole for a piecewise linear x, exact on each segment."""
    output = start
    for t0, t1, x0, x1 in zip(times[:-1], times[1:], values[:-1], values[1:]):
        if t1 <= t0:
            continue
        stop = min(t1, at)
        span = stop - t0
        slope = (x1 - x0) / (t1 - t0)
        x_stop = x0 + slope * span
        decay = math.exp(-span / pole)
        output = x_stop - slope * pole + (output - x0 + slope * pole) * decay
        if stop >= at:
            break
    return output


def fit_regeneration(latch_input, decision_time, swing, memory=True, limit=True):
    """Least-squares tau, t0, memory and Vs of t = t0 + tau ln(swing / (Vs tanh(V / Vs) - memory)).

    The memory is the part of the latch input that the last, opposite decision
    takes back, and Vs the input at which the latch's input pair limits. Either can
    be left out, and without both the fit is the straight line in ln(V).
    """
    latch_input = np.asarray(latch_input, dtype=float)
    decision_time = np.asarray(decision_time, dtype=float)
    least = 2 + int(memory) + int(limit) + 1
    if latch_input.shape != decision_time.shape or latch_input.size < least:
        raise ModelError(f"the fit needs at least {least} pairs of input and decision time")
    if np.any(~np.isfinite(latch_input)) or np.any(latch_input <= 0) or np.any(~np.isfinite(decision_time)):
        raise ModelError("latch inputs must be positive and decision times finite")
    smallest, largest = float(np.min(latch_input)), float(np.max(latch_input))

    def line(held, reach):
        imbalance = latch_input - held if math.isinf(reach) else reach * np.tanh(latch_input / reach) - held
        if np.any(imbalance <= 0):
            return math.nan, math.nan, math.inf
        abscissa = np.log(swing / imbalance)
        slope, intercept = np.polyfit(abscissa, decision_time, 1)
        residual = decision_time - (intercept + slope * abscissa)
        return slope, intercept, float(np.sum(residual ** 2))

    # memory and Vs by a grid and a simplex, tau and t0 by a straight line at each trial
    held, reach = 0.0, math.inf
    if memory or limit:
        helds = np.linspace(-smallest, 0.95 * smallest, 21) if memory else [0.0]
        reaches = largest * np.logspace(-1.5, 2, 15) if limit else [math.inf]
        _, held, reach = min((line(h, r)[2], h, r) for h in helds for r in reaches)

        def cost(point):
            h = point[0] if memory else 0.0
            r = math.exp(point[-1]) if limit else math.inf
            if memory and not -smallest <= h < smallest:
                return math.inf
            return line(h, r)[2]

        start = ([held] if memory else []) + ([math.log(reach)] if limit else [])
        scale = ([0.05 * smallest] if memory else []) + ([0.3] if limit else [])
        simplex = [start] + [[value + (step if i == j else 0.0) for j, value in enumerate(start)]
                             for i, step in enumerate(scale)]
        search = optimize.minimize(cost, start, method="Nelder-Mead",
                                   options={"initial_simplex": simplex, "xatol": 1e-9, "fatol": 1e-30,
                                            "maxiter": 4000})
        held = float(search.x[0]) if memory else 0.0
        reach = math.exp(search.x[-1]) if limit else math.inf
    tau, fixed, _ = line(held, reach)
    if not tau > 0:
        raise ModelError(f"decision time does not grow as the input falls (tau {tau:.3g} s)")
    return float(tau), float(fixed), float(held), float(reach)


def pair_offset(width, length, matching):
    """Sigma of the threshold difference of two devices of W x L (um), in V."""
    return math.sqrt(2) * matching / math.sqrt(width * length)
