#!/usr/bin/env python3
"""Reference stopped high and low: divider and window edges, stopped power, and line holds at
the phases of the reference where lgate's retiming decides."""

import argparse
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import core_deck as core  # noqa: E402
import periph_deck as deck  # noqa: E402
import periph_wave as wave  # noqa: E402

FREQUENCY = 600e6
DUTY = 0.5
STOP = 20e-6
RUN_STEP = 20e-12
SETTLE = 10e-9
WINDOW_MARGIN = 200e-12

# the stop run counts edges and checks windows against a wide margin, so the running cycles step
# under truncation control alone; the maximum step bounds only the steps of the stops, where
# nothing switches after the first few nanoseconds, and both 20 us stops cost about 200 points
STOP_STEP = 1e-6

# stop high in S3 of the first update (load decoded, retiming flip-flop open) and low in S6 of the
# same update, after the sample window has opened; the run ends when the next update starts
STOPS = ((core.s0_edge(1) + 3, "high", STOP), (core.s0_edge(1) + 6, "low", STOP))
LAST_EDGE = core.s0_edge(2) + 1

# holds as shares of a period after a source rising edge; clk reaches lgate about 0.1 ns after
# the source, so 0.55 to 0.57 straddle the falling edge on which lgate retimes line_en
HOLD_PHASES = ((0.55, 0.57), (0.56, 0.56), (0.57, 0.55))
HOLD_PHASES_ALL = ((0.0, 0.3), (0.25, 0.55), (0.55, 0.75), (0.56, 0.02), (0.57, 0.56), (0.75, 0.57))
HOLD_CYCLES = 3
HOLD_SPACING = 6

# the first release runs past the first load (S4 of the first update) before the first hold
POWERUP_CYCLES = 6

OUTPUTS = ["clk_loop", "load", "sample"]
BREAKDOWN = ("inbuf", "lgate", "line", "div8", "codecap", "samplers")


def stop_spans(edges, stops):
    """(start, end, level) of each stop, from the last edge before it to the first after it."""
    found = []
    for edge, level, _ in sorted(stops):
        rise, fall = edges[edge - 1]
        if level == "high":
            found.append((rise, fall, level))
        else:
            found.append((fall, edges[edge][0], level))
    return found


def core_pins():
    return ("xcore ref ph0 ph90 ph180 ph270 ph360 clk_loop pd_late h90 h270 t90 t270 "
            + " ".join(f"d{bit}" for bit in range(core.CODE_BITS)) + " pd_en line_en vdd vss core")


def core_state(state, vdd):
    """Node levels of a known start: div8 in state, codecap at code 0, lgate holding the line high."""
    levels = wave.JOHNSON[state]
    nodes = [(f"xcore.xdiv8.r{k}", levels[k] * vdd) for k in range(4)]
    nodes += [(f"xcore.xcodecap.xb{bit}.s", vdd) for bit in range(core.CODE_BITS)]
    return nodes + [("xcore.xlgate.a", 0), ("xcore.xlgate.b", vdd), ("xcore.xlgate.c", 0), ("xcore.lclk", vdd)]


def core_lines(edges, en_events, vdd):
    """The whole core, with the logic's pins driven from bench sources at code 0, and 40 fF on
    each phase output that the core does not load itself."""
    body = [deck.supply("vdd"), "vss vss 0 0"] + core.ref_source(edges, vdd)
    body += [core_pins()] + [f"cl{name} {name} vss 40f" for name in core.PHASES[:-1]]
    body += ["cwire_loop clk_loop vss 5f", "vpd_en pd_en_src 0 {vdd}", "rpd_en pd_en_src pd_en 50"]
    body += core.pwl("line_en", "line_en", en_events, vdd, 0)
    body += [f"vd{bit} d{bit} 0 0" for bit in range(core.CODE_BITS)]
    ics = [f"v({node})={level:g}" for node, level in core_state(core.START_STATE, vdd)]
    return body + [".ic " + " ".join(ics)]


def stop_deck(cor, breakdown=False):
    """The whole core, or with breakdown the blocks on their own supplies (without hcheck)."""
    vdd = cor["vdd"]
    edges = core.clock_edges(FREQUENCY, DUTY, LAST_EDGE, STOPS)
    release = edges[core.s0_edge(1) - 1][0] + core.LOGIC_DELAY
    if breakdown:
        body = core.core_body(edges, [(release, 1)], [], samplers=True) + [".option klu"]
        vectors = (["v(ref)", "v(clk)", "v(lclk)", "v(gclk)"]
                   + [f"v({name})" for name in OUTPUTS + core.PHASES]
                   + [f"i(v{name})" for name in core.SUPPLIES])
        cells = ["inbuf", "lgate", "stage", "pbuf", "saff", "cgate", "div8", "codecap"]
        parents = ["line", "vref"]
    else:
        body = core_lines(edges, [(release, 1)], vdd) + [".option klu"]
        vectors = (["v(ref)", "v(xcore.clk)", "v(xcore.lclk)", "v(xcore.gclk)"]
                   + [f"v({name})" for name in OUTPUTS[:1] + core.PHASES]
                   + ["v(xcore.load)", "v(xcore.sample)", "i(vvdd)"])
        cells = common.LEAF_CELLS
        parents = ["line", "core"]
    stop = edges[-1][1] + 1e-9
    control = deck.transient(RUN_STEP, stop, vectors, "{table}", tmax=STOP_STEP)
    lines = ["reference stopped high and low"] + common.header_lines(cor) + common.netlist_lines(cells)
    lines += common.parent_lines(parents)
    return "\n".join(lines + body + control) + "\n", edges


def core_table(table):
    """The stop run's columns under the names that judge_stop reads."""
    renamed = dict(table)
    for name in ("clk", "lclk", "gclk", "load", "sample"):
        renamed[name] = table[f"xcore.{name}"]
    renamed["i(vdd)"] = table["i(vvdd)"]
    return renamed


def judge_stop(table, vdd, edges, stops):
    """Edges during each stop, clk cycles between clk_loop rises, and the windows after restart."""
    time = table["time"]
    spans = stop_spans(edges, stops)
    found = {"edges_in_stop": 0, "counts": [], "load": [], "sample": [], "gated": []}
    watched = OUTPUTS + ["lclk", "gclk"] + core.PHASES
    for start, end, _ in spans:
        for name in watched:
            for kind in ("rise", "fall"):
                crossings = wave.crossings(time, table[name], vdd / 2, kind)
                found["edges_in_stop"] += sum(1 for t in crossings if start + SETTLE < t < end)

    clk = wave.crossings(time, table["clk"], vdd / 2, "rise")
    loop = wave.crossings(time, table["clk_loop"], vdd / 2, "rise")
    period = 1 / FREQUENCY
    if len(loop) < 2:
        raise wave.WaveError(f"only {len(loop)} clk_loop rises")
    starts = []
    for rise in loop:
        before = [k for k, edge in enumerate(clk) if edge < rise]
        if not before or rise - clk[before[-1]] > 0.5 * period:
            raise wave.WaveError(f"clk_loop rise at {rise:.4g} follows no clk edge within half a period")
        starts.append(before[-1])
    found["counts"] = [later - earlier for earlier, later in zip(starts, starts[1:])]

    # one load window over each S4 edge and one sample window over each S7 edge
    load_rise = wave.crossings(time, table["load"], vdd / 2, "rise")
    load_fall = wave.crossings(time, table["load"], vdd / 2, "fall")
    sample_rise = wave.crossings(time, table["sample"], vdd / 2, "rise")
    sample_fall = wave.crossings(time, table["sample"], vdd / 2, "fall")
    gclk = wave.crossings(time, table["gclk"], vdd / 2, "rise")
    for first in starts:
        if first + 8 >= len(clk):
            break
        s4, s7, s0 = clk[first + 4], clk[first + 7], clk[first + 8]
        found["load"] += wave.windows_around(load_rise, load_fall, [s4])
        found["sample"] += wave.windows_around(sample_rise, sample_fall, [s7])
        if wave.count_in(load_rise, clk[first], s0) != 1 or wave.count_in(sample_rise, clk[first], s0) != 1:
            raise wave.WaveError(f"the update at {clk[first]:.4g} has other than one load and one sample window")
        found["gated"].append(wave.count_in(gclk, clk[first], s0))
    complete = sum(1 for first in starts if first + 8 < len(clk))
    if len(found["load"]) != complete or len(found["sample"]) != complete:
        raise wave.WaveError("a window does not span its edge")
    return found


def stopped_power(table, vdd, spans, supply="i(vdd)"):
    """Mean power from one supply over the middle of each stop, in uW."""
    found = []
    for start, end, level in spans:
        begin, finish = start + 0.2 * (end - start), end - 0.1 * (end - start)
        found.append((level, -vdd * wave.average(table["time"], table[supply], begin, finish) * 1e6))
    return found


def line_events(edges, phases):
    """line_en events of the line run: the power-up release in the first update, a hold and a
    release at each pair of phases, and a last hold that flushes the line."""
    period = 1 / FREQUENCY
    events = [(edges[core.s0_edge(1) - 1][0] + core.LOGIC_DELAY, 1)]
    edge = core.s0_edge(1) + POWERUP_CYCLES
    for fall_phase, rise_phase in phases:
        events.append((edges[edge - 1][0] + fall_phase * period, 0))
        events.append((edges[edge + HOLD_CYCLES - 1][0] + rise_phase * period, 1))
        edge += HOLD_SPACING
    events.append((edges[edge - 1][0], 0))
    return events, edge + HOLD_CYCLES


LINE_VECTORS = ["clk", "lclk", "line_en", "xlgate.pass"] + core.PHASES


# power-up with empty selects: each stage comes up from the operating point in one of the states
# that leave its mux without a driven output, the line held as the logic holds it out of reset
#   stage 1: no leaf line set, its group nodes low; stage 2: no root line set, its output high;
#   stage 3: neither set; stage 4: no leaf line set
POWERUP_STATES = ("leaf", "root", "both", "leaf")


def empty_select_ics(vdd, states=POWERUP_STATES):
    """.ic entries that clear the select latches of each stage and park its floating mux nodes on
    the level that would keep the stage's register clock low."""
    ics = []
    for stage, state in enumerate(states, start=1):
        reg = f"xline.xs{stage}.xreg"
        mux = f"xline.xs{stage}.xmux"
        if state in ("leaf", "both"):
            ics += [f"v({reg}.xa{m})=0" for m in range(4)]
            ics += [f"v({mux}.g{j})=0" for j in range(4)]
        if state in ("root", "both"):
            ics += [f"v({reg}.xb{m})=0" for m in range(4)]
            ics.append(f"v(xline.xs{stage}.mout)={vdd:g}")
        if state not in ("leaf", "root", "both"):
            raise ValueError(f"unknown power-up state {state!r}")
    return ics


def settled(table, start):
    """The table from start on. The forced empty-select state relaxes in the first 2 ns, while the
    line is held and the reference has barely started, as the outputs settle with the supply at a
    real power-up; the judge starts at start, still inside the hold."""
    time = table["time"]
    keep = [index for index, value in enumerate(time) if value >= start]
    if not keep or time[0] >= start:
        raise wave.WaveError(f"the run does not span {start:.4g} s")
    return {name: [values[index] for index in keep] for name, values in table.items()}


def line_deck(cor, phases):
    """inbuf, lgate, the line, div8 and codecap from power-up with empty selects, line_en driven
    through the power-up release and the holds; the run ends HOLD_CYCLES after the last hold, so
    that the last edge crosses the line at ss and every edge count closes."""
    count = core.s0_edge(1) + POWERUP_CYCLES + HOLD_SPACING * len(phases) + HOLD_CYCLES + 1
    edges = core.clock_edges(FREQUENCY, DUTY, count)
    events, last = line_events(edges, phases)
    body = core.core_body(edges, events, [], extra_ics=empty_select_ics(cor["vdd"])) + [".option klu"]
    control = deck.transient(RUN_STEP, edges[last - 1][0], [f"v({name})" for name in LINE_VECTORS],
                             "{table}", tmax=core.COARSE_STEP)
    cells = ["inbuf", "lgate", "stage", "pbuf", "div8", "codecap"]
    lines = ["power-up with empty stage selects, then holds at several reference phases"]
    lines += common.header_lines(cor) + common.netlist_lines(cells) + common.parent_lines(["line"])
    return "\n".join(lines + body + control) + "\n", events


def judge_line(table, vdd, events):
    """Runts over every release and hold, missing edges after the power-up release and after the
    later releases, from two periods before the power-up release on."""
    result = core.judge(settled(table, events[0][0] - 2 / FREQUENCY), vdd, 1 / FREQUENCY, DUTY, events)
    spans = result["missing_spans"]
    if len(spans) != sum(1 for _, level in events if level == 1):
        raise wave.WaveError(f"{len(spans)} released spans for {len(events)} line_en events")
    return {"hold_runts": result["runts"] + result["cuts"] + result["extra"],
            "powerup_missing_edges": spans[0], "hold_missing_edges": sum(spans[1:]),
            "hold_release_cycles": max(result["release_cycles"]),
            "outside_high_half": sum(1 for item in result["timing"]
                                     if item["after_rise"] <= 0 or item["before_fall"] <= 0)}


def run_stop(cor, folder, out, failures, over):
    vdd = cor["vdd"]
    text, edges = stop_deck(cor)
    began = clock.time()
    try:
        table = core_table(deck.simulate(text.replace("{table}", "stop.txt"), folder, "stop",
                                         ["xcore.clk", "xcore.lclk", "xcore.gclk", "xcore.load",
                                          "xcore.sample", "clk_loop", "i(vvdd)"] + core.PHASES))
        out["stop_seconds"] = clock.time() - began
        found = judge_stop(table, vdd, edges, STOPS)
        power = stopped_power(table, vdd, stop_spans(edges, STOPS))
    except (wave.WaveError, common.BenchError) as exc:
        failures.append(f"stop run: {exc}")
        return
    for level, value in power:
        out[f"stopped_{level}_uw"] = value
    out["stopped_uw"] = max(value for _, value in power)
    out["stopped_edges"] = found["edges_in_stop"]
    out["stopped_cycles_min"] = min(found["counts"])
    out["stopped_cycles_max"] = max(found["counts"])
    narrow = [pair for pair in found["load"] + found["sample"] if min(pair) < WINDOW_MARGIN]
    out["stopped_narrow_windows"] = len(narrow)
    if narrow:
        failures.append(f"{len(narrow)} load or sample windows within {WINDOW_MARGIN * 1e12:.0f} ps of their edge")
    out["stopped_gated_min"] = min(found["gated"])
    out["stopped_gated_max"] = max(found["gated"])
    if found["edges_in_stop"]:
        over.append(f"stopped_edges: {found['edges_in_stop']} edges while the reference was stopped")
    if set(found["counts"]) != {8}:
        failures.append(f"clk cycles between clk_loop rises {sorted(set(found['counts']))}, 8 expected")
    if set(found["gated"]) != {1}:
        failures.append(f"gated sampler edges per update {sorted(set(found['gated']))}, 1 expected")


def run_line(cor, folder, out, failures, over, phases):
    text, events = line_deck(cor, phases)
    began = clock.time()
    try:
        table = deck.simulate(text.replace("{table}", "line.txt"), folder, "line", LINE_VECTORS)
        out["line_seconds"] = clock.time() - began
        found = judge_line(table, cor["vdd"], events)
    except (wave.WaveError, common.BenchError) as exc:
        failures.append(f"line run: {exc}")
        return
    out.update({name: value for name, value in found.items() if name != "outside_high_half"})
    if found["hold_runts"]:
        over.append(f"hold_runts: {found['hold_runts']} runts or extra edges")
    if found["powerup_missing_edges"]:
        over.append(f"powerup_missing_edges: {found['powerup_missing_edges']} missing edges after the release")
    if found["hold_missing_edges"]:
        failures.append(f"line run: {found['hold_missing_edges']} missing edges after the holds")
    if found["outside_high_half"]:
        failures.append("the gate changed outside a high half")


def run_breakdown(cor, folder, out, failures):
    text, edges = stop_deck(cor, breakdown=True)
    try:
        table = deck.simulate(text.replace("{table}", "breakdown.txt"), folder, "breakdown",
                              [f"i(v{name})" for name in core.SUPPLIES])
        for supply, block in zip(core.SUPPLIES, BREAKDOWN):
            for level, value in stopped_power(table, cor["vdd"], stop_spans(edges, STOPS), f"i(v{supply})"):
                out[f"stopped_{level}_{block}_uw"] = value
    except (wave.WaveError, common.BenchError) as exc:
        failures.append(f"breakdown run: {exc}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=("stop", "line", "breakdown"), help="one run")
    parser.add_argument("--all-phases", action="store_true",
                        help="hold and release at six phases of the reference instead of the three at its falling edge")
    args = parser.parse_args(argv)
    cor = common.corner()
    folder = deck.run_folder("stopped")
    # failures end the bench with exit 1; a figure that a row of the specification judges only
    # goes to over, so that signoff reads its value and fails the row
    failures = []
    over = []
    out = {}
    phases = HOLD_PHASES_ALL if args.all_phases else HOLD_PHASES
    if args.only in (None, "stop"):
        run_stop(cor, folder, out, failures, over)
    if args.only in (None, "line"):
        run_line(cor, folder, out, failures, over, phases)
    if args.only == "breakdown":
        run_breakdown(cor, folder, out, failures)

    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    for item in over:
        print(f"over its row's limit, judged by signoff: {item}", file=sys.stderr)
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
