#!/usr/bin/env python3
"""Closed-loop lock run: stage table, preload, then the whole core with the logic in d_cosim."""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import lockmeas as lm  # noqa: E402

ROOT = common.ROOT
STD_CELLS = common.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
RTL_ORDER = ["drover_regs_pkg.sv", "drover_regs.sv", "drover_sync.sv", "drover_seq.sv", "drover_ctrl.sv"]

LOGIC_IN = ["clk_loop", "pd_late", "h90", "h270", "t90", "t270"]
PHASES = ["ph0", "ph90", "ph180", "ph270", "ph360"]
CODE_BITS = [f"d{i}" for i in range(8, -1, -1)]
VERNIER_BITS = [f"d{i}" for i in range(12, 8, -1)]

# bench settings
T_START = 1e-9
T_RESET = 2e-9
PCLK_PERIOD = 2.5e-9
UPDATES = 80
OPEN_CYCLES = 10
# transistor closed loop: updates simulated at most, and the reversals of the code that end it
CLOSED_UPDATES = 14
CLOSED_REVERSALS = 2
# how far from the settled code the transistor loop may reverse
REVERSAL_CODES = 2
# codes measured for the model around the preload and the lock code
TRAJECTORY_MARGIN = 3
# open-loop check: cycles with the line held while codecap loads, before the line runs
HOLD_CYCLES = 16
# the stage table's window around the estimated lock point, and the band overlap that the estimate takes
WINDOW = 7
ESTIMATED_OVERLAP = 6
# a timing read to a few picoseconds needs a step of 5 ps or less over the measured cycles
MAX_STEP = 5e-12


def parse_frequency(text):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([kMG]?)(?:Hz)?\s*", text)
    if not match:
        raise common.BenchError(f"cannot read frequency {text!r}")
    scale = {"": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


def std_cells(folder, names=("sky130_fd_sc_hd__buf_2",)):
    """Run-time copy of the few kit standard cells that model the logic's pins."""
    text = STD_CELLS.read_text()
    parts = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
        if not match:
            raise common.BenchError(f"{name} not found in {STD_CELLS}")
        parts.append(match.group(0))
    path = Path(folder) / "stdcells.spice"
    path.write_text("\n\n".join(parts) + "\n")
    return path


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


def preload_code(table, period):
    """Lock code from a stage table, and a preload four codes below it (above it near a band start)."""
    if not table:
        raise common.BenchError("empty stage table")
    below = [code for code, line in table.items() if line * 1e-9 <= period]
    if not below:
        raise common.BenchError("the minimum code is already longer than one period")
    lock = max(below, key=lambda code: table[code])
    fine = lock & 31
    preload = lock - 4 if fine >= 4 else lock + 4
    return lock, preload


def stage_table(folder, period, jobs=2):
    """Line delay per code at this corner, measured now in two sweeps: every band start, then the
    top of the chosen band and a window of codes around the estimated lock point, with the vernier
    unit switched in at the middle of the window. Returns the table and the vernier step (ns)."""
    import stage

    table = stage.measure_line([band << 5 for band in range(16)], folder / "starts", jobs=jobs)
    if table[0] * 1e-9 > period:
        raise common.BenchError("the minimum code is already longer than one period")
    band = max(band for band in range(16) if table[band << 5] * 1e-9 <= period)
    base = band << 5
    neighbour = band + 1 if band < 15 else band - 1
    cell = abs(table[neighbour << 5] - table[base])
    lsb = cell / (31 - ESTIMATED_OVERLAP)
    guess = min(max(round((period * 1e9 - table[base]) / lsb), 0), 31)
    low, high = max(guess - WINDOW, 0), min(guess + WINDOW, 31)
    vernier = None
    for attempt in range(3):
        points = [(base | fine, 0) for fine in range(low, high + 1) if (base | fine) not in table]
        points.append((base | 31, 0))
        if vernier is None:
            points.append((base | guess, 1))
        measured = stage.sweep(points, folder / f"window{attempt}", jobs=jobs)
        table.update({code: line for (code, bits), line in measured.items() if bits == 0})
        if vernier is None:
            vernier = measured[(base | guess, 1)] - table[base | guess]
        fitting = [code for code in table if code >> 5 == band and table[code] * 1e-9 <= period]
        lock = max(fitting, key=lambda code: table[code])
        # the lock point must lie inside the window, not at its upper edge
        if (lock & 31) < high or high == 31:
            return table, vernier
        low, high = high + 1, min(high + 2 * WINDOW, 31)
    raise common.BenchError("the lock point stayed outside the measured window")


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


def bench_lines(title, cor, period, folder, transistors=True):
    """Title, models, cells, supplies, the reference through 50 ohm and the 40 fF phase loads."""
    lines = [title]
    lines += common.header_lines(cor)
    if transistors:
        lines += common.netlist_lines()
        lines += common.parent_lines(["line", "core"])
    lines.append(f".include {Path(folder) / 'stdcells.spice'}")
    lines += [
        f".param period={period}",
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {T_START} 100p 100p {{period/2-100p}} {{period}})",
        "rrefsrc refsrc ref 50",
        "cph0 ph0 0 40f",
        "cph90 ph90 0 40f",
        "cph180 ph180 0 40f",
        "cph270 ph270 0 40f",
    ]
    return lines


def saved_run(table, nodes):
    """Keep only the vectors that the analysis reads: a 5 ps step over the whole core otherwise
    holds gigabytes of node voltages."""
    vectors = [f"v({node})" for node in nodes]
    return [f"save {' '.join(vectors)} vdd#branch", "run", f"wrdata {table} {' '.join(vectors)} i(vdd)"]


def deck(cor, period, folder, logic_lib, behavioural=False, updates=UPDATES):
    vdd = cor["vdd"]
    t_stop = T_START + (updates * 8 + OPEN_CYCLES + 2) * period
    # the behavioural core has no analog timing to resolve; the transistors get the fine step
    step = period / 50 if behavioural else time_step(period)
    lines = bench_lines("* drover-phase closed-loop lock bench", cor, period, folder, not behavioural)
    outs = " ".join(f"d{i}" for i in range(13))
    line_pins = CODE_BITS + VERNIER_BITS + ["pd_en", "line_en"]
    if not behavioural:
        lines.append(f"xcore ref ph0 ph90 ph180 ph270 ph360 {' '.join(LOGIC_IN)} {outs} pd_en line_en vdd 0 core")
    else:
        lines += [
            "* behavioural analog core, for debugging the logic, bridges and update timing",
            "aref [ref] [dref] sense",
            "acodein [" + " ".join(line_pins) + "] [" + " ".join("b" + n for n in line_pins) + "] sense",
            "abehavout [" + " ".join("b" + n for n in LOGIC_IN + PHASES) + "] ["
            + " ".join(LOGIC_IN + PHASES) + "] drive",
        ]
    lines += [
        "* logic pins: kit standard cells, bridges with set delays and edges",
        f".model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f".model drive dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p",
        f".model logic d_cosim simulation=\"{logic_lib}\" delay=300p",
    ]
    for name in LOGIC_IN:
        lines.append(f"xin_{name} {name} 0 0 vddl vddl {name}_l sky130_fd_sc_hd__buf_2")
    lines += [
        f"vpclk pclk_a 0 pulse(0 {{vdd}} 0 100p 100p {PCLK_PERIOD / 2 - 100e-12} {PCLK_PERIOD})",
        f"vrst presetn_a 0 pwl(0 0 {T_RESET} 0 {T_RESET + 100e-12} {{vdd}})",
    ]
    sense_in = [f"{n}_l" for n in LOGIC_IN] + ["pclk_a", "presetn_a"]
    sense_out = [f"l_{n}" for n in LOGIC_IN] + ["l_pclk", "l_presetn"]
    lines.append(f"asense [{' '.join(sense_in)}] [{' '.join(sense_out)}] sense")
    logic_out = [f"q_{n}" for n in line_pins] + ["q_lock", "q_fail", "q_done"]
    if not behavioural:
        lines.append(f"alogic [{' '.join(sense_out)}] [{' '.join(logic_out)}] logic")
    else:
        behav_in = ["dref"] + ["b" + n for n in line_pins]
        behav_out = ["b" + n for n in LOGIC_IN + PHASES]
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
    lines += saved_run("waves.txt", ["ref"] + PHASES + ["clk_loop_l", "pd_late", "lock", "fail", "pd_en", "line_en",
                                                         "done"] + [f"{n}_a" for n in CODE_BITS + VERNIER_BITS])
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
    margin = lm.settle_margin_ps(pd[pd < active], clock)
    start = lock_rise[0] - 40 * 8 * period if lock_rise.size else T_START
    start = max(start, T_RESET + 16 * period)
    keep = t > start
    counts = {"ref": int(lm.rising_edges(t[keep], table["v(ref)"][keep], vdd).size)}
    odd = 0
    runts = 0
    for name in ("ph0", "ph90", "ph180", "ph270", "ph360"):
        edges = lm.rising_edges(t[keep], table[f"v({name})"][keep], vdd)
        counts[name] = int(edges.size)
        odd += lm.odd_intervals(edges, period)
        runts += lm.runt_pulses(t[keep], table[f"v({name})"][keep], vdd)
    codes = lm.sample_bits(t, [table[f"v({n}_a)"] for n in CODE_BITS], clock + period, vdd)
    verniers = lm.sample_bits(t, [table[f"v({n}_a)"] for n in VERNIER_BITS], clock + period, vdd)
    figures = {
        "locked": locked,
        "frozen_error_ps": error,
        "closed_core_mw": closed_mw,
        "open_core_mw": open_mw,
        "pd_settle_margin_ps": margin,
        "lock_cycles_from_start": (lock_rise[0] - T_START) / period if lock_rise.size else -1,
        "freeze_cycles_from_start": (t_freeze - T_START) / period,
        "odd_edge_intervals": odd,
        "runt_pulses": runts,
        "frozen_code": lm.code_binary(codes[-1]),
        "frozen_vernier_bits": verniers[-1],
    }
    return figures, counts, [lm.code_binary(c) for c in codes]


def time_step(period, limit=MAX_STEP):
    return min(period / 50, limit)


def check_deck(cor, period, codes, vernier, folder, switches, stop, step=None):
    """Transistors alone: the code held at codes[0], then at each later code from its switch time,
    through kit buffers."""
    import stage

    vdd = cor["vdd"]
    levels = [stage.code_bits(code, vernier) for code in codes]
    lines = bench_lines("* drover-phase lock check: transistors alone, started in lock", cor, period, folder)
    lines += [
        f"xcore ref ph0 ph90 ph180 ph270 ph360 {' '.join(LOGIC_IN)} "
        + " ".join(f"d{i}" for i in range(13)) + " pd_en line_en vdd 0 core",
    ]
    for name in LOGIC_IN:
        lines.append(f"xin_{name} {name} 0 0 vddl vddl {name}_l sky130_fd_sc_hd__buf_2")
    for index in range(13):
        points = [f"0 {levels[0][index] * vdd}"]
        for when, bits in zip(switches, levels[1:]):
            points.append(f"{when} {points[-1].split()[-1]} {when + 100e-12} {bits[index] * vdd}")
        lines.append(f"vd{index} d{index}_a 0 pwl({' '.join(points)})")
        lines.append(f"xout_d{index} d{index}_a 0 0 vddl vddl d{index} sky130_fd_sc_hd__buf_2")
    lines += [
        "vpd_en pd_en_a 0 {vdd}",
        "xout_pd_en pd_en_a 0 0 vddl vddl pd_en sky130_fd_sc_hd__buf_2",
        # the line is held for the first updates, as the logic holds it out of reset, so that every
        # stage register is open while codecap loads the code; a stage register that comes up from the
        # operating point with no tap selected would otherwise never see a clock edge
        f"vline_en line_en_a 0 pwl(0 0 {HOLD_CYCLES * period + T_START} 0 "
        f"{HOLD_CYCLES * period + T_START + 100e-12} {{vdd}})",
        "xout_line_en line_en_a 0 0 vddl vddl line_en sky130_fd_sc_hd__buf_2",
        ".option method=trap",
        f".tran {step or time_step(period)} {stop} 0 {step or time_step(period)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines += saved_run("check.txt", ["ref", "ph0", "ph90", "ph180", "ph270", "ph360", "clk_loop_l", "pd_late"])
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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


def analyse_closed(table, cor, period, preload, settled):
    """The transistor closed loop from a preload: the code and 0 to 360 error of each update from the
    first that reads the preload, its reversals against the settled code, and its edges."""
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
    if preload not in codes:
        raise common.BenchError(f"no update read the preload code {preload}")
    first = codes.index(preload)
    codes, errors = codes[first:], list(errors[first:])
    turns = reversals(codes)
    near = bool(turns) and all(abs(code - settled) <= REVERSAL_CODES for code in codes[turns[0]:])
    # the edges are counted from two cycles after the release, once the held level has left the line
    keep = t > release[-1] + 2 * period
    odd = 0
    runts = 0
    for name in PHASES:
        edges = lm.rising_edges(t[keep], table[f"v({name})"][keep], vdd)
        odd += lm.odd_intervals(edges, period)
        runts += lm.runt_pulses(t[keep], table[f"v({name})"][keep], vdd)
    pd = np.concatenate([lm.crossings(t, table["v(pd_late)"], vdd / 2, rising=r) for r in (True, False)])
    last = clock[clock < t[-1]]
    power = lm.mean_power_mw(t, table["i(vdd)"], vdd, last[-3], last[-1]) if last.size >= 3 else float("nan")
    figures = {
        "closed_reversals": len(turns),
        "closed_first_reversal_update": turns[0] if turns else -1,
        "closed_reversed_near_settled": int(len(turns) >= CLOSED_REVERSALS and near),
        "closed_odd_edge_intervals": odd,
        "closed_runt_pulses": runts,
        "closed_core_mw": power,
        "pd_settle_margin_ps": lm.settle_margin_ps(pd, clock) if pd.size else float(period * 1e12),
    }
    return figures, codes, errors


def settle(cor, period, preload, folder, parameters):
    """The logic in d_cosim around the behavioural core fitted to this corner, from the preload to
    the freeze."""
    cosim = ROOT / "bench" / "cosim"
    sources = logic_sources()[:-1] + [cosim / "drover_cosim.v", cosim / "behav_analog.v", cosim / "drover_behav.v"]
    parameters = dict(parameters, PRELOAD=preload, PRELOAD_EN=1, PRESET=1)
    logic_lib = build_model(folder, sources, "drover_behav", timing=True, parameters=parameters)
    std_cells(folder)
    common.run_ngspice(deck(cor, period, folder, logic_lib, behavioural=True), folder, "lock")
    waves = lm.read_table(folder / "waves.txt", ["v(ph0)", "v(ph360)", "v(pd_en)", "i(vdd)"])
    result, counts, codes = analyse(waves, cor, period)
    (folder / "codes.txt").write_text("\n".join(str(c) for c in codes) + "\n")
    return result


def closed_loop(cor, period, preload, folder, stop):
    """Every block on transistors with the logic in d_cosim, from a preload activation."""
    parameters = {"PRELOAD": preload, "PRELOAD_EN": 1, "STOP_AFTER_LOCK": stop, "PRESET": 1}
    logic_lib = build_model(folder, logic_sources(), "drover_cosim", parameters=parameters)
    std_cells(folder)
    common.run_ngspice(deck(cor, period, folder, logic_lib, updates=CLOSED_UPDATES), folder, "lock")
    return lm.read_table(folder / "waves.txt", ["v(ph0)", "v(ph360)", "v(line_en)", "i(vdd)"])


def shifted_params(text, residual_ps):
    """The model's parameter text with every line delay moved by the residual measured on the core."""
    lines = []
    count = 0
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == "code":
            if len(parts) != 3:
                raise common.BenchError(f"cannot read parameter line {line!r}")
            line = f"code {parts[1]} {float(parts[2]) + residual_ps:.4f}"
            count += 1
        lines.append(line)
    if count == 0:
        raise common.BenchError("the model parameters hold no delay table")
    return "\n".join(lines) + "\n"


def table_line_ps(text, code, vernier_bits):
    """Line delay of a code and its vernier bits in the model's parameter text."""
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "code" and int(parts[1]) == code:
            values["line"] = float(parts[2])
        elif len(parts) == 2 and parts[0] == "vernier_step_ps":
            values["vernier"] = float(parts[1])
    if len(values) != 2:
        raise common.BenchError(f"the model parameters lack code {code} or the vernier step")
    return values["line"] + bin(vernier_bits).count("1") * values["vernier"]


def model_trajectory(path, preload):
    """Codes in the line and their 0 to 360 errors from the model's preload case, one row per
    update from the first reading after the release."""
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
    if int(after[0]["line_code"]) != preload:
        raise common.BenchError(f"{path}: the first reading is at code {after[0]['line_code']}, not the preload")
    return [int(row["line_code"]) for row in after], [float(row["error_ps"]) for row in after]


def loop_model_parameters(cor, folder, table, fit, lock, preload, period):
    """The model's parameters at this corner from short runs of the blocks' own benches: the codes
    that the comparison visits measured on the stage bench, the rest of the table from the fitted
    stage figures, the detector and the tap duties."""
    import model as loop_model
    import sampler
    import stage

    folder.mkdir(parents=True, exist_ok=True)
    low, high = min(lock, preload) - TRAJECTORY_MARGIN, max(lock, preload) + TRAJECTORY_MARGIN
    visited = [code for code in range(max(low, 0), min(high, 511) + 1) if code not in table]
    measured = dict(table)
    if visited:
        measured.update(stage.measure_line(visited, folder / "codes"))
    cell, unit, base = fit["C_FS"] * 1e-6, fit["U_FS"] * 1e-6, fit["O_FS"] * 1e-6
    full = {code: measured.get(code, 4 * (base + (code >> 5) * cell + (code & 31) * unit))
            for code in range(512)}
    detector = sampler.measure_detector(folder / "detector", cor)
    duties = stage.tap_duty(folder / "duty", lock, 0.5, period, cor)
    return loop_model.format_params(cor["name"], full, fit["V_FS"] * 1e-3, detector["offset_ps"],
                                    detector["gate_delay_ps"], duties, 0.5, period * 1e12)


def compare_with_model(text, period, preload, lock, folder, codes, errors, check_code, check_vernier, check_error):
    """The loop model from the same preload with this corner's parameters, the table moved by the
    residual measured on the core at the settled code."""
    import model as loop_model

    residual = check_error - (table_line_ps(text, check_code, check_vernier) - period * 1e12)
    params = folder / "params.txt"
    params.write_text(shifted_params(text, residual))
    binary = Path(os.environ.get("MODEL_BIN") or ROOT / "build" / "model").resolve()
    loop_model.build(binary)
    trajectory = folder / "trajectory.txt"
    code, output = loop_model.run(binary / "model", ["--params", params, "--case", "preload", "--preload", preload,
                                                      "--fref", f"{1 / period:.6f}", "--out", trajectory],
                                  folder / "model.log")
    if not trajectory.exists():
        raise common.BenchError(f"the model wrote no trajectory (exit {code})")
    model_codes, model_errors = model_trajectory(trajectory, preload)
    start = next((index for index, error in enumerate(errors) if np.isfinite(error)), None)
    if start is None:
        raise common.BenchError("no transistor update has a 0 to 360 error")
    tran_codes, tran_errors = codes[start:], errors[start:]
    count = min(len(tran_codes), len(model_codes))
    trajectory_pct, edge_pct = lm.model_agreement(model_codes[:count], tran_codes[:count],
                                                  model_errors[:count], tran_errors[:count],
                                                  abs(preload - lock))
    with open(folder / "compare.csv", "w") as out:
        out.write("update,model_code,transistor_code,model_error_ps,transistor_error_ps\n")
        for index in range(count):
            out.write(f"{index},{model_codes[index]},{tran_codes[index]},{model_errors[index]:.3f},"
                      f"{tran_errors[index]:.3f}\n")
    return {"trajectory_pct": trajectory_pct, "edge_pct": edge_pct, "table_residual_ps": residual,
            "compared_updates": count}


def main():
    parser = argparse.ArgumentParser()
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--behavioural", action="store_true", help="whole loop with the behavioural core only")
    mode.add_argument("--full", action="store_true", help="whole loop on transistors to the freeze (hours)")
    parser.add_argument("--open-code", type=int, help="only the open-loop error at this code")
    parser.add_argument("--open-vernier", type=int, default=0, help="vernier bits with --open-code")
    parser.add_argument("--step-ps", type=float, default=MAX_STEP * 1e12, help="largest time step")
    args = parser.parse_args()
    cor = common.corner()
    fref = parse_frequency(os.environ.get("FREF", "600M"))
    period = 1.0 / fref
    name = "lock-behav" if args.behavioural else "lock-full" if args.full else "lock"
    folder = common.workdir(name) / f"{fref / 1e6:g}MHz"
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    if args.open_code is not None:
        step = args.step_ps * 1e-12
        folder = folder / f"open{args.open_code}_{args.open_vernier}_{args.step_ps:g}ps"
        error = open_check(cor, period, args.open_code, args.open_vernier, folder, step)["frozen_error_ps"]
        print(f"open_code = {args.open_code}")
        print(f"open_vernier_bits = {args.open_vernier}")
        print(f"step_ps = {args.step_ps:g}")
        print(f"open_error_ps = {error:.6g}")
        return 0

    phase("stage table")
    if args.behavioural:
        lock, preload = 3 * 32 + 2, 3 * 32 + 6
        parameters = {}
    else:
        table, vernier_ns = stage_table(folder / "table", period)
        with open(folder / "lock_table.csv", "w") as out:
            out.write("code,line_ns\n")
            for code in sorted(table):
                out.write(f"{code},{table[code]:.6f}\n")
        lock, preload = preload_code(table, period)
        parameters = fit_core(table, lock, vernier_ns)
    figures["table_lock_code"] = lock
    figures["preload_code"] = preload

    if args.full:
        phase("whole loop on transistors, preload to freeze")
        parameters = {"PRELOAD": preload, "PRELOAD_EN": 1}
        logic_lib = build_model(folder, logic_sources(), "drover_cosim", parameters=parameters)
        std_cells(folder)
        common.run_ngspice(deck(cor, period, folder, logic_lib), folder, "lock")
        waves = lm.read_table(folder / "waves.txt", ["v(ph0)", "v(ph360)", "v(pd_en)", "i(vdd)"])
        result, counts, codes = analyse(waves, cor, period)
        figures.update(result)
        return report(figures)

    phase("settling run: logic in d_cosim, behavioural core")
    result = settle(cor, period, preload, folder / "settle", parameters)
    figures.update({f"settle_{key}": value for key, value in result.items()
                    if key not in ("closed_core_mw", "open_core_mw")})
    if args.behavioural:
        figures["locked"] = result["locked"]
        figures["behavioural_frozen_error_ps"] = result["frozen_error_ps"]
        return report(figures)

    # the closed loop and the open-loop check are independent transistor runs
    phase("transistor runs: closed loop from the preload, open loop at the settled code")
    code_a = result["frozen_code"]
    vernier = result["frozen_vernier_bits"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        closed_job = pool.submit(closed_loop, cor, period, preload, folder / "closed", CLOSED_REVERSALS)
        open_job = pool.submit(open_check, cor, period, code_a, vernier, folder / "open")
        check = open_job.result()
        phase("open-loop check done; model parameters measured beside the closed loop")
        model_job = pool.submit(loop_model_parameters, cor, folder / "model", table, parameters, lock, preload,
                                period)
        waves = closed_job.result()
        model_text = model_job.result()
    closed, codes, errors = analyse_closed(waves, cor, period, preload, code_a)
    with open(folder / "closed_trajectory.csv", "w") as out:
        out.write("update,code,error_ps\n")
        for index, (code, error) in enumerate(zip(codes, errors)):
            out.write(f"{index},{code},{error:.3f}\n")
    figures.update(closed)
    figures.update(check)
    figures["check_code"] = code_a
    phase("loop model from the same preload")
    figures.update(compare_with_model(model_text, period, preload, lock, folder / "model", codes, errors, code_a,
                                      vernier, check["check_signed_error_ps"]))
    figures["locked"] = int(result["locked"] == 1 and closed["closed_reversed_near_settled"] == 1
                            and closed["closed_odd_edge_intervals"] == 0 and closed["closed_runt_pulses"] == 0
                            and check["check_odd_edge_intervals"] == 0 and check["check_runt_pulses"] == 0)
    for key, value in parameters.items():
        figures[f"fit_{key.lower()}"] = value
    return report(figures)


def open_check(cor, period, code, vernier, folder, step=None):
    """Ten open-loop cycles on transistors at the settled code: error, power and edge counts."""
    folder.mkdir(parents=True, exist_ok=True)
    std_cells(folder)
    stop = T_START + (HOLD_CYCLES + 4 + OPEN_CYCLES + 1) * period
    common.run_ngspice(check_deck(cor, period, [code], vernier, folder, [], stop, step), folder, "check")
    table = lm.read_table(folder / "check.txt", ["v(ph0)", "v(ph360)", "i(vdd)"])
    vdd = cor["vdd"]
    t = table["time"]
    start = T_START + (HOLD_CYCLES + 4) * period
    ph0 = lm.crossings(t, table["v(ph0)"], vdd / 2)
    ph360 = lm.crossings(t, table["v(ph360)"], vdd / 2)
    keep = t > T_START + (HOLD_CYCLES + 2) * period
    odd = 0
    runts = 0
    for name in PHASES:
        edges = lm.rising_edges(t[keep], table[f"v({name})"][keep], vdd)
        odd += lm.odd_intervals(edges, period)
        runts += lm.runt_pulses(t[keep], table[f"v({name})"][keep], vdd)
    signed = lm.update_errors_ps(ph0, ph360, ph0[(ph0 > start)][:OPEN_CYCLES] + period, period)
    return {
        "frozen_error_ps": lm.frozen_error_ps(ph0, ph360, period, start, OPEN_CYCLES),
        "check_signed_error_ps": float(np.mean(signed)),
        "open_core_mw": lm.mean_power_mw(t, table["i(vdd)"], vdd, start, start + OPEN_CYCLES * period),
        "check_odd_edge_intervals": odd,
        "check_runt_pulses": runts,
    }


def phase(text):
    print(f"lock bench: {text}", file=sys.stderr, flush=True)


def report(figures):
    children = os.times()
    figures["cpu_s"] = children.children_user + children.children_system + time.process_time()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    print(summary(figures))
    return 0


def summary(figures):
    """One closing line for a person following the run."""
    parts = []
    for label, key, unit in (("locked", "locked", ""), ("first reversal", "closed_first_reversal_update", ""),
                             ("settled code", "settle_frozen_code", ""), ("vernier bits", "settle_frozen_vernier_bits", ""),
                             ("frozen error", "frozen_error_ps", " ps"), ("closed core", "closed_core_mw", " mW"),
                             ("open core", "open_core_mw", " mW"), ("model trajectory", "trajectory_pct", " %"),
                             ("model edge", "edge_pct", " %"), ("CPU", "cpu_s", " s")):
        if key in figures:
            value = figures[key]
            parts.append(f"{label} {value:.4g}{unit}" if isinstance(value, float) else f"{label} {value}{unit}")
    return "summary: " + ", ".join(parts)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (common.BenchError, lm.MeasureError) as err:
        print(f"lock bench failed: {err}", file=sys.stderr)
        sys.exit(1)
