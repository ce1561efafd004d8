#!/usr/bin/env python3
"""Held code jump through lgate: phase edge counts, lgate timing and delay."""

import argparse
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import core_deck as core  # noqa: E402
import periph_deck as deck  # noqa: E402
import periph_wave as wave  # noqa: E402

FREQUENCIES = (300e6, 450e6, 600e6)
DUTIES = (0.4, 0.6)
JUMP_CODE = 480
FINE_STEP = 5e-12


def jump_events(edges, frequency):
    """line_en and code events of the jump sequence, and the simulated stop time."""
    at = lambda update: edges[core.s0_edge(update) - 1][0] + core.LOGIC_DELAY  # noqa: E731
    en = [(at(1), 1), (at(2), 0), (at(4), 1), (at(5), 0), (at(7), 1)]
    code = [(at(3), JUMP_CODE), (at(6), 0)]

    # a last hold after three cycles flushes the line, so every edge count closes
    last = edges[core.s0_edge(7) + 2][0] + core.LOGIC_DELAY
    en.append((last, 0))
    stop = last + 4 / frequency + 2e-9
    return en, code, stop


def jump_deck(frequency, duty):
    edges = core.clock_edges(frequency, duty, core.s0_edge(8) + 2)
    en, code, stop = jump_events(edges, frequency)
    body = core.core_body(edges, en, code) + [".option klu"]
    vectors = (["v(clk)", "v(lclk)", "v(line_en)", "v(xlgate.pass)", "v(clk_loop)", "v(load)"]
               + [f"v({name})" for name in core.PHASES]
               + [f"v(xline.k4_{bit})" for bit in range(5, 9)])
    control = deck.transient(FINE_STEP, stop, vectors, "{table}", tmax=core.COARSE_STEP)
    cells = ["inbuf", "lgate", "stage", "pbuf", "div8", "codecap"]
    lines = ["held code jump"] + common.header_lines() + common.netlist_lines(cells)
    lines += common.parent_lines(["line"])
    return "\n".join(lines + body + control) + "\n", en, code


def margin_deck(frequency, duty):
    """lgate with stage 1 and pbuf0 as its load, at a uniform 5 ps step, through two releases
    and one hold at the logic's timing."""
    edges = core.clock_edges(frequency, duty, core.s0_edge(3) + 4)
    at = lambda update: edges[core.s0_edge(update) - 1][0] + core.LOGIC_DELAY  # noqa: E731
    en = [(at(1), 1), (at(2), 0), (at(3), 1)]
    vdd = common.corner()["vdd"]
    body = [deck.supply(name) for name in core.SUPPLIES] + ["vss vss 0 0"] + core.ref_source(edges, vdd)
    body += ["xin ref clk vdd_in vss inbuf", "cwire_clk clk vss 6f",
             "xlgate clk line_en lclk vdd_lg vss lgate", "cwire_lclk lclk vss 4f",
             "xs1 lclk o1 " + " ".join(f"c{bit}" for bit in range(core.CODE_BITS)) + " "
             + " ".join(f"k1_{bit}" for bit in range(core.CODE_BITS)) + " vdd_ln vss stage",
             "xpb0 lclk ph0 vdd_ln vss pbuf", "xpb90 o1 ph90 vdd_ln vss pbuf",
             "cwire_o1 o1 vss 6f", "clph0 ph0 vss 40f", "clph90 ph90 vss 40f",
             "xdiv8 clk clk_loop load sample vdd_dv vss div8",
             "cwire_load load vss 5f", "cwire_loop clk_loop vss 5f",
             "xcodecap clk load " + " ".join(f"d{bit}" for bit in range(core.CODE_BITS)) + " "
             + " ".join(f"c{bit}" for bit in range(core.CODE_BITS)) + " vdd_cc vss codecap"]
    body += [f"cwire_c{bit} c{bit} vss 3f" for bit in range(core.CODE_BITS)]
    body += [f"cwire_k{bit} k1_{bit} vss 3f" for bit in range(core.CODE_BITS)]
    body += core.pwl("line_en", "line_en", en, vdd, 0)
    body += [f"vd{bit} d{bit} 0 0" for bit in range(core.CODE_BITS)]
    state = wave.JOHNSON[core.START_STATE]
    ics = [f"v(xdiv8.r{k})={state[k] * vdd:g}" for k in range(4)]
    ics += [f"v(xcodecap.xb{bit}.s)={vdd:g}" for bit in range(core.CODE_BITS)]
    ics += ["v(xlgate.a)=0", f"v(xlgate.b)={vdd:g}", "v(xlgate.c)=0", f"v(lclk)={vdd:g}"]
    body += [".ic " + " ".join(ics), ".option klu"]
    stop = edges[core.s0_edge(3) + 2][0]
    vectors = ["v(clk)", "v(lclk)", "v(line_en)", "v(xlgate.pass)"]
    control = deck.transient(FINE_STEP, stop, vectors, "{table}", tmax=FINE_STEP)
    lines = ["lgate timing"] + common.header_lines() + common.netlist_lines(
        ["inbuf", "lgate", "stage", "pbuf", "div8", "codecap"])
    return "\n".join(lines + body + control) + "\n", en


def gate_margins(table, vdd, en_events, period):
    """Gate timing of every line_en change, and the clk to lclk delays of running edges."""
    time = table["time"]
    spans = core.held_spans(time, table["xlgate.pass"], vdd)
    changes = sorted([start for start, _ in spans if start > time[0]]
                     + [stop for _, stop in spans if stop is not None])
    if len(changes) != len(en_events):
        raise wave.WaveError(f"{len(changes)} gate changes for {len(en_events)} line_en changes")
    measured = []
    for when, level in sorted(en_events):
        kind = "rise" if level else "fall"
        near = [t for t in wave.crossings(time, table["line_en"], vdd / 2, kind) if abs(t - when) < 0.5e-9]
        if len(near) != 1:
            raise wave.WaveError(f"line_en {kind} near {when:.4g} not found")
        measured.append(near[0])
    clk_rises = wave.crossings(time, table["clk"], vdd / 2, "rise")
    clk_falls = wave.crossings(time, table["clk"], vdd / 2, "fall")
    timing = core.gate_timing(clk_rises, clk_falls, changes, measured)

    # running edges only: the first edge after a hold starts from a held level
    lclk = {kind: wave.crossings(time, table["lclk"], vdd / 2, kind) for kind in ("rise", "fall")}
    delays = []
    for kind, other, clk_edges in (("rise", "fall", clk_rises), ("fall", "rise", clk_falls)):
        for edge in clk_edges:
            after = [t for t in lclk[kind] if edge <= t < edge + 300e-12]
            if after and any(edge - period < t < edge for t in lclk[other]):
                delays.append(after[0] - edge)
    if not delays:
        raise wave.WaveError("no lclk edge follows clk")
    return timing, delays


def run_case(folder, frequency, duty):
    text, en, code = jump_deck(frequency, duty)
    name = f"jump_f{int(frequency / 1e6)}_d{int(duty * 100)}"
    vectors = ["clk", "lclk", "line_en", "xlgate.pass"] + core.PHASES
    vdd = common.corner()["vdd"]
    period = 1 / frequency
    began = clock.time()
    table = deck.simulate(text.replace("{table}", f"{name}.txt"), folder, name, vectors)
    result = core.judge(table, vdd, period, duty, en)
    result["count_timing"] = result.pop("timing")
    result["code_errors"] = code_check(table, vdd, result["spans"])
    result["count_seconds"] = clock.time() - began

    text, en = margin_deck(frequency, duty)
    began = clock.time()
    table = deck.simulate(text.replace("{table}", f"{name}_gate.txt"), folder, f"{name}_gate",
                          ["clk", "lclk", "line_en", "xlgate.pass"])
    result["timing"], result["delays"] = gate_margins(table, vdd, en, period)
    result["margin_seconds"] = clock.time() - began
    result["name"] = name
    return result


def code_check(table, vdd, spans):
    """Coarse bits of stage 4 a few ns after each release: 0, then JUMP_CODE, then 0."""
    expected = [0, JUMP_CODE, 0]
    releases = [stop for _, stop in spans if stop is not None]
    if len(releases) != len(expected):
        raise wave.WaveError(f"{len(releases)} releases, {len(expected)} expected")
    errors = 0
    for release, code in zip(releases, expected):
        bits = core.code_bits(code)
        for bit in range(5, 9):
            level = wave.levels(table["time"], table[f"xline.k4_{bit}"], [release + 2e-9], vdd)[0]
            errors += level != bits[bit]
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency", type=float, action="append", help="MHz, repeatable")
    parser.add_argument("--duty", type=float, action="append", help="percent, repeatable")
    args = parser.parse_args(argv)
    frequencies = [f * 1e6 for f in args.frequency] if args.frequency else FREQUENCIES
    duties = [d / 100 for d in args.duty] if args.duty else DUTIES
    folder = deck.run_folder("jump")
    failures = []
    out = {}
    totals = {"runts": 0, "cuts": 0, "missing": 0, "extra": 0, "code_errors": 0}
    worst = {}
    seconds = 0.0
    crashed = 0
    for frequency in frequencies:
        for duty in duties:
            try:
                result = run_case(folder, frequency, duty)
            except (wave.WaveError, common.BenchError) as exc:
                failures.append(f"f{int(frequency / 1e6)} d{int(duty * 100)}: {exc}")
                crashed += 1
                continue
            seconds += result["count_seconds"] + result["margin_seconds"]
            for key in totals:
                totals[key] += result[key]
            tag = result["name"].replace("jump_", "")
            for key in ("after_rise", "before_fall", "en_setup", "en_hold"):
                values = [item[key] for item in result["timing"]]
                if values:
                    out[f"{tag}_lgate_{key}_ps"] = min(values) * 1e12
                    worst[key] = min(worst.get(key, 1.0), min(values))
            if result["delays"]:
                out[f"{tag}_lgate_delay_ps"] = max(result["delays"]) * 1e12
                worst["delay"] = max(worst.get("delay", 0.0), max(result["delays"]))
            out[f"{tag}_release_cycles"] = max(result["release_cycles"])
            worst["release"] = max(worst.get("release", 0.0), max(result["release_cycles"]))
            out[f"{tag}_count_seconds"] = result["count_seconds"]
            out[f"{tag}_margin_seconds"] = result["margin_seconds"]
            if any(item["after_rise"] <= 0 or item["before_fall"] <= 0
                   for item in result["timing"] + result["count_timing"]):
                failures.append(f"{tag}: the gate changed outside a high half")

    # the totals stand only when every case ran
    if not crashed:
        out["jump_runts"] = totals["runts"] + totals["cuts"] + totals["extra"]
        out["jump_missing_edges"] = totals["missing"]
        out["jump_code_errors"] = totals["code_errors"]
    for key, value in worst.items():
        if key == "release":
            out["jump_release_cycles"] = value
        else:
            out[f"lgate_{key}_ps"] = value * 1e12
    out["jump_seconds"] = seconds
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    if totals["runts"] or totals["cuts"] or totals["extra"]:
        failures.append(f"{totals['runts']} runts, {totals['cuts']} cut pulses, {totals['extra']} extra edges")
    if totals["missing"]:
        failures.append(f"{totals['missing']} missing edges")
    if totals["code_errors"]:
        failures.append(f"{totals['code_errors']} stage-4 coarse bits wrong after a release")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
