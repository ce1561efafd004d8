#!/usr/bin/env python3
"""Closed-loop lock run: stage table, preload, then the whole core with the logic in d_cosim."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import lockmeas as lm  # noqa: E402

ROOT = common.ROOT
STD_CELLS = common.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
RTL_ORDER = ["drover_regs_pkg.sv", "drover_regs.sv", "drover_sync.sv", "drover_seq.sv", "drover_ctrl.sv"]

LOGIC_IN = ["clk_loop", "pd_late", "h90", "h270"]
CODE_BITS = [f"d{i}" for i in range(8, -1, -1)]
VERNIER_BITS = [f"d{i}" for i in range(12, 8, -1)]

# bench settings
T_START = 1e-9
T_RESET = 2e-9
PCLK_PERIOD = 2.5e-9
UPDATES = 46
OPEN_CYCLES = 10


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


def stage_table(folder, period):
    """Line delay per code at this corner, measured now: a bisection over the band starts, then the
    top of the chosen band, then the codes either side of the interpolated lock point."""
    import stage

    table = {}

    def line(code):
        if code not in table:
            table.update(stage.measure_line([code], folder / f"code{code}"))
        return table[code]

    # bisection over the band starts, one short run each
    if line(0) * 1e-9 > period:
        raise common.BenchError("the minimum code is already longer than one period")
    low, high = 0, 15
    if line(15 << 5) * 1e-9 <= period:
        low = high
    while high - low > 1:
        middle = (low + high) // 2
        if line(middle << 5) * 1e-9 <= period:
            low = middle
        else:
            high = middle
    band = low
    base = band << 5
    table.update(stage.measure_line([base | 31], folder / "top"))
    span = table[base | 31] - table[base]
    guess = 31 * (period * 1e9 - table[base]) / span if span > 0 else 31
    guess = min(max(round(guess), 1), 30)
    table.update(stage.measure_line([base | (guess - 1), base | guess, base | (guess + 1)], folder / "band"))
    return table


def vernier_step_ns(code, folder):
    """Line change when stage 1 carries its vernier unit, at one code."""
    import stage

    measured = stage.sweep([(code, 0), (code, 1)], folder)
    return measured[(code, 1)] - measured[(code, 0)]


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


def digital_sources(name_values, vdd):
    lines = []
    for node, value in name_values:
        lines.append(f"v{node} {node}_a 0 {vdd if value else 0}")
    return lines


def deck(cor, period, preload, folder, logic_lib, behavioural=False):
    vdd = cor["vdd"]
    t_stop = T_START + (UPDATES * 8 + OPEN_CYCLES + 2) * period
    # 50 points a cycle at most, the tool notes' figure for frequency and timing; edges get finer
    # steps from the truncation-error control
    step = period / 50
    lines = bench_lines("* drover-phase closed-loop lock bench", cor, period, folder, not behavioural)
    outs = " ".join(f"d{i}" for i in range(13))
    if not behavioural:
        lines.append(f"xcore ref ph0 ph90 ph180 ph270 ph360 clk_loop pd_late h90 h270 {outs} pd_en vdd 0 core")
    else:
        lines += [
            "* behavioural analog core, for debugging the logic, bridges and update timing",
            "aref [ref] [dref] sense",
            "acodein [" + " ".join(CODE_BITS + VERNIER_BITS + ["pd_en"]) + "] ["
            + " ".join("b" + n for n in CODE_BITS + VERNIER_BITS + ["pd_en"]) + "] sense",
            "abehavout [bclk_loop bpd_late bh90 bh270 bph0 bph90 bph180 bph270 bph360] "
            "[clk_loop pd_late h90 h270 ph0 ph90 ph180 ph270 ph360] drive",
        ]
    lines += [
        "* logic pins: kit standard cells, bridges with set delays and edges",
        f".model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f".model drive dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p",
        f".model logic d_cosim simulation=\"{logic_lib}\" delay=300p",
    ]
    for name in LOGIC_IN:
        lines.append(f"xin_{name} {name} 0 0 vddl vddl {name}_l sky130_fd_sc_hd__buf_2")
    config = [("preload_en", 1)]
    config += [(f"p{i}", (preload >> i) & 1) for i in range(8, -1, -1)]
    lines += digital_sources(config, vdd)
    lines += [
        f"vpclk pclk_a 0 pulse(0 {{vdd}} 0 100p 100p {PCLK_PERIOD / 2 - 100e-12} {PCLK_PERIOD})",
        f"vrst presetn_a 0 pwl(0 0 {T_RESET} 0 {T_RESET + 100e-12} {{vdd}})",
    ]
    config_nodes = ["preload_en"] + [f"p{i}" for i in range(8, -1, -1)]
    sense_in = [f"{n}_l" for n in LOGIC_IN] + ["pclk_a", "presetn_a"] + [f"{n}_a" for n in config_nodes]
    sense_out = [f"l_{n}" for n in LOGIC_IN] + ["l_pclk", "l_presetn"] + [f"l_{n}" for n in config_nodes]
    lines.append(f"asense [{' '.join(sense_in)}] [{' '.join(sense_out)}] sense")
    logic_out = [f"q_{n}" for n in CODE_BITS + VERNIER_BITS] + ["q_pd_en", "q_lock", "q_fail", "q_done"]
    if not behavioural:
        lines.append(f"alogic [{' '.join(sense_out)}] [{' '.join(logic_out)}] logic")
    else:
        behav_in = ["dref"] + ["b" + n for n in CODE_BITS + VERNIER_BITS + ["pd_en"]]
        behav_out = ["bclk_loop", "bpd_late", "bh90", "bh270", "bph0", "bph90", "bph180", "bph270", "bph360"]
        lines.append(f"alogic [{' '.join(sense_out + behav_in)}] [{' '.join(logic_out + behav_out)}] logic")
    pins = [f"{n}_a" for n in CODE_BITS + VERNIER_BITS] + ["pd_en_a", "lock", "fail", "done"]
    lines.append(f"adrive [{' '.join(logic_out)}] [{' '.join(pins)}] drive")
    for name in CODE_BITS + VERNIER_BITS + ["pd_en"]:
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
        "run",
        "wrdata waves.txt v(ref) v(ph0) v(ph90) v(ph180) v(ph270) v(ph360) v(clk_loop_l) v(pd_late) "
        "v(lock) v(fail) v(pd_en) " + " ".join(f"v({n}_a)" for n in CODE_BITS + VERNIER_BITS)
        + " i(vdd)",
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


def next_code(code):
    """The code one step up, as the sequencer steps: fine 31 goes to fine 4 of the next band."""
    if code & 31 == 31:
        return ((code >> 5) + 1) << 5 | 4
    return code + 1


def previous_code(code):
    """The code one step down, as the sequencer steps: fine 0 goes to fine 27 of the band below."""
    if code == 0:
        raise common.BenchError("no code below code 0")
    if code & 31 == 0:
        return ((code >> 5) - 1) << 5 | 27
    return code - 1


def check_deck(cor, period, codes, vernier, folder, switches, stop):
    """Transistors alone: the code held at codes[0], then at each later code from its switch time,
    through kit buffers."""
    import stage

    vdd = cor["vdd"]
    levels = [stage.code_bits(code, vernier) for code in codes]
    lines = bench_lines("* drover-phase lock check: transistors alone, started in lock", cor, period, folder)
    lines += [
        "xcore ref ph0 ph90 ph180 ph270 ph360 clk_loop pd_late h90 h270 "
        + " ".join(f"d{i}" for i in range(13)) + " pd_en vdd 0 core",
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
        ".option method=trap",
        f".tran {period / 50} {stop} 0 {period / 50}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata check.txt v(ref) v(ph0) v(ph90) v(ph180) v(ph270) v(ph360) v(clk_loop_l) v(pd_late) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse_check(table, cor, period, switches):
    """Open-loop error at the settled code, then the detector two codes below and two above it."""
    vdd = cor["vdd"]
    t = table["time"]
    clock = lm.crossings(t, table["v(clk_loop_l)"], vdd / 2)
    settled = T_START + 14 * period
    switch = switches[0]
    # clk_loop falls on the load edge (S4), so the first rise after the first fall that follows a
    # switch is the update that reads the new code
    loads = lm.crossings(t, table["v(clk_loop_l)"], vdd / 2, rising=False)
    readings = []
    for start, stop in ((switches[0], switches[1]), (switches[1], t[-1])):
        load = loads[loads > start + period / 2]
        read = clock[clock > load[0]] if load.size else load
        if read.size == 0 or read[0] > stop:
            raise common.BenchError("no update read the new code within its window of the check run")
        readings.append(int(np.interp(read[0] - 50e-12, t, table["v(pd_late)"]) > vdd / 2))
    pd_a, pd_b = readings
    ph0 = lm.crossings(t, table["v(ph0)"], vdd / 2)
    ph360 = lm.crossings(t, table["v(ph360)"], vdd / 2)
    error = lm.frozen_error_ps(ph0, ph360, period, switch - 11 * period, OPEN_CYCLES)
    power = lm.mean_power_mw(t, table["i(vdd)"], vdd, switch - 10 * period, switch)
    keep = t > settled
    odd = 0
    runts = 0
    for name in ("ph0", "ph90", "ph180", "ph270", "ph360"):
        edges = lm.rising_edges(t[keep], table[f"v({name})"][keep], vdd)
        odd += lm.odd_intervals(edges, period)
        runts += lm.runt_pulses(t[keep], table[f"v({name})"][keep], vdd)
    pd = np.concatenate([lm.crossings(t, table["v(pd_late)"], vdd / 2, rising=r) for r in (True, False)])
    return {
        "check_pd_late_two_below": pd_a,
        "check_pd_late_two_above": pd_b,
        "check_sign_ok": int(pd_a == 0 and pd_b == 1),
        "check_odd_edge_intervals": odd,
        "check_runt_pulses": runts,
        "frozen_error_ps": error,
        "closed_core_mw": power,
        "pd_settle_margin_ps": lm.settle_margin_ps(pd, clock) if pd.size else float(period * 1e12),
    }


def main():
    parser = argparse.ArgumentParser()
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--behavioural", action="store_true", help="whole loop with the behavioural core only")
    mode.add_argument("--full", action="store_true", help="whole loop on transistors (over two hours at tt)")
    args = parser.parse_args()
    cor = common.corner()
    fref = parse_frequency(os.environ.get("FREF", "600M"))
    period = 1.0 / fref
    name = "lock-behav" if args.behavioural else "lock-full" if args.full else "lock"
    folder = common.workdir(name)
    cosim = ROOT / "bench" / "cosim"
    figures = {}
    std_cells(folder)

    if args.behavioural:
        lock, preload = 3 * 32 + 2, 3 * 32 + 6
        parameters = {}
    else:
        table = stage_table(folder / "table", period)
        with open(folder / "lock_table.csv", "w") as out:
            out.write("code,line_ns\n")
            for code in sorted(table):
                out.write(f"{code},{table[code]:.6f}\n")
        lock, preload = preload_code(table, period)
        parameters = fit_core(table, lock, vernier_step_ns(lock, folder / "vernier"))
    figures["table_lock_code"] = lock
    figures["preload_code"] = preload

    if args.full:
        logic_lib = build_model(folder, logic_sources(), "drover_cosim")
        common.run_ngspice(deck(cor, period, preload, folder, logic_lib), folder, "lock")
        waves = lm.read_table(folder / "waves.txt", ["v(ph0)", "v(ph360)", "v(pd_en)", "i(vdd)"])
        result, counts, codes = analyse(waves, cor, period)
        figures.update(result)
    else:
        # settling run: the logic in d_cosim around the behavioural core fitted to this corner's table
        settle = folder / "settle"
        sources = logic_sources()[:-1] + [cosim / "drover_cosim.v", cosim / "behav_analog.v", cosim / "drover_behav.v"]
        logic_lib = build_model(settle, sources, "drover_behav", timing=True, parameters=parameters)
        std_cells(settle)
        common.run_ngspice(deck(cor, period, preload, settle, logic_lib, behavioural=True), settle, "lock")
        waves = lm.read_table(settle / "waves.txt", ["v(ph0)", "v(ph360)", "v(pd_en)", "i(vdd)"])
        result, counts, codes = analyse(waves, cor, period)
        (settle / "codes.txt").write_text("\n".join(str(c) for c in codes) + "\n")
        figures.update({f"settle_{key}": value for key, value in result.items()
                        if key not in ("closed_core_mw", "open_core_mw")})
        if args.behavioural:
            figures["locked"] = result["locked"]
            figures["behavioural_frozen_error_ps"] = result["frozen_error_ps"]
        else:
            # ten cycles and more on transistors alone, at the settled code and one code above it
            code_a = result["frozen_code"]
            vernier = result["frozen_vernier_bits"]
            # two codes either side keep the sign check clear of the detector's offset (up to 16 ps)
            below = previous_code(previous_code(code_a))
            above = next_code(next_code(code_a))
            switches = [T_START + 25 * period, T_START + 38 * period]
            stop = T_START + 51 * period
            text = check_deck(cor, period, [code_a, below, above], vernier, folder, switches, stop)
            common.run_ngspice(text, folder, "check")
            check = analyse_check(lm.read_table(folder / "check.txt", ["v(pd_late)", "i(vdd)"]), cor,
                                  period, switches)
            figures["check_code"] = code_a
            figures.update(check)
            figures["locked"] = int(result["locked"] == 1 and check["check_sign_ok"] == 1
                                    and check["check_odd_edge_intervals"] == 0
                                    and check["check_runt_pulses"] == 0)
    for key, value in parameters.items():
        figures[f"fit_{key.lower()}"] = value
    children = os.times()
    figures["cpu_s"] = children.children_user + children.children_system + time.process_time()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (common.BenchError, lm.MeasureError) as err:
        print(f"lock bench failed: {err}", file=sys.stderr)
        sys.exit(1)
