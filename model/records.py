"""Line patterns for the model's transient decks, and the decisions read from their records."""

from dataclasses import dataclass

import numpy as np

from .spice import SimulationError, measure


@dataclass
class Pattern:
    levels: list        # signed level of each bit, V
    measured: list      # bit indices that are judged
    start: float        # start of the first bit, s
    period: float
    edge: float

    @property
    def stop(self):
        return self.start + len(self.levels) * self.period

    @property
    def clock_delay(self):
        """Pulse delay that puts the 50 ps clock edge's middle in mid bit."""
        return self.start + self.period / 2 - 25e-12

    def clock_instants(self):
        return self.start + (np.arange(len(self.levels)) + 0.5) * self.period

    def source(self):
        points = [(0.0, self.levels[0])]
        for k in range(1, len(self.levels)):
            boundary = self.start + k * self.period
            points.append((boundary - self.edge / 2, self.levels[k - 1]))
            points.append((boundary + self.edge / 2, self.levels[k]))
        points.append((self.stop, self.levels[-1]))
        body = " ".join(f"{t:.5e} {v:.6g}" for t, v in points)
        return f"vpattern pattern 0 dc 0 ac 1 pwl({body})"


def stepped(amplitudes, bits_each=3, lead=2, start=0.4e-9, period=800e-12, edge=100e-12):
    """Sign alternating every bit, the amplitude rising in steps.

    The first bit of each step follows a smaller amplitude, so only the later bits of
    a step, which follow the same amplitude of the other sign as in the delay
    testbench, are measured.
    """
    amplitudes = [float(a) for a in amplitudes]
    if not amplitudes or any(a <= 0 for a in amplitudes) or bits_each < 2:
        raise ValueError("amplitudes must be positive, with at least two bits each")
    magnitudes = [amplitudes[0]] * lead
    measured = []
    for amplitude in amplitudes:
        first = len(magnitudes)
        magnitudes += [amplitude] * bits_each
        measured.append(list(range(first + 1, first + bits_each)))
    levels = [m * (1 if k % 2 == 0 else -1) for k, m in enumerate(magnitudes)]
    return Pattern(levels, measured, start, period, edge)


def decisions(time, waves, pattern, clock="clk", latch_clock="latch_clk"):
    """Per bit: the clock and latch clock edges, and the DOUT edge of the bit's sign.

    A positive bit must raise DOUT and a negative one lower it before the next clock
    edge. The bits alternate in sign, so a bit decided wrongly has no DOUT edge, and
    its "dout" is None.
    """
    supply = float(np.median(waves["vdda"]))
    half = supply / 2
    period = pattern.period
    clocks = measure.crossings(time, waves[clock], half, +1)
    latch_clocks = measure.crossings(time, waves[latch_clock], half, +1)
    dout = {+1: measure.crossings(time, waves["dout"], half, +1),
            -1: measure.crossings(time, waves["dout"], half, -1)}

    rows = []
    for index, instant in enumerate(pattern.clock_instants()):
        near = clocks[np.abs(clocks - instant) < period / 4]
        if len(near) != 1:
            raise SimulationError(f"no single clock edge near {instant:.4e} s")
        edge = near[0]
        latched = measure.first_after(latch_clocks, edge, period / 2)
        if latched is None:
            raise SimulationError(f"latch clock does not follow the clock at {edge:.4e} s")
        sign = 1 if pattern.levels[index] > 0 else -1
        rows.append({"bit": index, "sign": sign, "clock": edge, "latch_clock": latched,
                     "dout": measure.first_after(dout[sign], latched, edge + period - latched)})
    return rows


def sample(time, signal, instant):
    return float(np.interp(instant, time, signal))
