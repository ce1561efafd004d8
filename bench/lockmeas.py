"""Figures of the closed-loop lock run, from the waveforms that the lock deck writes."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, volts, level, rising=True):
    """Times at which volts crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise MeasureError("a waveform needs matching time and voltage vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    above = volts >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, volts, vdd):
    """Full rising edges: each passes from under 20 % to over 80 % of the supply."""
    volts = np.asarray(volts, dtype=float)
    low, high = 0.2 * vdd, 0.8 * vdd
    edges = []
    armed = False
    for t, v in zip(np.asarray(time, dtype=float), volts):
        if v <= low:
            armed = True
        elif v >= high and armed:
            edges.append(t)
            armed = False
    return np.asarray(edges)


def runt_pulses(time, volts, vdd):
    """Excursions that cross mid-supply but miss the far 20 % band: glitches that a full-edge count hides."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    low, high, mid = 0.2 * vdd, 0.8 * vdd, 0.5 * vdd
    count = 0
    state = None
    peak = None
    for v in volts:
        if v <= low:
            if state == "up" and peak is not None and peak < high:
                count += 1
            state, peak = "low", None
        elif v >= high:
            if state == "down" and peak is not None and peak > low:
                count += 1
            state, peak = "high", None
        elif state == "low" and v > mid:
            state, peak = "up", v
        elif state == "high" and v < mid:
            state, peak = "down", v
        elif state == "up":
            peak = max(peak, v)
        elif state == "down":
            peak = min(peak, v)
    return count


def odd_intervals(edges, period):
    """Intervals between successive full edges that are under half a period (a runt or an extra
    edge) or over 1.75 periods (a lost edge). A code step moves an edge by under half a period."""
    gaps = np.diff(np.sort(np.asarray(edges, dtype=float)))
    return int(np.sum(gaps < 0.5 * period) + np.sum(gaps > 1.75 * period))


def sample_bits(time, bits, at_times, vdd):
    """Binary words of logic levels sampled at the given times; bits are MSB first."""
    words = []
    for when in at_times:
        word = 0
        for wave in bits:
            level = np.interp(when, time, wave)
            word = (word << 1) | int(level > vdd / 2)
        words.append(word)
    return words


def gray_to_binary(gray):
    value = gray
    shift = gray >> 1
    while shift:
        value ^= shift
        shift >>= 1
    return value


def code_binary(word):
    """{coarse Gray, fine} as the logic drives it, to the binary code."""
    return (gray_to_binary(word >> 5) << 5) | (word & 31)


def frozen_error_ps(ph0_edges, ph360_edges, period, start, cycles=10):
    """Mean error of each 360-degree edge against the 0-degree edge it should meet, over the
    open-loop cycles after start, as a magnitude in ps."""
    ph0_edges = np.asarray(ph0_edges, dtype=float)
    ph360_edges = np.asarray(ph360_edges, dtype=float)
    zero = ph0_edges[ph0_edges >= start]
    if zero.size < cycles:
        raise MeasureError(f"only {zero.size} 0-degree edges after {start:.3e} s, {cycles} needed")
    if ph360_edges.size == 0:
        raise MeasureError("no 360-degree edge")
    errors = []
    for t0 in zero[:cycles]:
        nearest = ph360_edges[np.argmin(np.abs(ph360_edges - t0))]
        if abs(nearest - t0) > period / 4:
            raise MeasureError(f"no 360-degree edge within a quarter period of the 0-degree edge at {t0:.4e} s")
        errors.append(nearest - t0)
    return abs(float(np.mean(errors))) * 1e12


def mean_power_mw(time, current, vdd, start, stop):
    """Supply power over [start, stop], from the current into the supply's positive node."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"power window {start:.3e} to {stop:.3e} s lies outside the run")
    grid = np.linspace(start, stop, 4001)
    draw = np.interp(grid, time, current)
    return abs(float(np.trapezoid(draw, grid)) / (stop - start)) * vdd * 1e3


def settle_margin_ps(pd_edges, clock_edges):
    """Least time from a pd_late transition to the next logic clock edge."""
    pd_edges = np.sort(np.asarray(pd_edges, dtype=float))
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if clock_edges.size == 0:
        raise MeasureError("no logic clock edge")
    margins = []
    for t in pd_edges:
        later = clock_edges[clock_edges > t]
        if later.size:
            margins.append(later[0] - t)
    if not margins:
        raise MeasureError("pd_late never changed before a logic clock edge")
    return min(margins) * 1e12


def held_lock(lock_rises, lock_falls, freeze_time):
    """1 when lock rose before the freeze and did not fall between its last rise and the freeze."""
    rises = [t for t in lock_rises if t < freeze_time]
    if not rises:
        return 0
    last = rises[-1]
    falls = [t for t in lock_falls if last < t <= freeze_time]
    return 0 if falls else 1


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        head = handle.readline().split()
        if not head:
            raise MeasureError(f"{path} is empty")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as err:
            raise MeasureError(f"{path}: {err}") from err
    if data.shape[1] != len(head):
        raise MeasureError(f"{path}: {len(head)} names for {data.shape[1]} columns")
    missing = [name for name in names if name not in head]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return {name: data[:, head.index(name)] for name in head}


def update_errors_ps(ph0_edges, ph360_edges, clock_edges, period):
    """Signed 0 to 360 error (ps, positive when 360 is late) at the sampled edge of each update: the
    0-degree edge one period before each loop clock rise, where the gated samplers fire."""
    ph0_edges = np.asarray(ph0_edges, dtype=float)
    ph360_edges = np.asarray(ph360_edges, dtype=float)
    if ph0_edges.size == 0 or ph360_edges.size == 0:
        raise MeasureError("no 0 or 360-degree edge")
    errors = []
    for clock in np.asarray(clock_edges, dtype=float):
        target = clock - period
        zero = ph0_edges[np.argmin(np.abs(ph0_edges - target))]
        if abs(zero - target) > period / 2:
            errors.append(np.nan)
            continue
        nearest = ph360_edges[np.argmin(np.abs(ph360_edges - zero))]
        errors.append((nearest - zero) * 1e12 if abs(nearest - zero) <= period / 2 else np.nan)
    return np.array(errors)


def model_agreement(model_codes, tran_codes, model_errors, tran_errors, step_codes):
    """Code trajectory and edge error, model against transistors, in per cent.

    trajectory: RMS code difference over the updates both runs have, per code of the phase step.
    edge: RMS difference of the per-update 0 to 360 errors, per RMS transistor error."""
    count = min(len(model_codes), len(tran_codes), len(model_errors), len(tran_errors))
    if count < 3:
        raise MeasureError(f"only {count} updates to compare, 3 needed")
    if step_codes <= 0:
        raise MeasureError("the phase step must be at least one code")
    codes_m = np.asarray(model_codes[:count], dtype=float)
    codes_t = np.asarray(tran_codes[:count], dtype=float)
    errors_m = np.asarray(model_errors[:count], dtype=float)
    errors_t = np.asarray(tran_errors[:count], dtype=float)
    if not (np.all(np.isfinite(errors_m)) and np.all(np.isfinite(errors_t))):
        raise MeasureError("an update has no edge error")
    trajectory = 100 * np.sqrt(np.mean((codes_m - codes_t) ** 2)) / step_codes
    scale = np.sqrt(np.mean(errors_t ** 2))
    if scale == 0:
        raise MeasureError("the transistor run has no edge error to compare with")
    edge = 100 * np.sqrt(np.mean((errors_m - errors_t) ** 2)) / scale
    return float(trajectory), float(edge)
