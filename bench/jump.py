#!/usr/bin/env python3
"""Held code jump through lgate: phase edge counts, lgate timing and delay."""

import argparse
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import periph_deck as deck  # noqa: E402
import periph_wave as wave  # noqa: E402

CODE_BITS = 13
PHASES = ["ph0", "ph90", "ph180", "ph270", "ph360"]
FREQUENCIES = (300e6, 450e6, 600e6)
DUTIES = (0.4, 0.6)
JUMP_CODE = 480
SUPPLIES = ("vdd_in", "vdd_lg", "vdd_ln", "vdd_dv", "vdd_cc", "vdd_sa")

# the logic drives line_en and the code about 0.9 ns after S0 at div8, which is about 0.1 ns
# after the source edge
LOGIC_DELAY = 1.0e-9
REF_DELAY = 1.0e-9
FINE_STEP = 5e-12
COARSE_STEP = 40e-12

# div8 starts in S5, so source edge 3 starts the first update
START_STATE = 5
FIRST_S0 = 3

# full-swing thresholds and the shortest pulse that is not cut, as a share of the shorter half
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8
CUT_SHARE = 0.5


def gray(value):
    return value ^ (value >> 1)


def code_bits(code):
    """codecap inputs for a binary code: fine bits 0-4, Gray coarse bits 5-8, no vernier."""
    word = (code & 31) | (gray(code >> 5) << 5)
    return [(word >> bit) & 1 for bit in range(CODE_BITS)]


def clock_edges(frequency, duty, count, stops=()):
    """50 % times (rise, fall) of the first count source cycles.

    stops holds (edge, level, length): the reference stays high after rising edge number edge, or
    low after its falling edge, for length seconds, and then runs on with whole cycles."""
    period = 1 / frequency
    extend = {edge: (level, length) for edge, level, length in stops}
    edges = []
    rise = REF_DELAY + 50e-12
    for number in range(1, count + 1):
        level, length = extend.get(number, (None, 0.0))
        fall = rise + duty * period + (length if level == "high" else 0.0)
        edges.append((rise, fall))
        rise = fall + (1 - duty) * period + (length if level == "low" else 0.0)
    return edges


def ref_source(edges, vdd):
    """Reference PWL with 100 ps edges behind 50 ohm."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - 50e-12, 0.0), (rise + 50e-12, vdd), (fall - 50e-12, vdd), (fall + 50e-12, 0.0)]
    lines = ["vref ref_src 0 pwl(0 0"]
    for k in range(1, len(points), 8):
        lines.append("+ " + " ".join(f"{t:.9e} {v:.4g}" for t, v in points[k:k + 8]))
    lines[-1] += ")"
    return lines + ["rref ref_src ref 50"]


def s0_edge(update):
    """Source edge that starts update number (from 1)."""
    return FIRST_S0 + 8 * (update - 1)


def pwl(name, node, events, vdd, start):
    """Level source with 100 ps edges behind 50 ohm; events are (time, level) at the 50 % point."""
    points = [(0.0, start * vdd)]
    level = start
    for when, new in sorted(events):
        if new == level:
            continue
        points += [(when - 50e-12, level * vdd), (when + 50e-12, new * vdd)]
        level = new
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {node} 50"]


def core_body(edges, en_events, code_events, samplers=False, start_en=0, start_code=0,
              start_state=START_STATE, extra_ics=()):
    """inbuf, lgate, the line with its phase buffers, div8 and codecap; samplers on request.
    extra_ics are further .ic entries, such as a forced state of the stage registers."""
    vdd = common.corner()["vdd"]
    body = [deck.supply(name) for name in SUPPLIES] + ["vss vss 0 0"]
    body += ref_source(edges, vdd)

    body += ["xin ref clk vdd_in vss inbuf",
             "cwire_clk clk vss 6f",
             "xlgate clk line_en lclk vdd_lg vss lgate",
             "cwire_lclk lclk vss 4f",
             "xline lclk ph0 ph90 ph180 ph270 ph360 " + " ".join(f"c{bit}" for bit in range(CODE_BITS))
             + " vdd_ln vss line"]
    body += [f"cl{name} {name} vss 40f" for name in PHASES]
    body += ["xdiv8 clk clk_loop load sample vdd_dv vss div8",
             "cwire_load load vss 5f", "cwire_loop clk_loop vss 5f",
             "xcodecap clk load " + " ".join(f"d{bit}" for bit in range(CODE_BITS)) + " "
             + " ".join(f"c{bit}" for bit in range(CODE_BITS)) + " vdd_cc vss codecap"]
    body += [f"cwire_c{bit} c{bit} vss 3f" for bit in range(CODE_BITS)]
    if samplers:
        body += ["xgate ph0 sample pd_en gclk vdd_sa vss cgate",
                 "xdgate ph360 vdd_sa vdd_sa d360 vdd_sa vss cgate",
                 "cwire_gclk gclk vss 6f", "cwire_d360 d360 vss 6f",
                 "xvref vmid vdd_sa vss vref",
                 "xpd gclk d360 vmid pd_q pd_late vdd_sa vss saff",
                 "xh90 gclk ph90 vmid h90 h90_b vdd_sa vss saff",
                 "xh180 gclk ph180 vmid h180 h180_b vdd_sa vss saff",
                 "xh270 gclk ph270 vmid h270 h270_b vdd_sa vss saff"]
        body += [f"xload{k} d360 vss vmid load{k}_q load{k}_b vdd_sa vss saff" for k in range(1, 5)]
        body += ["vpd_en pd_en_src 0 {vdd}", "rpd_en pd_en_src pd_en 50"]

    # logic stand-in
    body += pwl("line_en", "line_en", en_events, vdd, start_en)
    start_bits = code_bits(start_code)
    for bit in range(CODE_BITS):
        events = [(when, code_bits(code)[bit]) for when, code in code_events]
        body += pwl(f"d{bit}", f"d{bit}", events, vdd, start_bits[bit])

    # known start: div8 state, codecap holding start_code, lgate holding or passing
    state = wave.JOHNSON[start_state]
    ics = [f"v(xdiv8.r{k})={state[k] * vdd:g}" for k in range(4)]
    ics += [f"v(xcodecap.xb{bit}.s)={(1 - start_bits[bit]) * vdd:g}" for bit in range(CODE_BITS)]
    level = start_en * vdd
    ics += [f"v(xlgate.a)={level:g}", f"v(xlgate.b)={vdd - level:g}", f"v(xlgate.c)={level:g}"]
    # a held start needs lclk high at the operating point too, or the stage registers can settle
    # on a select that ties lclk to a low tap against the weak hold pull-up
    if not start_en:
        ics.append(f"v(lclk)={vdd:g}")
    ics += list(extra_ics)
    body.append(".ic " + " ".join(ics))
    return body


def jump_events(edges, frequency):
    """line_en and code events of the jump sequence, and the simulated stop time."""
    at = lambda update: edges[s0_edge(update) - 1][0] + LOGIC_DELAY  # noqa: E731
    en = [(at(1), 1), (at(2), 0), (at(4), 1), (at(5), 0), (at(7), 1)]
    code = [(at(3), JUMP_CODE), (at(6), 0)]

    # a last hold after three cycles flushes the line, so every edge count closes
    last = edges[s0_edge(7) + 2][0] + LOGIC_DELAY
    en.append((last, 0))
    stop = last + 4 / frequency + 2e-9
    return en, code, stop


def jump_deck(frequency, duty):
    edges = clock_edges(frequency, duty, s0_edge(8) + 2)
    en, code, stop = jump_events(edges, frequency)
    body = core_body(edges, en, code) + [".option klu"]
    vectors = (["v(clk)", "v(lclk)", "v(line_en)", "v(xlgate.pass)", "v(clk_loop)", "v(load)"]
               + [f"v({name})" for name in PHASES]
               + [f"v(xline.k4_{bit})" for bit in range(5, 9)])
    control = deck.transient(FINE_STEP, stop, vectors, "{table}", tmax=COARSE_STEP)
    cells = ["inbuf", "lgate", "stage", "pbuf", "div8", "codecap"]
    lines = ["held code jump"] + common.header_lines() + common.netlist_lines(cells)
    lines += common.parent_lines(["line"])
    return "\n".join(lines + body + control) + "\n", en, code


# edges and pulses

def full_edges(time, value, vdd):
    """Full-swing edges as (time of the 50 % crossing, 'rise' or 'fall'), and the count of runts.

    A runt is an excursion that crosses 50 % and turns back before the far threshold."""
    low, mid, high = LOW_LEVEL * vdd, 0.5 * vdd, HIGH_LEVEL * vdd
    if len(time) != len(value) or len(time) < 2:
        raise wave.WaveError("time and value must be equal lists of two points or more")
    if value[0] <= low:
        state = "low"
    elif value[0] >= high:
        state = "high"
    else:
        raise wave.WaveError(f"start level {value[0]:.3f} V is neither low nor high")
    edges, runts = [], 0
    crossed = None
    for k in range(1, len(time)):
        before, after = value[k - 1], value[k]
        if (before - mid) * (after - mid) < 0 or after == mid:
            crossed = time[k - 1] + (time[k] - time[k - 1]) * (mid - before) / (after - before)
        if state == "low":
            if after >= high:
                edges.append((crossed, "rise"))
                state, crossed = "high", None
            elif after <= low and crossed is not None:
                runts += 1
                crossed = None
        else:
            if after <= low:
                edges.append((crossed, "fall"))
                state, crossed = "low", None
            elif after >= high and crossed is not None:
                runts += 1
                crossed = None
    return edges, runts


def cut_pulses(edges, shortest):
    """Pulses between consecutive full edges that are shorter than shortest."""
    return sum(1 for (t0, _), (t1, _) in zip(edges, edges[1:]) if t1 - t0 < shortest)


def held_spans(time, control, vdd):
    """(engage, release) times of the gate control (pass low holds); release None if still held."""
    falls = wave.crossings(time, control, vdd / 2, "fall")
    rises = wave.crossings(time, control, vdd / 2, "rise")
    changes = sorted([(t, "fall") for t in falls] + [(t, "rise") for t in rises])
    spans = []
    start = time[0] if control[0] < vdd / 2 else None
    for when, kind in changes:
        if kind == "fall":
            if start is not None:
                raise wave.WaveError(f"gate engaged twice, at {start:.4g} and {when:.4g}")
            start = when
        else:
            if start is None:
                raise wave.WaveError(f"gate released at {when:.4g} without a hold")
            spans.append((start, when))
            start = None
    if start is not None:
        spans.append((start, None))
    return spans


def count_edges(edges, start, stop):
    rises = sum(1 for t, kind in edges if kind == "rise" and start <= t < stop)
    falls = sum(1 for t, kind in edges if kind == "fall" and start <= t < stop)
    return rises, falls


def level_at(edges, when, start_level):
    level = start_level
    for t, kind in edges:
        if t >= when:
            break
        level = 1 if kind == "rise" else 0
    return level


def gate_timing(clk_rises, clk_falls, control_changes, en_changes):
    """For each gate change: margins to the clk rise before it and the clk fall after it, and of
    the en change to the falling edge that took it (setup) and the one before that (hold)."""
    found = []
    for change, en in zip(control_changes, en_changes):
        rise = max((t for t in clk_rises if t < change), default=None)
        fall = min((t for t in clk_falls if t > change), default=None)
        if rise is None or fall is None:
            raise wave.WaveError(f"gate change at {change:.4g} has no clk edge around it")
        captures = [t for t in clk_falls if t < rise]
        if len(captures) < 2:
            raise wave.WaveError(f"gate change at {change:.4g} has no falling edge before it")
        found.append({"after_rise": change - rise, "before_fall": fall - change,
                      "en_setup": captures[-1] - en, "en_hold": en - captures[-2]})
    return found


def judge(table, vdd, period, duty, en_events):
    """Edge counts, runts, cut pulses, held levels and gate timing of one jump run."""
    time = table["time"]
    edges = {}
    runts = 0
    cuts = 0
    shortest = CUT_SHARE * min(duty, 1 - duty) * period
    for name in ["lclk"] + PHASES:
        found, partial = full_edges(time, table[name], vdd)
        edges[name] = found
        runts += partial
        cuts += cut_pulses(found, shortest)

    spans = held_spans(time, table["xlgate.pass"], vdd)
    expected = sum(1 for _, level in en_events if level == 0) + 1
    if len(spans) != expected:
        raise wave.WaveError(f"{len(spans)} held spans, {expected} expected from line_en")
    if spans[-1][1] is not None:
        raise wave.WaveError("the run does not end held")

    # counts between releases: every lclk edge reaches every phase, and every phase ends held high
    missing_spans = []
    extra = 0
    bounds = [span[1] for span in spans[:-1]] + [time[-1]]
    for start, stop in zip(bounds, bounds[1:]):
        ref = count_edges(edges["lclk"], start, stop)
        missing = 0
        for name in PHASES:
            got = count_edges(edges[name], start, stop)
            for want, have in zip(ref, got):
                missing += max(0, want - have)
                extra += max(0, have - want)
            if level_at(edges[name], stop, 1) != 1:
                missing += 1
        missing_spans.append(missing)

    # the gate changes inside a high half only
    clk_rises = wave.crossings(time, table["clk"], vdd / 2, "rise")
    clk_falls = wave.crossings(time, table["clk"], vdd / 2, "fall")
    en_times = sorted(en_events)
    changes = []
    for start, stop in spans:
        if start > time[0]:
            changes.append(start)
        if stop is not None:
            changes.append(stop)
    en_crossings = [t for t, _ in en_times]
    if len(changes) != len(en_crossings):
        raise wave.WaveError(f"{len(changes)} gate changes for {len(en_crossings)} line_en changes")
    measured_en = []
    for when, level in en_times:
        kind = "rise" if level else "fall"
        near = [t for t in wave.crossings(time, table["line_en"], vdd / 2, kind) if abs(t - when) < 0.5e-9]
        if len(near) != 1:
            raise wave.WaveError(f"line_en {kind} near {when:.4g} not found")
        measured_en.append(near[0])
    timing = gate_timing(clk_rises, clk_falls, changes, measured_en)

    # release latency in cycles, from line_en rising to the first lclk fall
    release_cycles = []
    for (_, stop), (when, level) in zip(spans, [e for e in en_times if e[1] == 1]):
        del stop
        fall = min((t for t, kind in edges["lclk"] if kind == "fall" and t > when), default=None)
        if fall is None:
            raise wave.WaveError(f"lclk never falls after the release at {when:.4g}")
        release_cycles.append((fall - when) / period)

    return {"runts": runts, "cuts": cuts, "missing": sum(missing_spans), "missing_spans": missing_spans,
            "extra": extra, "timing": timing, "release_cycles": release_cycles, "spans": spans}


def margin_deck(frequency, duty):
    """lgate with stage 1 and pbuf0 as its load, at a uniform 5 ps step, through two releases
    and one hold at the logic's timing."""
    edges = clock_edges(frequency, duty, s0_edge(3) + 4)
    at = lambda update: edges[s0_edge(update) - 1][0] + LOGIC_DELAY  # noqa: E731
    en = [(at(1), 1), (at(2), 0), (at(3), 1)]
    vdd = common.corner()["vdd"]
    body = [deck.supply(name) for name in SUPPLIES] + ["vss vss 0 0"] + ref_source(edges, vdd)
    body += ["xin ref clk vdd_in vss inbuf", "cwire_clk clk vss 6f",
             "xlgate clk line_en lclk vdd_lg vss lgate", "cwire_lclk lclk vss 4f",
             "xs1 lclk o1 " + " ".join(f"c{bit}" for bit in range(CODE_BITS)) + " "
             + " ".join(f"k1_{bit}" for bit in range(CODE_BITS)) + " vdd_ln vss stage",
             "xpb0 lclk ph0 vdd_ln vss pbuf", "xpb90 o1 ph90 vdd_ln vss pbuf",
             "cwire_o1 o1 vss 6f", "clph0 ph0 vss 40f", "clph90 ph90 vss 40f",
             "xdiv8 clk clk_loop load sample vdd_dv vss div8",
             "cwire_load load vss 5f", "cwire_loop clk_loop vss 5f",
             "xcodecap clk load " + " ".join(f"d{bit}" for bit in range(CODE_BITS)) + " "
             + " ".join(f"c{bit}" for bit in range(CODE_BITS)) + " vdd_cc vss codecap"]
    body += [f"cwire_c{bit} c{bit} vss 3f" for bit in range(CODE_BITS)]
    body += [f"cwire_k{bit} k1_{bit} vss 3f" for bit in range(CODE_BITS)]
    body += pwl("line_en", "line_en", en, vdd, 0)
    body += [f"vd{bit} d{bit} 0 0" for bit in range(CODE_BITS)]
    state = wave.JOHNSON[START_STATE]
    ics = [f"v(xdiv8.r{k})={state[k] * vdd:g}" for k in range(4)]
    ics += [f"v(xcodecap.xb{bit}.s)={vdd:g}" for bit in range(CODE_BITS)]
    ics += ["v(xlgate.a)=0", f"v(xlgate.b)={vdd:g}", "v(xlgate.c)=0", f"v(lclk)={vdd:g}"]
    body += [".ic " + " ".join(ics), ".option klu"]
    stop = edges[s0_edge(3) + 2][0]
    vectors = ["v(clk)", "v(lclk)", "v(line_en)", "v(xlgate.pass)"]
    control = deck.transient(FINE_STEP, stop, vectors, "{table}", tmax=FINE_STEP)
    lines = ["lgate timing"] + common.header_lines() + common.netlist_lines(
        ["inbuf", "lgate", "stage", "pbuf", "div8", "codecap"])
    return "\n".join(lines + body + control) + "\n", en


def gate_margins(table, vdd, en_events, period):
    """Gate timing of every line_en change, and the clk to lclk delays of running edges."""
    time = table["time"]
    spans = held_spans(time, table["xlgate.pass"], vdd)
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
    timing = gate_timing(clk_rises, clk_falls, changes, measured)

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
    vectors = ["clk", "lclk", "line_en", "xlgate.pass"] + PHASES
    vdd = common.corner()["vdd"]
    period = 1 / frequency
    began = clock.time()
    table = deck.simulate(text.replace("{table}", f"{name}.txt"), folder, name, vectors)
    result = judge(table, vdd, period, duty, en)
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
        bits = code_bits(code)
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
