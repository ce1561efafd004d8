#!/usr/bin/env python3
"""Closed-loop lock run: stage table, preload, then the whole core with the logic in d_cosim."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import decks  # noqa: E402
import lockmeas as lm  # noqa: E402
import loopmodel  # noqa: E402
from detector import measure_detector  # noqa: E402

ROOT = common.ROOT
RTL_ORDER = ["drover_regs_pkg.sv", "drover_regs.sv", "drover_sync.sv", "drover_seq.sv", "drover_ctrl.sv"]

CODE_BITS = [f"d{i}" for i in range(8, -1, -1)]
VERNIER_BITS = [f"d{i}" for i in range(12, 8, -1)]

# bench settings
T_RESET = 2e-9
PCLK_PERIOD = 2.5e-9
UPDATES = 80
OPEN_CYCLES = 10
# transistor closed loop from TRACK: updates simulated at most, and loop clocks after LOCK rises
# that end it (two whole updates with LOCK held)
CLOSED_UPDATES = 16
CLOSED_AFTER_LOCK = 2
# the closed loop starts this many codes below the lock code
START_OFFSET = 2
# the lock code is taken this far inside its band, so that the closed loop never crosses a band edge
BAND_MARGIN = 2
# open-loop check: cycles with the line held, with codecap already at the code from the operating
# point, and cycles after the release before the measured ones
HOLD_CYCLES = 3
OPEN_SETTLE_CYCLES = 3
# line alone: cycles each code is held, the codes read around the line train's lock code, how
# many codes either side of the lock code the closed loop can visit, and runs at most
LINE_CYCLES = 2
LINE_WINDOW = (-4, 2)
VISITED = 2
LINE_ROUNDS = 3
# the line alone is held for one cycle and read from the first edge through lgate, which at ss read
# within 0.2 ps of the two edges after it at the same code
LINE_HOLD_CYCLES = 1
# a code that did not load reads as the code before it, so every step within a band must reach this
# share of the mean step
LINE_LEAST_STEP = 0.25


def parse_frequency(text):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([kMG]?)(?:Hz)?\s*", text)
    if not match:
        raise common.BenchError(f"cannot read frequency {text!r}")
    scale = {"": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


def build_model(folder, sources, top, timing=False, parameters=None):
    """Verilate a module into a d_cosim library in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    args = ["ngspice", "-b", "vlnggen", "--", "--top-module", top, "-Wno-fatal"]
    args += [f"-G{name}={value}" for name, value in (parameters or {}).items()]
    if timing:
        args += ["--timing", "-Wno-ZERODLY"]
    args += [str(s) for s in sources]
    proc = subprocess.run(args, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{top}.vlnggen.log").write_text(proc.stdout)
    # vlnggen names the library after the first .v file it is given
    first = next(Path(s) for s in sources if str(s).endswith(".v"))
    library = folder / f"{first.stem}.so"
    if proc.returncode != 0 or not library.exists() or "%Error" in proc.stdout:
        raise common.BenchError(f"vlnggen failed for {top}; see {folder / (top + '.vlnggen.log')}")
    return library


def logic_sources():
    rtl = ROOT / "rtl"
    missing = [name for name in RTL_ORDER if not (rtl / name).exists()]
    if missing:
        raise common.BenchError("logic sources missing: " + ", ".join(missing))
    waivers = sorted(rtl.glob("*.vlt"))
    return waivers + [rtl / name for name in RTL_ORDER] + [ROOT / "bench" / "cosim" / "drover_cosim.v"]


def lock_point(table, period, band):
    """Lock code (the longest code of the band whose line, four stages, fits in one period, kept
    BAND_MARGIN codes inside the band) and the closed loop's start code START_OFFSET below it."""
    codes = [code for code in table if code >> 5 == band]
    if not codes:
        raise common.BenchError(f"no code of band {band} measured")
    fitting = [code for code in codes if 4 * table[code] * 1e-9 <= period]
    if not fitting:
        raise common.BenchError(f"every measured code of band {band} is longer than one period")
    lock = max(fitting, key=lambda code: table[code])
    fine = min(max(lock & 31, START_OFFSET + BAND_MARGIN), 31 - BAND_MARGIN)
    lock = (band << 5) | fine
    return lock, lock - START_OFFSET


def near_bands(cor, period):
    """Bands whose estimated one-stage range, scaled and widened by ESTIMATE_SPREAD, holds a
    quarter period; the nearest end band if none does."""
    quarter = period / 4
    low = [decks.ESTIMATE_SCALE * decks.stage_estimate(cor, band << 5) for band in range(16)]
    high = [decks.ESTIMATE_SCALE * decks.stage_estimate(cor, (band << 5) | 31) for band in range(16)]
    hits = {band for band in range(16) if low[band] * (1 - decks.ESTIMATE_SPREAD) <= quarter
            <= high[band] * (1 + decks.ESTIMATE_SPREAD)}
    return hits or {0 if quarter < low[0] else 15}


def holding_bands(ends, period):
    """Measured bands whose fine range holds a quarter period."""
    quarter = period * 1e9 / 4
    return [band for band in range(16) if (band << 5) in ends and ((band << 5) | 31) in ends
            and ends[band << 5] <= quarter <= ends[(band << 5) | 31]]


# the widest overlap of neighbouring bands on the whole line table at tt is 19 codes
# (doc/stage_sweeps.rst); a neighbour is measured where it could overlap by up to MAX_OVERLAP
MAX_OVERLAP = 20


def bands_to_add(ends, period):
    """Bands still to measure: a neighbour of a band that holds a quarter period, where the
    neighbour could hold it deeper (within MAX_OVERLAP codes of the band's end, more than half of it
    past the end's fine position); every band left if no measured band holds it."""
    quarter = period * 1e9 / 4
    measured = {band for band in range(16) if (band << 5) in ends}
    holding = holding_bands(ends, period)
    if not holding:
        return set(range(16)) - measured
    more = set()
    for band in holding:
        low, high = ends[band << 5], ends[(band << 5) | 31]
        fine = 31 * (quarter - low) / (high - low)
        if fine < MAX_OVERLAP / 2 and band > 0:
            more.add(band - 1)
        if fine > 31 - MAX_OVERLAP / 2 and band < 15:
            more.add(band + 1)
    return more - measured


def line_ends(folder, period, cor):
    """The line (ns a stage, a quarter of the line) at fine 0 and 31 of the bands near one period,
    the share band's fine bits and the vernier unit at code 0, in one line train, and a second train
    for any neighbour that may hold the period deeper. Returns the band that holds the lock point
    deepest, every code of the bands read as decks.line_table spreads them, and the vernier unit
    (ns). The closed loop then reads the line on the core's own netlist at the codes near lock."""
    bands = near_bands(cor, period)
    points = {(band << 5 | fine, 0) for band in bands for fine in (0, 31)}
    points |= {(code, vernier) for code, vernier in decks.line_points() if code >> 5 == decks.SHARE_BAND}
    points |= {(0, 0), (0, 1)}
    reads = decks.line_train(sorted(points), folder / "near", cor)
    line = {code: delay for (code, vernier), delay in reads.items() if vernier == 0}
    more = bands_to_add({code: delay / 4 for code, delay in line.items()}, period)
    if more:
        extra = decks.line_train([(band << 5 | fine, 0) for band in sorted(more) for fine in (0, 31)],
                                 folder / "more", cor)
        line.update({code: delay for (code, _), delay in extra.items()})
    table = {code: delay / 4 for code, delay in decks.line_table(line).items()}
    band, _ = decks.band_position({code: line[code] / 4 for code in line if code & 31 in (0, 31)}, period)
    return band, table, reads[(0, 1)] - reads[(0, 0)]


def fit_core(table, lock, vernier_ns):
    """Per-stage figures of the behavioural core (fs), exact at the lock code and the code above it."""
    band, fine = lock >> 5, lock & 31
    bands = sorted(b for b in range(16) if (b << 5) in table)
    if len(bands) < 2:
        raise common.BenchError("the fit needs at least two band starts")
    cell = (table[bands[-1] << 5] - table[bands[0] << 5]) / (4 * (bands[-1] - bands[0]))
    if lock + 1 in table and (lock + 1) >> 5 == band:
        unit = (table[lock + 1] - table[lock]) / 4
    else:
        unit = (table[(band << 5) | 31] - table[band << 5]) / (4 * 31)
    base = table[lock] / 4 - band * cell - fine * unit
    if min(cell, unit, base) <= 0 or vernier_ns <= 0:
        raise common.BenchError(f"fit gave a non-positive figure: O {base} c {cell} u {unit} v {vernier_ns} ns")
    return {"O_FS": round(base * 1e6), "C_FS": round(cell * 1e6), "U_FS": round(unit * 1e6),
            "V_FS": round(vernier_ns * 1e6)}


def deck(cor, period, folder, logic_lib, behavioural=False, updates=UPDATES, step=None, code=None, preset=False):
    vdd = cor["vdd"]
    t_stop = decks.T_START + (updates * 8 + OPEN_CYCLES + 2) * period
    # the behavioural core has no analog timing to resolve; the transistors get the fine step
    step = period / 50 if behavioural else step or decks.time_step(period)
    lines = decks.bench_lines("* drover-phase closed-loop lock bench", cor, period, folder, not behavioural)
    outs = " ".join(f"d{i}" for i in range(13))
    line_pins = CODE_BITS + VERNIER_BITS + ["pd_en", "line_en"]
    if not behavioural:
        lines.append(f"xcore ref ph0 ph90 ph180 ph270 ph360 {' '.join(decks.LOGIC_IN)} {outs} pd_en line_en vdd 0 core")
        if code is not None:
            lines += decks.core_codecap_nodesets(code, 0, vdd)
    else:
        lines += [
            "* behavioural analog core, for debugging the logic, bridges and update timing",
            "aref [ref] [dref] sense",
            "acodein [" + " ".join(line_pins) + "] [" + " ".join("b" + n for n in line_pins) + "] sense",
            "abehavout [" + " ".join("b" + n for n in decks.LOGIC_IN + decks.PHASE_NAMES) + "] ["
            + " ".join(decks.LOGIC_IN + decks.PHASE_NAMES) + "] drive",
        ]
    lines += [
        "* logic pins: kit standard cells, bridges with set delays and edges",
        f".model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f".model drive dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p",
        f".model logic d_cosim simulation=\"{logic_lib}\" delay=300p",
    ]
    for name in decks.LOGIC_IN:
        lines.append(f"xin_{name} {name} 0 0 vddl vddl {name}_l sky130_fd_sc_hd__buf_2")
    # a preset run writes no register, so pclk stays low: its edges only add breakpoints, and one that
    # fell a rounding error away from another stopped a run with 'timestep too small'
    pclk = "0" if preset else f"pulse(0 {{vdd}} 0 100p 100p {PCLK_PERIOD / 2 - 100e-12} {PCLK_PERIOD})"
    lines += [
        f"vpclk pclk_a 0 {pclk}",
        f"vrst presetn_a 0 pwl(0 0 {T_RESET} 0 {T_RESET + 100e-12} {{vdd}})",
    ]
    sense_in = [f"{n}_l" for n in decks.LOGIC_IN] + ["pclk_a", "presetn_a"]
    sense_out = [f"l_{n}" for n in decks.LOGIC_IN] + ["l_pclk", "l_presetn"]
    lines.append(f"asense [{' '.join(sense_in)}] [{' '.join(sense_out)}] sense")
    logic_out = [f"q_{n}" for n in line_pins] + ["q_lock", "q_fail", "q_done"]
    if not behavioural:
        lines.append(f"alogic [{' '.join(sense_out)}] [{' '.join(logic_out)}] logic")
    else:
        behav_in = ["dref"] + ["b" + n for n in line_pins]
        behav_out = ["b" + n for n in decks.LOGIC_IN + decks.PHASE_NAMES]
        lines.append(f"alogic [{' '.join(sense_out + behav_in)}] [{' '.join(logic_out + behav_out)}] logic")
    pins = [f"{n}_a" for n in line_pins] + ["lock", "fail", "done"]
    lines.append(f"adrive [{' '.join(logic_out)}] [{' '.join(pins)}] drive")
    for name in line_pins:
        lines.append(f"xout_{name} {name}_a 0 0 vddl vddl {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "rlock lock 0 1meg",
        "rfail fail 0 1meg",
        "rdone done 0 1meg",
        ".option method=trap",
        f".tran {step} {t_stop} 0 {step}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when v(done) > {vdd / 2}",
    ]
    if not behavioural:
        # ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices, which made the closed loop
        # several times slower than the same core without them; the step limit holds the timing
        lines.append("set xtrtol=7")
    lines += decks.saved_run("waves.txt", ["ref"] + decks.PHASE_NAMES
                             + ["clk_loop_l", "pd_late", "lock", "fail", "pd_en", "line_en", "done"]
                             + [f"{n}_a" for n in CODE_BITS + VERNIER_BITS])
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse(table, cor, period):
    vdd = cor["vdd"]
    t = table["time"]
    clock = lm.crossings(t, table["v(clk_loop_l)"], vdd / 2)
    pd = np.concatenate([lm.crossings(t, table["v(pd_late)"], vdd / 2, rising=r) for r in (True, False)])
    freeze = lm.crossings(t, table["v(pd_en)"], vdd / 2, rising=False)
    if freeze.size == 0:
        raise common.BenchError("the loop never froze within the run")
    t_freeze = freeze[-1]
    lock_rise = lm.crossings(t, table["v(lock)"], vdd / 2)
    lock_fall = lm.crossings(t, table["v(lock)"], vdd / 2, rising=False)
    locked = lm.held_lock(lock_rise, lock_fall, t_freeze)
    ph0 = lm.crossings(t, table["v(ph0)"], vdd / 2)
    ph360 = lm.crossings(t, table["v(ph360)"], vdd / 2)
    # the frozen code reaches the line at the next load edge, at most eight cycles later
    open_start = t_freeze + 9 * period
    if open_start + OPEN_CYCLES * period > t[-1]:
        raise common.BenchError("the run ended before ten open-loop cycles after the freeze")
    error = lm.frozen_error_ps(ph0, ph360, period, open_start, OPEN_CYCLES)
    closed_stop = t_freeze - period
    closed_mw = lm.mean_power_mw(t, table["i(vdd)"], vdd, closed_stop - 16 * 8 * period, closed_stop)
    open_mw = lm.mean_power_mw(t, table["i(vdd)"], vdd, open_start, open_start + OPEN_CYCLES * period)
    active = t_freeze
    margin = pd_settle_margin_ps(pd[pd < active], clock)
    start = lock_rise[0] - 40 * 8 * period if lock_rise.size else decks.T_START
    start = max(start, T_RESET + 16 * period)
    keep = t > start
    counts = {"ref": int(lm.rising_edges(t[keep], table["v(ref)"][keep], vdd).size)}
    odd, runts = phase_faults(table, keep, vdd, period, counts)
    codes = lm.sample_bits(t, [table[f"v({n}_a)"] for n in CODE_BITS], clock + period, vdd)
    verniers = lm.sample_bits(t, [table[f"v({n}_a)"] for n in VERNIER_BITS], clock + period, vdd)
    figures = {
        "locked": locked,
        "frozen_error_ps": error,
        "closed_core_mw": closed_mw,
        "open_core_mw": open_mw,
        "pd_settle_margin_ps": margin,
        "lock_cycles_from_start": (lock_rise[0] - decks.T_START) / period if lock_rise.size else -1,
        "freeze_cycles_from_start": (t_freeze - decks.T_START) / period,
        "odd_edge_intervals": odd,
        "runt_pulses": runts,
        "frozen_code": lm.code_binary(codes[-1]),
        "frozen_vernier_bits": verniers[-1],
    }
    return figures, counts, [lm.code_binary(c) for c in codes]


def phase_faults(table, keep, vdd, period, counts=None):
    """Odd edge intervals and runt pulses over the five phase outputs where keep is set; counts, when
    given, gains each phase's rising edge count."""
    t = table["time"][keep]
    odd = runts = 0
    for name in decks.PHASE_NAMES:
        volts = table[f"v({name})"][keep]
        edges = lm.rising_edges(t, volts, vdd)
        if counts is not None:
            counts[name] = int(edges.size)
        odd += lm.odd_intervals(edges, period)
        runts += lm.runt_pulses(t, volts, vdd)
    return odd, runts


def check_deck(cor, period, code, vernier, folder, stop, step=None):
    """Transistors alone at a fixed code and vernier, through kit buffers, with the line held for
    the first cycles and pd_en low, as FROZEN holds it, so dgate and the samplers stop (DR63)."""
    vdd = cor["vdd"]
    core = [f"xcore ref ph0 ph90 ph180 ph270 ph360 {' '.join(decks.LOGIC_IN)} "
            + " ".join(f"d{i}" for i in range(13)) + " pd_en line_en vdd 0 core"]
    values = [f"{level * vdd:g}" for level in decks.code_bits(code, vernier)]
    step = step or decks.time_step(period)
    return decks.driven_core("* drover-phase open-loop check: transistors alone at a fixed code", cor, period, folder,
                             core, code, vernier, values, decks.T_START + HOLD_CYCLES * period, step, stop, "check.txt",
                             ["ref"] + decks.PHASE_NAMES + ["clk_loop_l", "pd_late"], pd_en=False)


def reversals(codes):
    """Indices of the codes at which the direction of the code changes."""
    found = []
    direction = 0
    for index in range(1, len(codes)):
        step = codes[index] - codes[index - 1]
        if step == 0:
            continue
        if direction and (step > 0) != (direction > 0):
            found.append(index - 1)
        direction = step
    return found


def analyse_closed(table, cor, period, start):
    """The transistor closed loop from TRACK: the code and 0 to 360 error of each update from the
    first that reads the start code, the declared lock and how long it held, and the edges."""
    vdd = cor["vdd"]
    t = table["time"]
    clock = lm.crossings(t, table["v(clk_loop_l)"], vdd / 2)
    release = lm.crossings(t, table["v(line_en)"], vdd / 2)
    if release.size == 0:
        raise common.BenchError("the logic never released the line")
    codes = [lm.code_binary(c) for c in
             lm.sample_bits(t, [table[f"v({n}_a)"] for n in CODE_BITS], clock + period, vdd)]
    ph0 = lm.crossings(t, table["v(ph0)"], vdd / 2)
    ph360 = lm.crossings(t, table["v(ph360)"], vdd / 2)
    # the code registered at one loop clock is sampled one period before the next
    errors = lm.update_errors_ps(ph0, ph360, clock[1:], period)
    codes = codes[:len(errors)]
    if start not in codes:
        raise common.BenchError(f"no update read the start code {start}")
    first = codes.index(start)
    codes, errors = codes[first:], list(errors[first:])

    # lock must rise once and stay up over at least two whole updates to the end of the run
    rises = lm.crossings(t, table["v(lock)"], vdd / 2)
    falls = lm.crossings(t, table["v(lock)"], vdd / 2, rising=False)
    held_updates = 0
    lock_update = -1
    if rises.size:
        later = falls[falls > rises[-1]]
        if later.size == 0:
            held_updates = int(np.sum(clock > rises[-1]))
            lock_update = int(np.sum(clock[first + 1:] < rises[-1]))

    # the edges are counted from two cycles after the release, once the held level has left the line
    odd, runts = phase_faults(table, t > release[-1] + 2 * period, vdd, period)
    pd = np.concatenate([lm.crossings(t, table["v(pd_late)"], vdd / 2, rising=r) for r in (True, False)])
    last = clock[clock < t[-1]]
    power = lm.mean_power_mw(t, table["i(vdd)"], vdd, last[-3], last[-1]) if last.size >= 3 else float("nan")
    figures = {
        "closed_locked": int(held_updates >= 2 and odd == 0 and runts == 0),
        "closed_lock_update": lock_update,
        "closed_held_updates": held_updates,
        "closed_reversals": len(reversals(codes)),
        "closed_odd_edge_intervals": odd,
        "closed_runt_pulses": runts,
        "closed_core_mw": power,
        "pd_settle_margin_ps": pd_settle_margin_ps(pd, clock),
    }
    return figures, codes, errors


def line_residual_ps(table, line):
    """Mean of the line read on its own (the core's netlist) less the line train's table, kept a
    quarter a code, over the codes that both hold (ps)."""
    pairs = [line[code] - 4 * table[code] for code in line if code in table]
    if not pairs:
        raise common.BenchError("no code of the line-alone read is in the line train's table")
    return float(np.mean(pairs)) * 1e3


def model_line(table, line):
    """The model's line (ns) near lock: the line train's table moved by the line-alone residual,
    with the line-alone reads in place wherever they exist."""
    residual = line_residual_ps(table, line) * 1e-3
    return {**{code: 4 * delay + residual for code, delay in table.items()}, **line}


def pd_settle_margin_ps(pd_edges, clock_edges):
    """Least time from a pd_late transition to the next loop clock; a pd_late that never moved has
    no margin to give."""
    if len(pd_edges) == 0:
        raise common.BenchError("pd_late never moved, so it has no settling margin")
    try:
        return lm.settle_margin_ps(pd_edges, clock_edges)
    except lm.MeasureError as error:
        raise common.BenchError(f"pd_late settling margin: {error}") from None


def settle(cor, period, start, folder, parameters):
    """The logic in d_cosim around the behavioural core fitted to this corner, from TRACK at the
    start code through the freeze."""
    cosim = ROOT / "bench" / "cosim"
    sources = logic_sources()[:-1] + [cosim / "drover_cosim.v", cosim / "behav_analog.v", cosim / "drover_behav.v"]
    parameters = dict(parameters, PRELOAD=start, PRELOAD_EN=1, PRESET=1)
    logic_lib = build_model(folder, sources, "drover_behav", timing=True, parameters=parameters)
    decks.std_cells(folder)
    common.run_ngspice(deck(cor, period, folder, logic_lib, behavioural=True), folder, "lock")
    waves = lm.read_table(folder / "waves.txt", ["v(ph0)", "v(ph360)", "v(pd_en)", "i(vdd)"])
    result, counts, codes = analyse(waves, cor, period)
    (folder / "codes.txt").write_text("\n".join(str(c) for c in codes) + "\n")
    return result


def closed_loop(cor, period, start, folder, step=decks.CLOSED_STEP):
    """Every block on transistors with the logic in d_cosim, from TRACK at the start code to two
    updates after LOCK."""
    parameters = {"PRELOAD": start, "PRELOAD_EN": 1, "STOP_AFTER_LOCK": CLOSED_AFTER_LOCK, "PRESET": 1}
    logic_lib = build_model(folder, logic_sources(), "drover_cosim", parameters=parameters)
    decks.std_cells(folder)
    common.run_ngspice(deck(cor, period, folder, logic_lib, updates=CLOSED_UPDATES, step=step, code=start,
                            preset=True), folder, "lock")
    return lm.read_table(folder / "waves.txt", ["v(ph0)", "v(ph360)", "v(line_en)", "v(lock)", "i(vdd)"])


def model_trajectory(path, start):
    """Codes in the line and their 0 to 360 errors from the model's track case, one row per update
    from the first reading after the release."""
    rows = []
    with open(path) as handle:
        head = handle.readline().split()
        for line in handle:
            parts = line.split()
            if len(parts) != len(head):
                raise common.BenchError(f"{path}: row {line.strip()!r} does not match its heading")
            rows.append(dict(zip(head, parts)))
    release = next((index for index, row in enumerate(rows) if row["state"] == "TRACK"), None)
    if release is None or release + 1 >= len(rows):
        raise common.BenchError(f"{path}: the model never released the line")
    after = rows[release + 1:]
    if int(after[0]["line_code"]) != start:
        raise common.BenchError(f"{path}: the first reading is at code {after[0]['line_code']}, not the start code")
    return [int(row["line_code"]) for row in after], [float(row["error_ps"]) for row in after]


def loop_model_parameters(cor, folder, line, fit, duties, period, detector):
    """The model's parameters at this corner: the line measured near lock, the rest of the table from
    the fitted stage figures, the detector's offset and gate delay (detector.measure_detector), and
    the tap duties."""
    folder.mkdir(parents=True, exist_ok=True)
    cell, unit, base = fit["C_FS"] * 1e-6, fit["U_FS"] * 1e-6, fit["O_FS"] * 1e-6
    full = {code: line.get(code, 4 * (base + (code >> 5) * cell + (code & 31) * unit)) for code in range(512)}
    text = loopmodel.format_params(cor["name"], full, fit["V_FS"] * 1e-3, detector["offset_ps"],
                                   detector["gate_delay_ps"], duties, 0.5, period * 1e12)
    return text, detector


def compare_with_model(text, period, start, lock, folder, codes, errors):
    """The loop model from the same start code with this corner's parameters, against the transistor
    closed loop, update by update."""
    params = folder / "params.txt"
    params.write_text(text)
    binary = Path(os.environ.get("MODEL_BIN") or ROOT / "build" / "model").resolve()
    loopmodel.build(binary)
    trajectory = folder / "trajectory.txt"
    code, output = loopmodel.run(binary / "model", ["--params", params, "--case", "track", "--preload", start,
                                                    "--fref", f"{1 / period:.6f}", "--out", trajectory],
                                 folder / "model.log")
    if not trajectory.exists():
        raise common.BenchError(f"the model wrote no trajectory (exit {code})")
    model_codes, model_errors = model_trajectory(trajectory, start)
    first = next((index for index, error in enumerate(errors) if np.isfinite(error)), None)
    if first is None:
        raise common.BenchError("no transistor update has a 0 to 360 error")
    tran_codes, tran_errors = codes[first:], errors[first:]
    count = min(len(tran_codes), len(model_codes))
    trajectory_pct, edge_pct = lm.model_agreement(model_codes[:count], tran_codes[:count],
                                                  model_errors[:count], tran_errors[:count],
                                                  max(abs(start - lock), 1))
    with open(folder / "compare.csv", "w") as out:
        out.write("update,model_code,transistor_code,model_error_ps,transistor_error_ps\n")
        for index in range(count):
            out.write(f"{index},{model_codes[index]},{tran_codes[index]},{model_errors[index]:.3f},"
                      f"{tran_errors[index]:.3f}\n")
    return {"trajectory_pct": trajectory_pct, "edge_pct": edge_pct, "compared_updates": count}


def main():
    parser = argparse.ArgumentParser()
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--behavioural", action="store_true", help="whole loop with the behavioural core only")
    mode.add_argument("--full", action="store_true", help="whole loop on transistors to the freeze (hours)")
    parser.add_argument("--open-code", type=int, help="only the open-loop error at this code")
    parser.add_argument("--open-vernier", type=int, default=0, help="vernier bits with --open-code")
    parser.add_argument("--step-ps", type=float, help="largest time step of the transistor run")
    parser.add_argument("--start-code", type=int, help="only the closed loop, from TRACK at this code")
    parser.add_argument("--line-codes", type=int, nargs="+", help="only the line alone at these codes")
    args = parser.parse_args()
    cor = common.corner()
    fref = parse_frequency(os.environ.get("FREF", "600M"))
    period = 1.0 / fref
    name = "lock-behav" if args.behavioural else "lock-full" if args.full else "lock"
    folder = common.workdir(name) / f"{fref / 1e6:g}MHz"
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    clock = decks.Clock()

    if args.open_code is not None:
        step = (args.step_ps or decks.MAX_STEP * 1e12) * 1e-12
        folder = folder / f"open{args.open_code}_{args.open_vernier}_{step * 1e12:g}ps"
        check = open_check(cor, period, args.open_code, args.open_vernier, folder, step)
        print(f"open_code = {args.open_code}")
        print(f"open_vernier_bits = {args.open_vernier}")
        print(f"step_ps = {step * 1e12:g}")
        print(f"open_error_ps = {check['frozen_error_ps']:.6g}")
        for key, value in check.items():
            if key.startswith("quad_"):
                print(f"{key} = {value:.6g}")
        return 0

    if args.line_codes:
        step = (args.step_ps or decks.CLOSED_STEP * 1e12) * 1e-12
        phase(f"line alone at codes {' '.join(str(code) for code in args.line_codes)}, {step * 1e12:g} ps step")
        line = line_alone(cor, period, args.line_codes, folder / "line", step)
        clock.lap("line")
        print("line alone, ps: " + ", ".join(f"{code} {line[code] * 1e3:.1f}" for code in args.line_codes))
        return decks.report(figures, clock)

    if args.start_code is not None and not args.full:
        step = (args.step_ps or decks.CLOSED_STEP * 1e12) * 1e-12
        phase(f"closed loop on transistors from TRACK at code {args.start_code}, {step * 1e12:g} ps step")
        waves = closed_loop(cor, period, args.start_code, folder / f"closed{args.start_code}", step)
        closed, codes, errors = analyse_closed(waves, cor, period, args.start_code)
        figures.update(closed)
        clock.lap("closed")
        print("closed-loop codes: " + " ".join(str(code) for code in codes))
        print("closed-loop errors, ps: " + " ".join(f"{error:.1f}" for error in errors))
        return decks.report(figures, clock)

    if args.behavioural:
        phase("settling run: logic in d_cosim, behavioural core")
        result = settle(cor, period, 3 * 32 + 6, folder / "settle", {})
        figures.update({f"settle_{key}": value for key, value in result.items()
                        if key not in ("closed_core_mw", "open_core_mw")})
        figures["locked"] = result["locked"]
        figures["behavioural_frozen_error_ps"] = result["frozen_error_ps"]
        return decks.report(figures)

    if args.full and args.start_code is not None:
        figures["start_code"] = args.start_code
        return full_loop(cor, period, args.start_code, folder, figures, clock)

    if args.full:
        phase("line train at the band ends near one period")
        band, table, _ = line_ends(folder / "table", period, cor)
        lock, start = lock_point(table, period, band)
        figures["start_code"] = start
        clock.lap("table")
        return full_loop(cor, period, start, folder, figures, clock)

    # the detector's runs need nothing of the others, so they take a slot of the pool beside them;
    # their CPU counts in the phase that is running when they end
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    detector_run = pool.submit(measure_detector, folder / "model" / "detector", cor)
    try:
        return lock_runs(cor, period, folder, figures, clock, detector_run)
    finally:
        pool.shutdown(wait=True)


def lock_runs(cor, period, folder, figures, clock, detector_run):
    """The line train near one period, the line alone, the settling run, the closed loop, the open-loop check
    and the loop model. The model and the settling core take block figures only, so that the closed
    loop's readings are compared with them and never fitted."""
    phase("line train at the band ends near one period")
    band, table, vernier_ns = line_ends(folder / "table", period, cor)
    with open(folder / "train_bands.csv", "w") as out:
        out.write("code,line_ns\n")
        for code in sorted(table):
            out.write(f"{code},{4 * table[code]:.6f}\n")
    figures["table_lock_code"] = lock_point(table, period, band)[0]
    figures["stage_vernier_ps"] = vernier_ns * 1e3
    clock.lap("table")

    phase("line alone near the table's lock code, open loop, the code held by codecap")
    line, lock, start, runs = read_line(cor, period, folder, table, band)
    with open(folder / "line_alone.csv", "w") as out:
        out.write("code,line_ns,train_ns\n")
        for code in sorted(line):
            out.write(f"{code},{line[code]:.6f},{4 * table[code]:.6f}\n" if code in table
                      else f"{code},{line[code]:.6f},\n")
    print("line alone, ps: " + ", ".join(f"{code} {line[code] * 1e3:.1f}" for code in sorted(line)))
    figures["line_lock_code"] = lock
    figures["start_code"] = start
    figures["line_codes_read"] = len(line)
    figures["line_first_code"] = min(line)
    figures["line_last_code"] = max(line)
    figures["line_residual_ps"] = line_residual_ps(table, line)
    figures["line_runs"] = runs
    blocks = model_line(table, line)
    clock.lap("line")

    phase("settling run: logic in d_cosim around the core fitted to the block figures")
    parameters = fit_core(blocks, lock, vernier_ns)
    result = settle(cor, period, start, folder / "settle", parameters)
    figures.update({f"settle_{key}": value for key, value in result.items()
                    if key not in ("closed_core_mw", "open_core_mw")})
    for key, value in parameters.items():
        figures[f"fit_{key.lower()}"] = value
    clock.lap("settle")

    phase(f"closed loop on transistors from TRACK at code {start}, {decks.CLOSED_STEP * 1e12:g} ps step")
    waves = closed_loop(cor, period, start, folder / "closed")
    closed, codes, errors = analyse_closed(waves, cor, period, start)
    figures.update(closed)
    with open(folder / "closed_trajectory.csv", "w") as out:
        out.write("update,code,error_ps\n")
        for index, (code, error) in enumerate(zip(codes, errors)):
            out.write(f"{index},{code},{error:.3f}\n")
    clock.lap("closed")

    frozen, vernier = result["frozen_code"], result["frozen_vernier_bits"]
    phase(f"open loop on transistors at the frozen code {frozen}, vernier bits {vernier:04b}")
    check = open_check(cor, period, frozen, vernier, folder / "open")
    figures.update({key: value for key, value in check.items() if key != "duties"})
    clock.lap("open")

    phase("loop model from the same start code, against the closed loop")
    detector = detector_run.result()
    text, detector = loop_model_parameters(cor, folder / "model", blocks, parameters, check["duties"], period,
                                           detector)
    figures["detector_offset_ps"] = detector["offset_ps"]
    figures["detector_gate_delay_ps"] = detector["gate_delay_ps"]
    figures.update(compare_with_model(text, period, start, lock, folder / "model", codes, errors))
    clock.lap("model")

    figures["locked"] = int(closed["closed_locked"] == 1 and check["check_odd_edge_intervals"] == 0
                            and check["check_runt_pulses"] == 0)
    return decks.report(figures, clock)


def full_loop(cor, period, start, folder, figures, clock):
    """The whole loop on transistors, from a PRELOAD activation at the start code through the freeze."""
    phase(f"whole loop on transistors, preload activation at code {start} to the freeze")
    parameters = {"PRELOAD": start, "PRELOAD_EN": 1}
    logic_lib = build_model(folder, logic_sources(), "drover_cosim", parameters=parameters)
    decks.std_cells(folder)
    common.run_ngspice(deck(cor, period, folder, logic_lib), folder, "lock")
    waves = lm.read_table(folder / "waves.txt", ["v(ph0)", "v(ph360)", "v(pd_en)", "i(vdd)"])
    result, counts, codes = analyse(waves, cor, period)
    figures.update(result)
    (folder / "codes.txt").write_text("\n".join(str(code) for code in codes) + "\n")
    clock.lap("full")
    return decks.report(figures, clock)


def quad_nominal(ph0_edges, edges, period, start, cycles=OPEN_CYCLES):
    """Spacing figures of the open-loop cycles from start, each spacing against a quarter of the
    measured 0-to-360 delay."""
    zero = np.asarray(ph0_edges, dtype=float)
    zero = zero[zero > start][:cycles]
    if zero.size < cycles:
        raise common.BenchError(f"only {zero.size} 0-degree edges after {start:.3e} s, {cycles} needed")
    spacings, delay, errors, worst = decks.quadrature([decks.edge_through_line(edge, edges, period) for edge in zero])
    figures = {}
    for name, spacing, error in zip(decks.PHASE_NAMES[1:], spacings, errors):
        figures[f"quad_spacing_{name[2:]}_ps"] = spacing
        figures[f"quad_error_{name[2:]}_ps"] = error
    figures["quad_delay_ps"] = delay
    figures["quad_nominal_ps"] = worst
    return figures


def open_check(cor, period, code, vernier, folder, step=None):
    """Ten open-loop cycles on transistors at a code: error, power, tap duties and edge counts."""
    folder.mkdir(parents=True, exist_ok=True)
    decks.std_cells(folder)
    start = decks.T_START + (HOLD_CYCLES + OPEN_SETTLE_CYCLES) * period
    stop = start + (OPEN_CYCLES + 1) * period
    common.run_ngspice(check_deck(cor, period, code, vernier, folder, stop, step), folder, "check")
    table = lm.read_table(folder / "check.txt", ["v(ph0)", "v(ph360)", "i(vdd)"])
    vdd = cor["vdd"]
    t = table["time"]
    edges = decks.phase_edges(table, vdd)
    ph0, ph360 = edges["ph0"], edges["ph360"]
    odd, runts = phase_faults(table, t > decks.T_START + (HOLD_CYCLES + 1) * period, vdd, period)
    signed = lm.update_errors_ps(ph0, ph360, ph0[(ph0 > start)][:OPEN_CYCLES] + period, period)
    duties = {name: decks.high_fraction(t, table[f"v({name})"], vdd / 2, start, stop) for name in decks.PHASE_NAMES}
    return {
        **quad_nominal(ph0, edges, period, start),
        "frozen_error_ps": lm.frozen_error_ps(ph0, ph360, period, start, OPEN_CYCLES),
        "check_signed_error_ps": float(np.mean(signed)),
        "open_core_mw": lm.mean_power_mw(t, table["i(vdd)"], vdd, start, start + OPEN_CYCLES * period),
        "check_odd_edge_intervals": odd,
        "check_runt_pulses": runts,
        "duties": duties,
    }


def line_schedule(codes, period):
    """Reference edge read at each code, and the times at which the code pins change. A code
    reaches codecap's pins in the low half before the edge that loads it, and the edge after that
    load is the first to cross the whole line at the code. The loading edge itself is never read,
    because the stages behind it switch while it is still in the line (10 ps short on the step from
    fine 15 to 16 at ss)."""
    first = LINE_HOLD_CYCLES + 2
    reads = {code: first + LINE_CYCLES * index for index, code in enumerate(codes)}
    changes = [(0.0, codes[0])]
    changes += [(decks.T_START + (reads[code] - 1.4) * period, code) for code in codes[1:]]
    return reads, changes


def line_deck(cor, period, folder, codes, step):
    """The core without its logic, open loop, the line released after LINE_HOLD_CYCLES and the code
    pins stepping through codes, through the kit buffers that the logic drives them with."""
    vdd = cor["vdd"]
    reads, changes = line_schedule(codes, period)
    stop = decks.T_START + (max(reads.values()) + 1.75) * period
    core = [f".include {decks.open_core(folder)}",
            f"xcore ref ph0 ph90 ph180 ph270 ph360 {' '.join(decks.LOGIC_IN)} "
            + " ".join(f"d{i}" for i in range(13)) + " pd_en line_en vdd 0 core_open"]

    levels = [decks.code_bits(code, 0) for _, code in changes]
    values = []
    for bit in range(13):
        points = [f"0 {levels[0][bit] * vdd:g}"]
        for (when, _), before, after in zip(changes[1:], levels, levels[1:]):
            points.append(f"{when:.6g} {before[bit] * vdd:g} {when + 100e-12:.6g} {after[bit] * vdd:g}")
        values.append(f"pwl({' '.join(points)})")

    text = decks.driven_core("* drover-phase line alone: the core without its logic, a code every few cycles", cor,
                             period, folder, core, codes[0], 0, values, decks.T_START + LINE_HOLD_CYCLES * period,
                             step, stop, "line.txt", ["ref", "ph0", "ph360"])
    return text, reads


def line_reads(table, vdd, period, reads):
    """Line delay (ns) of each code, from the 0-degree edge of its read cycle to the 360-degree edge
    nearest one period later."""
    t = table["time"]
    ph0 = lm.crossings(t, table["v(ph0)"], vdd / 2)
    ph360 = lm.crossings(t, table["v(ph360)"], vdd / 2)
    if ph360.size == 0:
        raise common.BenchError("the line alone gave no 360-degree edge")
    line = {}
    for code, edge in reads.items():
        begin = decks.T_START + edge * period
        zero = ph0[(ph0 > begin) & (ph0 <= begin + period)]
        if zero.size != 1:
            raise common.BenchError(f"{zero.size} 0-degree edges in reference cycle {edge} (code {code})")
        delay = ph360[np.argmin(np.abs(ph360 - zero[0] - period))] - zero[0]
        if not 0.5 * period < delay < 1.5 * period:
            raise common.BenchError(f"no 360-degree edge within half a period of one period after the "
                                    f"0-degree edge of reference cycle {edge} (code {code})")
        line[code] = delay * 1e9
    steps = {code: line[code + 1] - line[code] for code in line
             if code + 1 in line and (code + 1) >> 5 == code >> 5}
    if steps:
        mean = float(np.mean(list(steps.values())))
        short = [code for code, step in steps.items() if step < LINE_LEAST_STEP * mean]
        if mean <= 0 or short:
            codes = ", ".join(str(code + 1) for code in short)
            raise common.BenchError(f"the line alone did not step at code {codes} (mean step {mean * 1e3:.1f} ps)")
    return line


def line_alone(cor, period, codes, folder, step=decks.CLOSED_STEP):
    """The line on its own at each code (ns), in one run at the closed loop's step, so that the model
    meets the closed loop's own step error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks.std_cells(folder)
    text, reads = line_deck(cor, period, folder, codes, step)
    common.run_ngspice(text, folder, "line")
    table = lm.read_table(folder / "line.txt", ["v(ph0)", "v(ph360)"])
    return line_reads(table, cor["vdd"], period, reads)


def line_codes_wanted(line, period, band, guess):
    """Codes still to read on the line alone: the window around the table's lock code at first,
    then every code within VISITED of the lock code that the reads so far give."""
    if not line:
        return [guess + offset for offset in range(LINE_WINDOW[0], LINE_WINDOW[1] + 1)
                if 0 <= guess + offset < 512]
    lock, _ = lock_point({code: delay / 4 for code, delay in line.items()}, period, band)
    return [code for code in range(lock - VISITED, lock + VISITED + 1)
            if 0 <= code < 512 and code not in line]


def read_line(cor, period, folder, table, band):
    """The line alone near lock ({code: ns}), the lock code and start code that it gives, and the
    runs that it took."""
    guess, _ = lock_point(table, period, band)
    line = {}
    runs = 0
    while runs < LINE_ROUNDS:
        wanted = line_codes_wanted(line, period, band, guess)
        if not wanted:
            break
        line.update(line_alone(cor, period, wanted, folder / f"line{runs}"))
        runs += 1
    if line_codes_wanted(line, period, band, guess):
        raise common.BenchError(f"the line alone still lacks codes near lock after {LINE_ROUNDS} runs")
    lock, start = lock_point({code: delay / 4 for code, delay in line.items()}, period, band)
    return line, lock, start, runs


def phase(text):
    print(f"lock bench: {text}", file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (common.BenchError, lm.MeasureError) as err:
        print(f"lock bench failed: {err}", file=sys.stderr)
        sys.exit(1)
