"""Waveform reading and edge, window and state figures for the peripheral benches."""

import math
from pathlib import Path


class WaveError(ValueError):
    pass


def read_table(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    header = lines[0]
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise WaveError(f"{path} line {number}: {len(row)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in row]
        except ValueError as exc:
            raise WaveError(f"{path} line {number}: {exc}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path} line {number}: value not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns[header[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not increase")
    table = {"time": time}
    for name in header[1:]:
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        table[key] = columns[name]
    for name in names or []:
        if name not in table:
            raise WaveError(f"{path} has no vector {name}")
    return table


def crossings(time, value, level, edge):
    """Interpolated times at which value passes level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be rise or fall, not {edge!r}")
    if len(time) != len(value) or len(time) < 2:
        raise WaveError("time and value must be equal lists of two points or more")
    found = []
    for k in range(1, len(time)):
        before, after = value[k - 1] - level, value[k] - level
        if edge == "rise" and before < 0 <= after or edge == "fall" and before > 0 >= after:
            found.append(time[k - 1] + (time[k] - time[k - 1]) * before / (before - after))
    return found


def edge_after(edges, start):
    """The first edge at or after start."""
    for edge in edges:
        if edge >= start:
            return edge
    raise WaveError(f"no edge after {start:.4g}")


def window_margins(rise, fall, closing):
    """Setup and hold of a high window (rise to fall) around a closing clock edge."""
    if not rise < closing < fall:
        raise WaveError(f"window {rise:.4g} to {fall:.4g} does not hold the edge {closing:.4g}")
    return closing - rise, fall - closing


def windows_around(rises, falls, closings):
    """For each closing edge inside a high window, that window's setup and hold."""
    found = []
    for closing in closings:
        before = [edge for edge in rises if edge < closing]
        after = [edge for edge in falls if edge > closing]
        if not before or not after:
            continue
        rise, fall = before[-1], after[0]
        if any(rise < edge < closing for edge in falls):
            continue
        found.append(window_margins(rise, fall, closing))
    return found


def worst_margins(pairs):
    """Least setup and least hold over a list of (setup, hold) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise WaveError("no window to judge")
    return min(pair[0] for pair in pairs), min(pair[1] for pair in pairs)


def levels(time, value, times, vdd, band=0.25):
    """Logic levels at the given times; a value inside the middle band is an error."""
    result = []
    for when in times:
        if not time[0] <= when <= time[-1]:
            raise WaveError(f"time {when:.4g} outside the waveform")
        k = next(index for index, point in enumerate(time) if point >= when)
        if k == 0:
            sample = value[0]
        else:
            share = (when - time[k - 1]) / (time[k] - time[k - 1])
            sample = value[k - 1] + share * (value[k] - value[k - 1])
        if sample > (1 - band) * vdd:
            result.append(1)
        elif sample < band * vdd:
            result.append(0)
        else:
            raise WaveError(f"level {sample:.3f} V at {when:.4g} is neither 0 nor 1")
    return result


JOHNSON = [(1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1),
           (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1), (0, 0, 0, 0)]


def recovery(states, hold=8):
    """Clock edges before a state sequence enters the Johnson cycle and keeps to it."""
    states = [tuple(state) for state in states]
    for start, state in enumerate(states):
        if state not in JOHNSON:
            continue
        index = JOHNSON.index(state)
        tail = states[start:]
        if all(tail[k] == JOHNSON[(index + k) % 8] for k in range(len(tail))):
            if len(tail) < hold + 1:
                raise WaveError(f"only {len(tail)} states after entry, {hold + 1} needed")
            return start
        continue
    raise WaveError("the sequence never settles into the Johnson cycle")


def count_in(edges, start, stop):
    return sum(1 for edge in edges if start <= edge < stop)


def bisect_edge(decide, early, late, resolution, limit):
    """The edge time at which decide(time) changes from 1 (early) to 0 (late).

    Returns the final bracket (early, late); raises if the ends agree or the run limit is met.
    """
    if decide(early) != 1 or decide(late) != 0:
        raise WaveError("the bracket ends do not give 1 early and 0 late")
    runs = 2
    while late - early > resolution:
        if runs >= limit:
            raise WaveError(f"no bracket below {resolution:.3g} within {limit} runs")
        middle = 0.5 * (early + late)
        if decide(middle):
            early = middle
        else:
            late = middle
        runs += 1
    return early, late


def average(time, value, start, stop):
    """Mean of a piecewise-linear waveform from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"span {start:.4g} to {stop:.4g} outside the waveform")

    def at(when):
        k = next(index for index, point in enumerate(time) if point >= when)
        if k == 0:
            return value[0]
        share = (when - time[k - 1]) / (time[k] - time[k - 1])
        return value[k - 1] + share * (value[k] - value[k - 1])

    points = [(start, at(start))]
    points += [(t, v) for t, v in zip(time, value) if start < t < stop]
    points.append((stop, at(stop)))
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def transition_times(time, value, vdd):
    """Worst 10-90 % rise and 90-10 % fall times over every complete edge."""
    low, high = 0.1 * vdd, 0.9 * vdd
    rises, falls = [], []
    for start in crossings(time, value, low, "rise"):
        ends = [t for t in crossings(time, value, high, "rise") if t > start]
        if ends:
            rises.append(ends[0] - start)
    for start in crossings(time, value, high, "fall"):
        ends = [t for t in crossings(time, value, low, "fall") if t > start]
        if ends:
            falls.append(ends[0] - start)
    if not rises or not falls:
        raise WaveError("no complete rising and falling edge")
    return max(rises), max(falls)
