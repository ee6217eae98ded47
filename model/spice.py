"""ngspice decks of the model's block benches, run at the signoff corner."""

import math
import os
from pathlib import Path
import re
import subprocess
import sys

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402  the benches' record reader

DECKS = Path(__file__).resolve().parent / "decks"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PLACEHOLDER = re.compile(r"<[a-z_]+>")

# ngspice reports these and still exits with zero
FAILURES = re.compile(r"^\s*(error|.*\berror\b:|.*timestep too small|.*simulation\(s\) aborted|"
                      r".*no such vector|.*singular matrix|.*meas.*failed)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def figures(text, names):
    """The "name = number" lines of a log for the names wanted; all must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SimulationError(f"garbled figure: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure is not a number: {line.strip()!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no figure printed for {', '.join(missing)}")
    return found


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURES.match(line)]


def write_deck(template, folder, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"<{key}>", str(value))
    left = PLACEHOLDER.findall(text)
    if left:
        raise SimulationError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    path = Path(folder) / template
    path.write_text(text)
    return path


def run(deck, names, timeout=600):
    """Run one deck in its folder with ngspice -b, and return the figures it printed."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        # the top cell includes its logic block's cell through $ROOT
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout, env=dict(os.environ, ROOT=str(ROOT)))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{deck.name}: ngspice did not run: {error}") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    bad = failures(output)
    if bad:
        raise SimulationError(f"{deck.name}: {bad[0]} (see {log})")
    return figures(output, names)


def load(path, columns, least_rows=10):
    """A wrdata record, read by the benches' own reader; its faults become SimulationError."""
    try:
        return measure.load(path, columns, least_rows)
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from error
