"""Datasheet curves from the run folders of `signoff run signoff/antslicer.toml`."""

import argparse
from pathlib import Path
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import slicer  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INPUTS_MV = [2, 5, 10, 20, 50, 100]


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"{path}: garbled figure {line.strip()!r}") from None
    if not figures:
        raise SystemExit(f"{path}: no figures")
    return figures


def run_log(spec, bench, corner, name):
    found = sorted(Path(spec).glob(f"{bench}/{corner}/{name}"))
    if not found:
        raise SystemExit(f"no {name} of bench {bench} at {corner} under {spec}")
    return read_figures(found[0])


def model_of(figures):
    return slicer.Slicer(
        gain=figures["gain"], bandwidth=figures["bw_ghz"] * 1e9, tau=figures["tau_ps"] * 1e-12,
        latch_delay=figures["latch_fixed_ps"] * 1e-12, swing=figures["swing_mv"] * 1e-3,
        mux_delay=figures["mux_ps"] * 1e-12, sr_delay=figures["sr_ps"] * 1e-12,
        memory=figures["memory_mv"] * 1e-3, linear_range=figures["linear_range_mv"] * 1e-3,
        noise=figures["noise_mv"] * 1e-3, offset_sigma=figures["offset_sigma_mv"] * 1e-3)


def delay_plot(spec, output):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        figures = run_log(spec, "model", corner, "command.log")
        simulated = [figures[f"delay_{mv}mv_ps"] for mv in INPUTS_MV]
        predicted = [figures[f"predicted_{mv}mv_ps"] for mv in INPUTS_MV]
        line, = axes.plot(INPUTS_MV, simulated, "o", label=f"{corner}, extracted")
        axes.plot(INPUTS_MV, predicted, "-", color=line.get_color(), label=f"{corner}, model")
    axes.set_xscale("log")
    axes.set_xlabel("input difference at the pins (mV)")
    axes.set_ylabel("CLK to DOUT (ps)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def error_plot(spec, output):
    rates = np.linspace(0.5e9, 6e9, 221)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for number, corner in enumerate(CORNERS):
        model = model_of(run_log(spec, "model", corner, "command.log"))
        for offset, style in ((0.0, "-"), (3 * model.offset_sigma, ":")):
            probability = [model.error_probability(rate, 10e-3, offset) for rate in rates]
            label = f"{corner}" if offset == 0 else f"{corner}, 3 sigma offset"
            axes.semilogy(rates / 1e9, np.clip(probability, 1e-30, 1), style, color=f"C{number}", label=label)
    axes.axhline(slicer.ERROR_TARGET, color="black", linewidth=0.8)
    axes.set_ylim(1e-30, 2)
    axes.set_xlabel("clock rate (GHz)")
    axes.set_ylabel("error probability at 10 mV")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def ring_plot(spec, output):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    codes = np.arange(32)
    for corner in CORNERS:
        figures = run_log(spec, "ring", corner, "post.log")
        frequency = [figures[f"f{code // 8}_{code % 8}_ghz"] for code in codes]
        axes.plot(codes, frequency, ".-", label=corner)
    axes.axhline(3.3, color="black", linewidth=0.8)
    for edge in (0.6, 2.5):
        axes.axhline(edge, color="grey", linewidth=0.8, linestyle="--")
    axes.set_yscale("log")
    ticks = [0.2, 0.3, 0.6, 1, 1.5, 2.5, 3.3, 5, 7]
    axes.set_yticks(ticks)
    axes.set_yticklabels([f"{tick:g}" for tick in ticks])
    axes.minorticks_off()
    axes.set_xlabel("code (COARSE x 8 + FINE)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a whole signoff run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    delay_plot(args.spec, out / "datasheet_delay.png")
    error_plot(args.spec, out / "datasheet_error.png")
    ring_plot(args.spec, out / "datasheet_ring.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
