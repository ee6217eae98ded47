"""Figures of the slicer benches, from the waveforms that the decks write with wrdata."""

import argparse
import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import prbs  # noqa: E402


class MeasureError(Exception):
    pass


def load(path, columns, least_rows=10):
    """wrdata writes a time column before every vector; keep one time and the values."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(columns) or data.shape[0] < least_rows:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"expected {2 * len(columns)} columns for {columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


def crossings(time, signal, level, edge):
    """Times where signal passes level, rising for edge > 0 and falling for edge < 0."""
    above = signal >= level
    if edge > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, instants):
    return np.interp(instants, time, signal)


def first_after(times, start, limit):
    later = times[(times > start) & (times <= start + limit)]
    return later[0] if len(later) else None


def decisions(time, waves, supply, clock_edges, expected):
    """Compare DOUT, just before each following clock edge, with the bits expected.

    A decision counts as wrong unless DOUT and DOUT_B stand at opposite sides of
    half the supply, apart by at least 80 % of it, and DOUT is high for a one.
    """
    if len(clock_edges) < len(expected) + 1:
        raise MeasureError(f"{len(clock_edges)} clock edges for {len(expected)} decisions")
    instants = clock_edges[1:len(expected) + 1]
    dout = sample(time, waves["dout"], instants)
    dout_b = sample(time, waves["dout_b"], instants)
    valid = np.abs(dout - dout_b) >= 0.8 * supply
    decided = dout > dout_b
    wrong = ~valid | (decided != np.asarray(expected, dtype=bool))
    return int(np.count_nonzero(wrong)), len(expected)


def channel(path, rate, bits, skip, start):
    time, waves = load(path, ["clk", "inp", "inn", "dout", "dout_b", "vdda"])
    supply = float(np.median(waves["vdda"]))
    unit = 1.0 / rate
    edges = crossings(time, waves["clk"], supply / 2, +1)
    pattern = prbs.prbs7(bits)

    # each bit's clock edge lies half a bit after the bit starts
    wanted = start + (np.arange(skip, bits) + 0.5) * unit
    chosen = []
    for instant in wanted:
        near = edges[np.abs(edges - instant) < unit / 4]
        if len(near) != 1:
            raise MeasureError(f"no single clock edge near {instant:.4e} s")
        chosen.append(near[0])
    chosen = np.array(chosen + [chosen[-1] + unit])
    errors, count = decisions(time, waves, supply, chosen, pattern[skip:bits])

    difference = sample(time, waves["inp"] - waves["inn"], chosen[:-1])
    signs = np.where(np.asarray(pattern[skip:bits]) > 0, 1.0, -1.0)
    seen = difference * signs
    return {"errors": errors, "decisions": count,
            "min_input_mv": float(np.min(seen)) * 1e3, "max_input_mv": float(np.max(seen)) * 1e3}


def delay(path, least_edges, skip=0):
    """Clock mux, latch and SR latch delays for both DOUT edges, the held rail and the input."""
    time, waves = load(path, ["clk", "latch_clk", "setb", "resetb", "dout", "dout_b", "vdda", "hold", "inp", "inn"])
    supply = float(np.median(waves["vdda"]))
    half = supply / 2
    clk_edges = crossings(time, waves["clk"], half, +1)
    latch_edges = crossings(time, waves["latch_clk"], half, +1)
    setb_falls = crossings(time, waves["setb"], half, -1)
    resetb_falls = crossings(time, waves["resetb"], half, -1)
    dout_rises = crossings(time, waves["dout"], half, +1)
    dout_falls = crossings(time, waves["dout"], half, -1)
    hold = waves["hold"] > 0.5
    period = np.median(np.diff(clk_edges)) if len(clk_edges) > 2 else None
    if period is None:
        raise MeasureError("fewer than three clock edges")

    result = {"rise": [], "fall": [], "mux": [], "latch": [], "sr": [], "sampled": []}
    for edge in clk_edges[skip:]:
        latched = first_after(latch_edges, edge, period / 2)
        if latched is None:
            raise MeasureError(f"latch clock does not follow CLK at {edge:.4e} s")
        result["sampled"].append(latched)
        rise = first_after(dout_rises, edge, period)
        fall = first_after(dout_falls, edge, period)
        if rise is None and fall is None:
            continue
        rising = fall is None or (rise is not None and rise < fall)
        out = rise if rising else fall
        decided = first_after(setb_falls if rising else resetb_falls, latched, period / 2)
        if decided is None or decided > out:
            raise MeasureError(f"DOUT moved at {out:.4e} s with no latch decision before it")
        result["rise" if rising else "fall"].append(out - edge)
        result["mux"].append(latched - edge)
        result["latch"].append(decided - latched)
        result["sr"].append(out - decided)
    # a DOUT edge that never comes takes at least a clock period, which is the
    # figure printed for it, so the row fails rather than reading a stale value
    moved = len(result["rise"]) + len(result["fall"])
    missed = max(least_edges - moved, 0)
    for edge in ("rise", "fall"):
        if not result[edge]:
            result[edge].append(period)
            missed = max(missed, 1)
    if missed:
        result["rise" if len(result["rise"]) <= len(result["fall"]) else "fall"].append(period)
    for part in ("mux", "latch", "sr"):
        if not result[part]:
            result[part].append(period)

    # held output: the cycles that the hold marker covers
    held = hold
    if not held.any():
        raise MeasureError("no held cycles in the record")
    high = np.maximum(waves["dout"][held], waves["dout_b"][held])
    low = np.minimum(waves["dout"][held], waves["dout_b"][held])
    distance = max(float(np.max(supply - high)), float(np.max(low)))
    # input difference at the sampling instants, either sign
    sampled = np.abs(sample(time, waves["inp"] - waves["inn"], np.array(result["sampled"])))
    return {
        "tcq_ps": max(max(result["rise"]), max(result["fall"])) * 1e12,
        "rise_ps": max(result["rise"]) * 1e12,
        "fall_ps": max(result["fall"]) * 1e12,
        "mux_ps": max(result["mux"]) * 1e12,
        "latch_ps": max(result["latch"]) * 1e12,
        "sr_ps": max(result["sr"]) * 1e12,
        "held_pct": 100 * distance / supply,
        "missed_edges": missed,
        "input_min_mv": float(np.min(sampled)) * 1e3,
        "input_max_mv": float(np.max(sampled)) * 1e3,
    }


def divider(path, start, least):
    """RING_CLK rising edges between successive CLK_DIV rising edges; four is right."""
    time, waves = load(path, ["ring_clk", "clk_div", "vddd", "vdda"])
    ring = crossings(time, waves["ring_clk"], float(np.median(waves["vdda"])) / 2, +1)
    divided = crossings(time, waves["clk_div"], float(np.median(waves["vddd"])) / 2, +1)
    ring = ring[ring > start]
    divided = divided[divided > start]
    if len(divided) < least + 1:
        raise MeasureError(f"{len(divided)} CLK_DIV edges after {start:.3e} s, "
                           f"at least {least + 1} wanted")
    period = float(np.median(np.diff(ring)))
    return {"errors": miscounts(ring, divided), "cycles": len(divided) - 1,
            "ring_ghz": 1e-9 / period}


def miscounts(ring, divided):
    """Divided cycles that do not hold exactly four ring cycles."""
    counts = np.array([np.count_nonzero((ring > a) & (ring <= b))
                       for a, b in zip(divided[:-1], divided[1:])])
    return int(np.count_nonzero(counts != 4))


def ring_top(path, start, least):
    """Frequency of one code, and the ring cycles that the latch clock or the divider miss.

    A latch clock cycle counts only if it swings from below 20 % to above 80 % of VDDA,
    so a clock that only wobbles about the middle is caught.
    """
    time, waves = load(path, ["ring_clk", "latch_clk", "clk_div", "vddd", "vdda"])
    logic = float(np.median(waves["vddd"]))
    analog = float(np.median(waves["vdda"]))
    ring = crossings(time, waves["ring_clk"], analog / 2, +1)
    ring = ring[ring > start]
    if len(ring) < least + 1:
        raise MeasureError(f"{len(ring)} RING_CLK edges after {start:.3e} s, at least {least + 1} wanted")
    highs = crossings(time, waves["latch_clk"], 0.8 * analog, +1)
    lows = crossings(time, waves["latch_clk"], 0.2 * analog, -1)
    swung = 0
    for a, b in zip(ring[:-1], ring[1:]):
        if np.any((highs > a) & (highs <= b)) and np.any((lows > a) & (lows <= b)):
            swung += 1
    divided = crossings(time, waves["clk_div"], logic / 2, +1)
    divided = divided[divided > start]
    errors = miscounts(ring, divided) if len(divided) >= 3 else len(ring) // 4
    return {"fmax_ghz": 1e-9 * (len(ring) - 1) / (ring[-1] - ring[0]),
            "latch_misses": len(ring) - 1 - swung, "divider_errors": errors}


def high_share(time, wave, level, settle):
    """Share of time over whole cycles that a clock spends above level, in percent.

    A clock that stops high or low reads 100 or 0.
    """
    rises = crossings(time, wave, level, +1)
    rises = rises[rises > settle]
    if len(rises) >= 3:
        window = (time >= rises[0]) & (time <= rises[-1])
    else:
        window = time > settle
    step = np.diff(time[window])
    high = wave[window][:-1] > level
    return 100 * float(np.sum(step * high) / np.sum(step))


def ring_code(path, settle):
    """Frequency, clock duties and stopped current of one code's record."""
    time, waves = load(path, ["ring_clk", "latch_clk", "i_ring", "supply", "vdda"])
    stopped = (time > 1.0e-9) & (time < 1.9e-9)
    if not stopped.any():
        raise MeasureError(f"{path} holds no record before TEST_EN")
    stopped_ua = float(-np.mean(waves["i_ring"][stopped])) * 1e6
    edges = crossings(time, waves["ring_clk"], float(np.median(waves["supply"])) / 2, +1)
    edges = edges[edges > settle]
    if len(edges) < 5:
        return None, None, None, stopped_ua, False
    half = len(edges) // 2
    early = (half - 0) / (edges[half] - edges[0])
    late = (len(edges) - 1 - half) / (edges[-1] - edges[half])
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    settled = abs(early - late) <= 0.02 * late
    latch = high_share(time, waves["latch_clk"], float(np.median(waves["vdda"])) / 2, settle)
    ring = high_share(time, waves["ring_clk"], float(np.median(waves["supply"])) / 2, settle)
    return frequency, latch, ring, stopped_ua, settled


def largest_step(frequencies, low, high):
    """Largest step between neighbouring frequencies, all sorted, that reaches into [low, high].

    A step that crosses either end counts. Frequencies at or below zero are left out.
    """
    ordered = np.sort(np.asarray(frequencies, dtype=float))
    ordered = ordered[ordered > 0]
    steps = [b / a - 1 for a, b in zip(ordered[:-1], ordered[1:]) if b >= low and a <= high]
    if not steps:
        raise MeasureError(f"no two codes reach into {low / 1e9:g} to {high / 1e9:g} GHz")
    return 100 * max(steps)


def ring(folder, settle, codes=32, fines=8):
    """Range, coarse overlap, start and duty over every code of the ring bench."""
    frequency = np.full(codes, np.nan)
    duty = np.full(codes, np.nan)
    ring_duty = np.full(codes, np.nan)
    stopped = np.zeros(codes)
    unsettled = 0
    for code in range(codes):
        f, d, r, i, ok = ring_code(f"{folder}/ring_{code}.txt", settle)
        stopped[code] = i
        if f is not None:
            frequency[code], duty[code], ring_duty[code] = f, d, r
            unsettled += 0 if ok else 1
    live = ~np.isnan(frequency)
    if not live.any():
        raise MeasureError("the ring ran at no code")
    ranges = frequency.reshape(-1, fines)
    overlaps = []
    for coarse in range(ranges.shape[0] - 1):
        low, high = ranges[coarse], ranges[coarse + 1]
        if np.isnan(low).any() or np.isnan(high).any():
            overlaps.append(-100.0)
            continue
        overlaps.append(100 * (np.max(low) - np.min(high)) / np.min(high))
    figures = {f"f{code // fines}_{code % fines}_ghz": (frequency[code] / 1e9 if live[code] else 0.0)
               for code in range(codes)}
    figures.update({
        "fmin_ghz": float(np.nanmin(frequency)) / 1e9,
        "fmax_ghz": float(np.nanmax(frequency)) / 1e9,
        "overlap_pct": float(min(overlaps)),
        "dead_codes": int(np.count_nonzero(~live)),
        "unsettled_codes": unsettled,
        "duty_min_pct": float(np.nanmin(duty)),
        "duty_max_pct": float(np.nanmax(duty)),
        "ring_clk_duty_min_pct": float(np.nanmin(ring_duty)),
        "ring_clk_duty_max_pct": float(np.nanmax(ring_duty)),
        "step_max_pct": largest_step(frequency[live], 0.6e9, 2.5e9),
        "stopped_ua": float(np.max(np.abs(stopped))),
    })
    return figures


def test_mode(path, start):
    """Flags, ring rate, RING_MON ratio and sampling margin of one self-test run.

    A check's DOUT is sampled at the second CLK_DIV edge after the edge that drops ARM,
    so the margin is the time from DOUT's last crossing to that edge, over every check
    whose decision changed DOUT in that time. ARM rises on the same edge and the latch
    decides again, which moves DOUT where the checked decision was wrong, so the hold
    is the time from that edge to DOUT's next crossing.
    """
    columns = ["ring_clk", "latch_clk", "clk_div", "arm", "sign", "dout", "inp", "inn",
               "bist_done", "bist_pass", "ring_mon", "vddd", "vdda"]
    time, waves = load(path, columns)
    logic = float(np.median(waves["vddd"]))
    analog = float(np.median(waves["vdda"]))

    ring = crossings(time, waves["ring_clk"], analog / 2, +1)
    ring = ring[ring > start]
    if len(ring) < 20:
        raise MeasureError(f"{len(ring)} RING_CLK edges after {start:.3e} s")
    ring_period = (ring[-1] - ring[0]) / (len(ring) - 1)
    monitor = crossings(time, waves["ring_mon"], logic / 2, +1)
    if len(monitor) >= 2:
        ratio = (monitor[-1] - monitor[0]) / (len(monitor) - 1) / ring_period
    else:
        ratio = 0.0

    divided = crossings(time, waves["clk_div"], logic / 2, +1)
    arm_falls = crossings(time, waves["arm"], logic / 2, -1)
    dout_edges = np.sort(np.concatenate([crossings(time, waves["dout"], analog / 2, +1),
                                         crossings(time, waves["dout"], analog / 2, -1)]))
    evaluations = crossings(time, waves["latch_clk"], analog / 2, +1)
    difference = waves["inp"] - waves["inn"]

    margins = []
    holds = []
    inputs = []
    for fall in arm_falls:
        before = divided[divided < fall]
        if len(before) == 0:
            continue
        after = divided[divided > before[-1]]
        if len(after) < 2:
            continue
        strobe = after[1]
        changes = dout_edges[(dout_edges > fall) & (dout_edges < strobe)]
        if len(changes):
            margins.append(strobe - changes[-1])
        following = dout_edges[dout_edges > strobe]
        if len(following):
            holds.append(following[0] - strobe)
        evaluation = evaluations[(evaluations > fall) & (evaluations < strobe)]
        if len(evaluation):
            polarity = 1.0 if sample(time, waves["sign"], evaluation[0]) > logic / 2 else -1.0
            inputs.append(polarity * float(sample(time, difference, evaluation[0])))

    # The run stops as BIST_DONE crosses 0.5 V, 38 to 46 % of VDDD. BIST_PASS leaves the
    # same register edge through the same bridge, so a high flag is then at the same
    # level, and a quarter of VDDD tells it from a low one.
    done = waves["bist_done"][-1] > logic / 4
    passed = waves["bist_pass"][-1] > logic / 4
    figures = {"done": int(done),
               "pass": int(done and passed),
               "checks": len(arm_falls),
               "changed_checks": len(margins),
               "ring_ghz": 1e-9 / ring_period,
               "ring_mon_ratio": ratio,
               "min_input_mv": 1e3 * min(inputs) if inputs else 0.0,
               "line_cm_mv": 1e3 * float(np.median((waves["inp"] + waves["inn"])[time > start])) / 2}

    # a slicer that never resolves within the evaluation phase leaves no margin to print
    if margins:
        figures["margin_ps"] = 1e12 * min(margins)
        figures["margin_periods"] = min(margins) / ring_period
    if holds:
        figures["hold_ps"] = 1e12 * min(holds)
    return figures


def burst_record(path, least_falls):
    """Latch clock phases passed after each ARM fall, and the hold while ARM is high.

    A passed phase is the time between successive crossings of half VDDA. It is a
    runt unless it reaches 20 % (low) or 80 % (high) of VDDA and lasts a quarter
    period, and a runt is counted as an extra phase.
    """
    time, waves = load(path, ["arm", "latch_clk", "ring_clk", "vddd", "vdda"])
    logic = float(np.median(waves["vddd"]))
    analog = float(np.median(waves["vdda"]))
    latch = waves["latch_clk"]
    falls = crossings(time, waves["arm"], logic / 2, -1)
    rises = crossings(time, waves["arm"], logic / 2, +1)
    ring = crossings(time, waves["ring_clk"], analog / 2, +1)
    if len(falls) < least_falls:
        raise MeasureError(f"{path}: {len(falls)} ARM falls, at least {least_falls} wanted")
    swept = ring[ring > falls[0]]
    if len(swept) < 3:
        raise MeasureError(f"{path}: the ring does not run while ARM is swept")
    period = float(np.median(np.diff(swept)))
    down = crossings(time, latch, analog / 2, -1)
    up = crossings(time, latch, analog / 2, +1)
    events = sorted([(t, -1) for t in down] + [(t, +1) for t in up])

    phases, extra, missing, hold, arrivals = [], 0, 0, 0.0, []
    for index, fall in enumerate(falls):
        before = ring[ring < fall]
        if len(before) == 0:
            raise MeasureError(f"{path}: no ring edge before the ARM fall at {fall:.4e} s")
        arrivals.append(((fall - before[-1]) / period) % 1.0)
        if sample(time, latch, fall) < 0.8 * analog:
            hold = max(hold, 99.0)

        # burst, from the fall of ARM to its next rise
        later = rises[rises > fall]
        end = later[0] if len(later) else time[-1]
        inside = [(t, edge) for t, edge in events if fall < t < end]
        kinds = []
        for (start, edge), (stop, _) in zip(inside[:-1], inside[1:]):
            window = (time >= start) & (time <= stop)
            low = edge < 0
            reached = (np.min(latch[window]) < 0.2 * analog) if low else (np.max(latch[window]) > 0.8 * analog)
            if not reached or stop - start < period / 4:
                extra += 1
                continue
            kinds.append("low" if low else "high")
            phases.append(100 * (stop - start) / period)
        expected = ["low", "high"]
        matched = 0
        for kind in kinds:
            if matched < 2 and kind == expected[matched]:
                matched += 1
        missing += 2 - matched
        extra += len(kinds) - matched
        if inside and inside[-1][1] > 0:
            missing += 1

        # hold, from the rise of ARM to the next fall or the end of the record
        if not len(later):
            continue
        following = falls[falls > later[0]]
        stop = following[0] if len(following) else time[-1]
        if stop - later[0] < 3 * period:
            continue
        held = [(t, edge) for t, edge in events if later[0] < t < stop]
        if len(held) == 0 or held[0][1] < 0:
            hold = max(hold, 99.0)
        else:
            hold = max(hold, (held[0][0] - later[0]) / period)
        extra += max(len(held) - 1, 0)

    ordered = np.sort(arrivals)
    gaps = np.append(np.diff(ordered), 1.0 - ordered[-1] + ordered[0])
    return {"phases": phases, "extra": extra, "missing": missing, "hold": hold,
            "falls": len(falls), "gap_pct": 100 * float(np.max(gaps)), "ghz": 1e-9 / period}


def phases(time, wave, level, start, stop=None):
    """High and low phases of a clock after start, each as (begin, end)."""
    rises = crossings(time, wave, level, +1)
    falls = crossings(time, wave, level, -1)
    if stop is not None:
        rises, falls = rises[rises < stop], falls[falls < stop]
    edges = sorted([(t, +1) for t in rises[rises > start]] + [(t, -1) for t in falls[falls > start]])
    high = [(a, b) for (a, edge), (b, _) in zip(edges[:-1], edges[1:]) if edge > 0]
    low = [(a, b) for (a, edge), (b, _) in zip(edges[:-1], edges[1:]) if edge < 0]
    return high, low


def settled(time, wave, begin, end, pick):
    """The extreme that pick chooses over the middle half of a phase, clear of both edges."""
    span = end - begin
    window = (time >= begin + span / 4) & (time <= end - span / 4)
    if not window.any():
        return float(np.interp((begin + end) / 2, time, wave))
    return float(pick(wave[window]))


def average(time, wave, begin, end):
    """Mean of a wave over a window, by the trapezoidal rule on the simulator's steps."""
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (end - begin))


def divided_clock(time, ring, q2b, clk_div, analog, logic, start, least, stop=None):
    """Miscounts, shifter delay, duty and levels of CLK_DIV at one ring rate.

    CLK_DIV follows the divider's q2b, so each edge of CLK_DIV is timed from the
    last edge of q2b in the same direction. A rising edge clocks the logic.
    """
    ring_edges = crossings(time, ring, analog / 2, +1)
    ring_edges = ring_edges[ring_edges > start]
    if stop is None:
        stop = time[-1]
    ring_edges = ring_edges[ring_edges < stop]
    divided = crossings(time, clk_div, logic / 2, +1)
    divided = divided[(divided > start) & (divided < stop)]
    if len(divided) < least + 1:
        raise MeasureError(f"{len(divided)} CLK_DIV edges after {start:.3e} s, at least {least + 1} wanted")
    high, low = phases(time, clk_div, logic / 2, start, stop)
    if len(high) < least or len(low) < least:
        raise MeasureError(f"{len(high)} high and {len(low)} low CLK_DIV phases, at least {least} of each wanted")

    delays = {}
    for edge in (+1, -1):
        source = crossings(time, q2b, analog / 2, edge)
        target = crossings(time, clk_div, logic / 2, edge)
        target = target[(target > start) & (target < stop)]
        if len(target) == 0 or not np.any(source < target[0]):
            raise MeasureError("a CLK_DIV edge comes before any edge of the divider's q2b")
        delays[edge] = [t - source[source < t][-1] for t in target]

    duty = []
    for begin, end in high:
        following = divided[divided > end]
        if len(following):
            duty.append(100 * (end - begin) / (following[0] - begin))
    return {"errors": miscounts(ring_edges, divided),
            "cycles": len(divided) - 1,
            "ghz": 1e-9 * (len(ring_edges) - 1) / (ring_edges[-1] - ring_edges[0]),
            "shifter_ps": 1e12 * max(delays[+1]),
            "shifter_min_ps": 1e12 * min(delays[+1]),
            "shifter_fall_ps": 1e12 * max(delays[-1]),
            "duty_min_pct": min(duty),
            "duty_max_pct": max(duty),
            "low_pct": 100 * max(settled(time, clk_div, a, b, np.max) for a, b in low) / logic,
            "high_pct": 100 * min(settled(time, clk_div, a, b, np.min) for a, b in high) / logic}


def crossing(path, start, least=8, window=100e-12, guard=20e-12):
    """Figures of the crossings between VDDA and VDDD.

    CLK_DIV at the self-test's top rate and at the ring's top rate; ARM's levels at the
    burst gate's input inverter; DOUT sampled by the kit flip-flop on VDDD; the offset
    and the switch gate levels of the injector that SIGN drives, each sign read over
    a window that ends a guard before SIGN's next edge, against 10 mV x VDDA / 1.2 V.
    """
    columns = ["ring_clk", "q2b", "clk_div", "dout", "dout_sampled", "arm", "armb", "sign",
               "inp", "inn", "source_inp_b", "source_inn_b", "sink_inp", "sink_inn",
               "ring_top", "q2b_top", "clk_div_top", "i_shift", "vdda", "vddd"]
    time, waves = load(path, columns)
    logic = float(np.median(waves["vddd"]))
    analog = float(np.median(waves["vdda"]))

    # clk_div at both rates; the top ring clock stops before the record ends
    main = divided_clock(time, waves["ring_clk"], waves["q2b"], waves["clk_div"],
                         analog, logic, start, least)
    top_edges = crossings(time, waves["ring_top"], analog / 2, -1)
    if len(top_edges) == 0:
        raise MeasureError("the top-rate ring clock never falls")
    halt = top_edges[-1]
    if time[-1] - halt < 1.5e-9:
        raise MeasureError("the record ends less than 1.5 ns after the top-rate ring clock stops")
    top = divided_clock(time, waves["ring_top"], waves["q2b_top"], waves["clk_div_top"],
                        analog, logic, start, least, stop=halt)
    quiet = time > halt + 1e-9
    static_na = -1e9 * float(np.mean(waves["i_shift"][quiet]))

    # arm at the burst gate's input inverter
    arm_high, arm_low = phases(time, waves["arm"], logic / 2, start)
    if len(arm_high) < least // 2 or len(arm_low) < least // 2:
        raise MeasureError(f"{len(arm_high)} high and {len(arm_low)} low ARM phases, "
                           f"at least {least // 2} of each wanted")
    arm_low_pct = 100 * max(settled(time, waves["armb"], a, b, np.max) for a, b in arm_high) / analog
    arm_high_pct = 100 * min(settled(time, waves["armb"], a, b, np.min) for a, b in arm_low) / analog

    # dout, launched on one CLK_DIV edge and sampled on the next
    edges = crossings(time, waves["clk_div"], logic / 2, +1)
    edges = edges[edges > start]
    at_edge = sample(time, waves["dout"], edges[:-1])
    captured = sample(time, waves["dout_sampled"], edges[:-1] + 0.9 * np.diff(edges))
    expected = at_edge > analog / 2
    if expected.all() or not expected.any():
        raise MeasureError("DOUT holds one level at every sampling edge")
    full = (at_edge < 0.1 * analog) | (at_edge > 0.9 * analog)
    wrong = ~full | ((captured > logic / 2) != expected)

    # sign into the injector, each phase read at its end
    sign_high, sign_low = phases(time, waves["sign"], logic / 2, start)
    if len(sign_high) < 2 or len(sign_low) < 2:
        raise MeasureError(f"{len(sign_high)} high and {len(sign_low)} low SIGN phases, at least 2 of each wanted")
    law = 10e-3 * analog / 1.2
    difference = waves["inp"] - waves["inn"]

    def level(name, end):
        return average(time, waves[name], end - guard - window, end - guard)

    errors = {+1: [], -1: []}
    lows, highs = [], []
    for polarity, spans in ((+1, sign_high), (-1, sign_low)):
        on = ("source_inp_b", "sink_inp") if polarity > 0 else ("source_inn_b", "sink_inn")
        off = ("sink_inn", "source_inn_b") if polarity > 0 else ("sink_inp", "source_inp_b")
        for _, end in spans:
            offset = polarity * average(time, difference, end - guard - window, end - guard)
            errors[polarity].append(100 * abs(offset - law) / law)
            lows += [level(name, end) for name in on]
            highs += [level(name, end) for name in off]

    return {"rate_ghz": main["ghz"],
            "clk_div_errors": main["errors"] + top["errors"],
            "clk_div_cycles": main["cycles"],
            "shifter_ps": main["shifter_ps"],
            "shifter_min_ps": min(main["shifter_min_ps"], top["shifter_min_ps"]),
            "shifter_fall_ps": main["shifter_fall_ps"],
            "duty_min_pct": min(main["duty_min_pct"], top["duty_min_pct"]),
            "duty_max_pct": max(main["duty_max_pct"], top["duty_max_pct"]),
            "clk_div_low_pct": max(main["low_pct"], top["low_pct"]),
            "clk_div_high_pct": min(main["high_pct"], top["high_pct"]),
            "top_ghz": top["ghz"],
            "top_errors": top["errors"],
            "top_cycles": top["cycles"],
            "top_shifter_ps": top["shifter_ps"],
            "top_duty_min_pct": top["duty_min_pct"],
            "top_duty_max_pct": top["duty_max_pct"],
            "shifter_static_na": static_na,
            "arm_low_pct": arm_low_pct,
            "arm_high_pct": arm_high_pct,
            "dout_wrong": int(np.count_nonzero(wrong)),
            "dout_captures": len(wrong),
            "sign_positive_law_pct": max(errors[+1]),
            "sign_negative_law_pct": max(errors[-1]),
            "switch_low_pct": 100 * max(lows) / analog,
            "switch_high_pct": 100 * min(highs) / analog}


def burst(folder, least_falls, codes=("low", "top")):
    """Figures of the burst bench over its records, one a ring code."""
    records = {code: burst_record(f"{folder}/burst_{code}.txt", least_falls) for code in codes}
    figures = {}
    everything = []
    for code, record in records.items():
        phases = record["phases"]
        everything += phases
        figures[f"{code}_min_pct"] = min(phases) if phases else 0.0
        figures[f"{code}_max_pct"] = max(phases) if phases else 100.0
        figures[f"{code}_ghz"] = record["ghz"]
    # a record with no full phase fails both phase rows, whatever the others passed
    passed = all(record["phases"] for record in records.values())
    figures.update({
        "phases_min_pct": min(everything) if passed else 0.0,
        "phases_max_pct": max(everything) if passed else 100.0,
        "extra_phases": sum(record["extra"] for record in records.values()),
        "missing_phases": sum(record["missing"] for record in records.values()),
        "falls": min(record["falls"] for record in records.values()),
        "arrival_gap_pct": max(record["gap_pct"] for record in records.values()),
        "hold_periods": max(record["hold"] for record in records.values()),
    })
    if "top" in records:
        figures["rate_ghz"] = records["top"]["ghz"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["burst", "channel", "crossing", "delay", "divider", "ring", "ring_top", "test_mode"])
    parser.add_argument("path")
    parser.add_argument("--rate", type=float)
    parser.add_argument("--bits", type=int)
    parser.add_argument("--skip", type=int, default=0)
    parser.add_argument("--start", type=float, default=2e-9)
    parser.add_argument("--edges", type=int, default=2, help="least DOUT edges in a delay record")
    parser.add_argument("--falls", type=int, default=8, help="least ARM falls in each burst record")
    parser.add_argument("--cycles", type=int, default=8, help="least CLK_DIV cycles of a divider record, or RING_CLK cycles of a ring_top record")
    args = parser.parse_args(argv)
    try:
        if args.kind == "channel":
            if args.rate is None or args.bits is None:
                raise MeasureError("channel needs --rate and --bits")
            figures = channel(args.path, args.rate, args.bits, args.skip, args.start)
        elif args.kind == "ring":
            figures = ring(args.path, args.start)
        elif args.kind == "divider":
            figures = divider(args.path, args.start, args.cycles)
        elif args.kind == "crossing":
            figures = crossing(args.path, args.start, args.cycles)
        elif args.kind == "burst":
            figures = burst(args.path, args.falls)
        elif args.kind == "ring_top":
            figures = ring_top(args.path, args.start, args.cycles)
        elif args.kind == "test_mode":
            figures = test_mode(args.path, args.start)
        else:
            figures = delay(args.path, args.edges, args.skip)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
