"""The line core from inbuf to codecap on bench sources, and the edge judge of its held runs."""

import common
import periph_deck as deck
import periph_wave as wave

CODE_BITS = 13
PHASES = ["ph0", "ph90", "ph180", "ph270", "ph360"]
SUPPLIES = ("vdd_in", "vdd_lg", "vdd_ln", "vdd_dv", "vdd_cc", "vdd_sa")

# the logic drives line_en and the code about 0.9 ns after S0 at div8, which is about 0.1 ns
# after the source edge
LOGIC_DELAY = 1.0e-9
REF_DELAY = 1.0e-9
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
