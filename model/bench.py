"""Command testbench of the slicer model: block decks, the model, and its check on the channel."""

import os
from pathlib import Path
import re
import sys

import numpy as np

from . import records, slicer, spice
from .spice import ROOT, SimulationError

# latch input differences of the regeneration fit, V
LATCH_INPUTS = [3e-3, 4e-3, 5e-3, 7e-3, 10e-3, 14e-3, 20e-3, 30e-3, 50e-3, 100e-3, 200e-3, 400e-3]

# pin differences of the compared channel sweep, V
PIN_INPUTS = [2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3]

# data rate and edges of the delay testbench
PERIOD = 800e-12
EDGE = 100e-12

# difference at which the error probability is judged
SENSITIVITY_INPUT = 10e-3


class Corner:
    def __init__(self, environment=os.environ):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set; run the bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

    def deck(self, template, **values):
        values.update(header=self.header, netlist=self.netlist, root=ROOT)
        return spice.write_deck(template, self.folder, values)


def preamp(corner):
    figures = spice.run(corner.deck("preamp.sp"), ["gain", "bw_ghz", "vcm_mv"])
    if not 0 < figures["gain"] < 100 or figures["bw_ghz"] <= 0:
        raise SimulationError(f"preamp deck measured gain {figures['gain']} and bandwidth {figures['bw_ghz']} GHz")
    return figures


def noise(corner):
    figures = spice.run(corner.deck("noise.sp"), ["noise_gain", "noise_mv"])
    if figures["noise_mv"] <= 0 or figures["noise_gain"] <= 0:
        raise SimulationError(f"noise deck measured {figures['noise_mv']} mV with gain {figures['noise_gain']}")
    return figures


def sr_latch(corner):
    names = ["rise1_ps", "rise2_ps", "fall1_ps", "fall2_ps"]
    figures = spice.run(corner.deck("sr_latch.sp"), names)
    if min(figures.values()) <= 0:
        raise SimulationError(f"SR latch deck measured {figures}")
    return max(figures.values()) * 1e-12


def latch(corner):
    """Latch clock to DOUT against the latch input, and the clock mux delay, from one transient.

    Small inputs take both latch outputs through half VDDA before one of them turns
    back, so no latch output crossing marks the decision and it is read at DOUT.
    """
    pattern = records.stepped(LATCH_INPUTS, period=PERIOD, edge=EDGE)
    record = "latch.txt"
    deck = corner.deck("latch.sp", pattern=pattern.source(), clock_delay=f"{pattern.clock_delay:.5e}",
                       stop=f"{pattern.stop:.5e}", record=record)
    spice.run(deck, ["latch_scale"])
    columns = ["clk", "latch_clk", "dout", "vdda", "outp", "outn"]
    time, waves = spice.load(corner.folder / record, columns)
    return latch_steps(time, waves, pattern, LATCH_INPUTS)


def latch_steps(time, waves, pattern, amplitudes):
    rows = records.decisions(time, waves, pattern)
    inputs, decision, mux, unresolved = [], [], [], []
    for amplitude, bits in zip(amplitudes, pattern.measured):
        mux += [rows[k]["latch_clock"] - rows[k]["clock"] for k in bits]
        if any(rows[k]["dout"] is None for k in bits):
            unresolved.append(amplitude)
            continue
        seen = [records.sample(time, waves["outp"] - waves["outn"], rows[k]["latch_clock"]) * rows[k]["sign"]
                for k in bits]
        if min(seen) <= 0:
            raise SimulationError(f"latch input against the sign of the pattern at {amplitude * 1e3:g} mV")
        inputs.append(min(seen))
        decision.append(max(rows[k]["dout"] - rows[k]["latch_clock"] for k in bits))
    if len(inputs) < 5:
        raise SimulationError(f"the latch decided only {len(inputs)} of {len(amplitudes)} steps")
    if unresolved and max(unresolved) > min(a for a in amplitudes if a not in unresolved):
        raise SimulationError(f"the latch missed {unresolved} V but decided smaller steps")
    supply = float(np.median(waves["vdda"]))
    return {"inputs": np.array(inputs), "decision": np.array(decision), "swing": supply / 2,
            "mux": float(np.max(mux)), "unresolved": unresolved}


def channel(corner):
    """Clock-to-DOUT delay of the whole channel, worse edge at each pin difference."""
    pattern = records.stepped(PIN_INPUTS, period=PERIOD, edge=EDGE)
    record = "channel.txt"
    deck = corner.deck("channel.sp", pattern=pattern.source(), clock_delay=f"{pattern.clock_delay:.5e}",
                       stop=f"{pattern.stop:.5e}", record=record)
    spice.run(deck, ["pins_scale"])
    columns = ["clk", "latch_clk", "dout", "vdda", "inp", "inn", "outp", "outn"]
    time, waves = spice.load(corner.folder / record, columns)
    return channel_delays(time, waves, pattern)


def channel_delays(time, waves, pattern):
    rows = records.decisions(time, waves, pattern)
    delays, pins, latch_inputs = [], [], []
    for bits in pattern.measured:
        for k in bits:
            if rows[k]["dout"] is None:
                raise SimulationError(f"DOUT did not follow bit {k} ({pattern.levels[k]:+.4g} V at the pins)")
        delays.append(max(rows[k]["dout"] - rows[k]["clock"] for k in bits))
        pins.append(min(records.sample(time, waves["inp"] - waves["inn"], rows[k]["latch_clock"]) * rows[k]["sign"]
                        for k in bits))
        latch_inputs.append(min(records.sample(time, waves["outp"] - waves["outn"], rows[k]["latch_clock"])
                                * rows[k]["sign"] for k in bits))
    return {"delay": np.array(delays), "pins": np.array(pins), "latch_inputs": np.array(latch_inputs)}


def device_size(cell, device):
    """W and L in um of one device of a schematic cell."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"^{device}\s.*?\bw=([\d.]+)u\s+l=([\d.]+)u", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"no size of {device} in cells/{cell}.spice")
    return float(match.group(1)), float(match.group(2))


def offset_sigma(gain):
    """Input offset sigma from the kit's matching coefficients.

    The preamp pair counts in full. The latch's input pair and its cross-coupled
    NMOS pair are summed at the latch inputs and divided by the preamp gain. The
    PMOS pair, the preamp loads and its tail are left out.
    """
    preamp_pair = slicer.pair_offset(*device_size("preamp", "xm1"), slicer.NMOS_MATCHING)
    latch_pair = slicer.pair_offset(*device_size("strongarm", "xm1"), slicer.NMOS_MATCHING)
    latch_cross = slicer.pair_offset(*device_size("strongarm", "xm3"), slicer.NMOS_MATCHING)
    latch = np.hypot(latch_pair, latch_cross)
    return float(np.hypot(preamp_pair, latch / gain)), float(latch)


def parameters(corner):
    """The model at this corner, from the block decks alone."""
    amplifier = preamp(corner)
    quiet = noise(corner)
    regeneration = latch(corner)
    sr_delay = sr_latch(corner)
    tau, to_dout, memory, linear_range = slicer.fit_regeneration(
        regeneration["inputs"], regeneration["decision"], regeneration["swing"])
    sigma, latch_sigma = offset_sigma(amplifier["gain"])
    model = slicer.Slicer(gain=amplifier["gain"], bandwidth=amplifier["bw_ghz"] * 1e9, tau=tau,
                          latch_delay=to_dout - sr_delay, swing=regeneration["swing"],
                          mux_delay=regeneration["mux"], sr_delay=sr_delay, memory=memory,
                          linear_range=linear_range,
                          noise=quiet["noise_mv"] * 1e-3, offset_sigma=sigma)

    fitted = model.latch_time(regeneration["inputs"]) + sr_delay
    figures = {
        "gain": model.gain,
        "bw_ghz": model.bandwidth / 1e9,
        "vcm_mv": amplifier["vcm_mv"],
        "tau_ps": tau * 1e12,
        "swing_mv": regeneration["swing"] * 1e3,
        "latch_fixed_ps": model.latch_delay * 1e12,
        "memory_mv": memory * 1e3,
        "linear_range_mv": linear_range * 1e3,
        "mux_ps": model.mux_delay * 1e12,
        "sr_ps": model.sr_delay * 1e12,
        "latch_fit_pct": 100 * float(np.max(np.abs(fitted - regeneration["decision"]) / regeneration["decision"])),
        "latch_unresolved": len(regeneration["unresolved"]),
        "noise_mv": model.noise * 1e3,
        "offset_sigma_mv": sigma * 1e3,
        "latch_offset_sigma_mv": latch_sigma * 1e3,
    }
    for k, value in enumerate(regeneration["inputs"]):
        figures[f"latch_step{k}_mv"] = value * 1e3
        figures[f"latch_step{k}_ps"] = regeneration["decision"][k] * 1e12
    return model, figures


def compare(model, measured):
    """The model's delay against the channel sweep, worst relative error in percent."""
    predicted = model.delay(PIN_INPUTS, PERIOD, EDGE)
    error = 100 * np.abs(predicted - measured["delay"]) / measured["delay"]
    figures = {"delay_error_pct": float(np.max(error))}
    for k, difference in enumerate(PIN_INPUTS):
        label = f"{difference * 1e3:g}mv"
        figures[f"delay_{label}_ps"] = measured["delay"][k] * 1e12
        figures[f"predicted_{label}_ps"] = predicted[k] * 1e12
        figures[f"error_{label}_pct"] = error[k]
        figures[f"pins_{label}_mv"] = measured["pins"][k] * 1e3
        figures[f"latch_input_{label}_mv"] = measured["latch_inputs"][k] * 1e3
    return figures


def sensitivity(model):
    """Clock rates at which 10 mV still errs less than once in 1e12, with no offset and at 3 sigma."""
    offset = 3 * model.offset_sigma
    return {
        "settled_pct": 100 * slicer.settled_fraction(model.pole, PERIOD, EDGE, PERIOD / 2 + model.mux_delay),
        "required_mv": float(model.required_overdrive(1.25e9)) * 1e3,
        "overdrive_mv": model.overdrive(1.25e9, SENSITIVITY_INPUT) * 1e3,
        "overdrive_3sigma_mv": model.overdrive(1.25e9, SENSITIVITY_INPUT, offset) * 1e3,
        "fmax_ghz": model.fastest_clock(SENSITIVITY_INPUT) / 1e9,
        "fmax_3sigma_ghz": model.fastest_clock(SENSITIVITY_INPUT, offset) / 1e9,
    }


def main():
    try:
        corner = Corner()
        model, figures = parameters(corner)
        figures.update(sensitivity(model))
        figures.update(compare(model, channel(corner)))
    except (SimulationError, slicer.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    times = os.times()
    figures["core_s"] = times.user + times.system + times.children_user + times.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
