#!/usr/bin/env python3
"""inbuf, div8, codecap and the sampler gates at 600 and 300 MHz: update windows, gated edges, power."""

import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor

import common
import periph_deck as deck
import periph_wave as wave

FREQUENCIES = (600e6, 300e6)
STEPS_PER_CYCLE = 200
MARGIN_STEP = 5e-12
SUPPLIES = ("vdd_in", "vdd_dv", "vdd_cc", "vdd_pb", "vdd_gt", "vdd_sa", "vdd_lg", "vdd_aux")
POWER = {"inbuf": ["vdd_in"], "div8": ["vdd_dv"], "codecap": ["vdd_cc"], "pbuf": ["vdd_pb"],
         "gates": ["vdd_gt"], "samplers": ["vdd_sa"]}
STATE_NODES = ["xdiv.qb0", "xdiv.qb1", "xdiv.qb2", "xdiv.qb3"]
RAW_NODES = ["xdiv.r0", "xdiv.r1", "xdiv.r2", "xdiv.r3"]
BAD_STATES = ((0, 1, 0, 0), (1, 0, 1, 1))
CODE_BITS = 13


def initial_state(state, vdd):
    return [".ic " + " ".join(f"v({node})={bit * vdd:g}" for node, bit in zip(RAW_NODES, state))]


def full_deck(frequency, state, cycles):
    period = 1 / frequency
    body = [deck.supply(name) for name in SUPPLIES] + ["vss vss 0 0"]

    # reference and the 360 stand-in, a quarter period later
    body += deck.clock_source("ref", "ref", period, 2 * period)
    body += deck.clock_source("late", "late", period, 2.25 * period)
    body += ["xin ref clk vdd_in vss inbuf",
             "xaux late late_buf vdd_aux vss inbuf"]

    # reference loads: stage 1 input (estimate), 20 um of wire
    body += ["cstage clk 0 5f", "cwire clk 0 2f",
             "xdiv clk clk_loop load sample vdd_dv vss div8",
             "xpb0 clk ph0 vdd_pb vss pbuf", "cph0 ph0 0 40f",
             "xpb360 late_buf ph360 vdd_pb vss pbuf", "cph360 ph360 0 40f"]

    # window and loop clock wires, 50 um each
    body += ["cload load 0 5f", "csample sample 0 5f", "cloop clk_loop 0 5f"]

    # sampler gates; d360 carries the pd input and three sampler clocks to match gclk
    body += ["xcg ph0 sample vdd_lg gclk vdd_gt vss cgate",
             "xdg ph360 vdd_gt vdd_gt d360 vdd_gt vss cgate",
             "cgclk gclk 0 3f", "cd360 d360 0 3f",
             "xref vmid vdd_sa vss vref",
             "xpd gclk d360 vmid pd_q pd_late vdd_sa vss saff",
             "xh90 gclk vss vmid h90 h90b vdd_sa vss saff",
             "xh180 gclk vss vmid h180 h180b vdd_sa vss saff",
             "xh270 gclk vdd_sa vmid h270 h270b vdd_sa vss saff"]
    body += [f"xdm{k} d360 vss vmid dm{k}q dm{k}qb vdd_sa vss saff" for k in range(3)]

    # code source: a kit flip-flop toggling on clk_loop, through kit buffers
    body += ["xcode clk_loop code_d vss vss vdd_lg vdd_lg code code_d sky130_fd_sc_hd__dfxbp_1"]
    for bit in range(CODE_BITS):
        source = "code" if bit % 2 == 0 else "code_d"
        body.append(f"xbuf{bit} {source} vss vss vdd_lg vdd_lg d{bit} sky130_fd_sc_hd__buf_2")
    body.append("xcc clk load " + " ".join(f"d{bit}" for bit in range(CODE_BITS)) + " "
                + " ".join(f"q{bit}" for bit in range(CODE_BITS)) + " vdd_cc vss codecap")
    # stage-register input and 10 um of wire on each code bit
    body += [f"cq{bit} q{bit} 0 4f" for bit in range(CODE_BITS)]
    body += initial_state(state, common.corner()["vdd"])

    vectors = (["v(clk)", "v(ph0)", "v(ph360)", "v(gclk)", "v(d360)", "v(clk_loop)", "v(load)",
                "v(sample)"] + [f"v({node})" for node in STATE_NODES]
               + [f"v(d{bit})" for bit in range(CODE_BITS)] + [f"v(q{bit})" for bit in range(CODE_BITS)]
               + [f"i(v{name})" for name in SUPPLIES])
    stop = (cycles + 2) * period
    step = min(period / STEPS_PER_CYCLE, MARGIN_STEP)
    control = deck.transient(step, stop, vectors, "{table}")
    return deck.deck("div8 and sampler gate bench", ["inbuf", "pbuf", "saff", "cgate", "div8", "codecap"],
                     body, control, std_cells=True)


def counter_deck(frequency, state, cycles):
    period = 1 / frequency
    body = [deck.supply("vdd"), "vss vss 0 0"]
    body += deck.clock_source("ref", "ref", period, 2 * period)
    body += ["xin ref clk vdd vss inbuf", "cstage clk 0 30f",
             "xdiv clk clk_loop load sample vdd vss div8",
             "cload load 0 5f", "csample sample 0 5f", "cloop clk_loop 0 5f"]
    body += initial_state(state, common.corner()["vdd"])
    vectors = ["v(clk)"] + [f"v({node})" for node in STATE_NODES]
    control = deck.transient(period / STEPS_PER_CYCLE, (cycles + 2) * period, vectors, "{table}")
    return deck.deck("div8 power-up state", ["inbuf", "div8"], body, control)


def run(text, folder, name, vectors):
    return deck.simulate(text.replace("{table}", f"{name}.txt"), folder, name, vectors)


def states_before_edges(table, vdd):
    """Counter state (q0..q3) just before each rising clk edge, from the static qb nodes."""
    rises = wave.crossings(table["time"], table["clk"], vdd / 2, "rise")
    period = rises[1] - rises[0]
    times = [edge - 0.1 * period for edge in rises if edge - 0.1 * period > table["time"][0]]
    columns = [wave.levels(table["time"], table[node], times, vdd) for node in STATE_NODES]
    return [tuple(1 - column[k] for column in columns) for k in range(len(times))], rises


def update_edges(clk_rises, clk_loop_rises, period):
    """For every clk_loop rise, the clk rise that started S0 (the last one before it)."""
    starts = []
    for loop in clk_loop_rises:
        before = [edge for edge in clk_rises if edge < loop]
        if not before or loop - before[-1] > 0.5 * period:
            raise wave.WaveError(f"clk_loop rise at {loop:.4g} follows no clk edge within half a period")
        starts.append(clk_rises.index(before[-1]))
    return starts


def judge_full(table, period, vdd, recover):
    """Windows, gated edges and code transfer for every complete update after recovery."""
    time = table["time"]
    half = vdd / 2
    clk = wave.crossings(time, table["clk"], half, "rise")
    ph0 = wave.crossings(time, table["ph0"], half, "rise")
    loop = wave.crossings(time, table["clk_loop"], half, "rise")
    gclk = wave.crossings(time, table["gclk"], half, "rise")
    sample_rise = wave.crossings(time, table["sample"], half, "rise")
    sample_fall = wave.crossings(time, table["sample"], half, "fall")
    load_rise = wave.crossings(time, table["load"], half, "rise")
    load_fall = wave.crossings(time, table["load"], half, "fall")

    starts = [k for k in update_edges(clk, loop, period) if k >= recover + 1]
    if len(starts) < 2:
        raise wave.WaveError(f"only {len(starts)} updates after recovery")
    figures = {"gated": [], "sample": [], "load": [], "gate_delay": [], "code_errors": 0}
    for first, after in zip(starts, starts[1:]):
        if after - first != 8:
            raise wave.WaveError(f"update of {after - first} cycles, 8 expected")
        s7_clk, s0_clk = clk[first + 7], clk[after]
        s4_clk = clk[first + 4]
        s7_ph0 = wave.edge_after(ph0, s7_clk)

        # exactly one gated edge, and it is the one after S7
        count = wave.count_in(gclk, clk[first], s0_clk)
        figures["gated"].append(count)
        inside = [edge for edge in gclk if s7_clk < edge < s7_clk + period / 2]
        if count == 1 and len(inside) != 1:
            raise wave.WaveError(f"the gated edge of the update at {clk[first]:.4g} is not on S7")
        if inside:
            figures["gate_delay"].append(inside[0] - s7_ph0)

        figures["sample"] += wave.windows_around(sample_rise, sample_fall, [s7_ph0])
        figures["load"] += wave.windows_around(load_rise, load_fall, [s4_clk])

        # each code bit takes d at S4 and holds it to the next S4
        probes = [s4_clk - 0.05 * period, clk[first + 5] - 0.1 * period, s0_clk - 0.1 * period]
        if after + 4 < len(clk):
            probes.append(clk[after + 4] - 0.05 * period)
        for bit in range(CODE_BITS):
            taken = wave.levels(time, table[f"d{bit}"], probes[:1], vdd)[0]
            held = wave.levels(time, table[f"q{bit}"], probes[1:], vdd)
            figures["code_errors"] += sum(1 for level in held if level != taken)
    if len(figures["sample"]) != len(starts) - 1 or len(figures["load"]) != len(starts) - 1:
        raise wave.WaveError("a window does not span its edge")
    return figures, starts


def block_power(table, start, stop, vdd):
    return {block: sum(-vdd * wave.average(table["time"], table[f"i(v{name})"], start, stop)
                       for name in names) * 1e6
            for block, names in POWER.items()}


def dgate_delay(table, vdd, start):
    ph360 = [edge for edge in wave.crossings(table["time"], table["ph360"], vdd / 2, "rise") if edge > start]
    d360 = wave.crossings(table["time"], table["d360"], vdd / 2, "rise")
    return [wave.edge_after(d360, edge) - edge for edge in ph360[:-1]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    cor = common.corner()
    vdd = cor["vdd"]
    folder = deck.run_folder("div8_gate")
    failures = []
    out = {}

    jobs = []
    for frequency in FREQUENCIES:
        tag = f"f{int(frequency / 1e6)}"
        jobs.append((tag + "_main", full_deck(frequency, BAD_STATES[0], 34), frequency, "full"))
        jobs.append((tag + "_bad", full_deck(frequency, BAD_STATES[1], 26), frequency, "full"))
        for state in itertools.product((0, 1), repeat=4):
            name = tag + "_state" + "".join(map(str, state))
            jobs.append((name, counter_deck(frequency, state, 16), frequency, "counter"))

    def one(job):
        name, text, frequency, kind = job
        vectors = ["clk"] + STATE_NODES
        return name, frequency, kind, run(text, folder, name, vectors)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, jobs))

    recover_worst = 0
    worst = {"sample_setup": [], "sample_hold": [], "load_setup": [], "load_hold": [], "gated": []}
    for name, frequency, kind, table in results:
        period = 1 / frequency
        tag = name.split("_")[0]
        try:
            states, _ = states_before_edges(table, vdd)
            recover = wave.recovery(states)
        except wave.WaveError as exc:
            failures.append(f"{name}: {exc}")
            continue
        recover_worst = max(recover_worst, recover)
        if kind != "full":
            continue
        try:
            figures, starts = judge_full(table, period, vdd, recover)
        except wave.WaveError as exc:
            failures.append(f"{name}: {exc}")
            continue
        setup, hold = wave.worst_margins(figures["sample"])
        load_setup, load_hold = wave.worst_margins(figures["load"])
        worst["sample_setup"].append(setup)
        worst["sample_hold"].append(hold)
        worst["load_setup"].append(load_setup)
        worst["load_hold"].append(load_hold)
        worst["gated"] += figures["gated"]
        if figures["code_errors"]:
            failures.append(f"{name}: {figures['code_errors']} code bits not taken at S4 or not held")
        if name.endswith("_main"):
            clk = wave.crossings(table["time"], table["clk"], vdd / 2, "rise")
            delays = dgate_delay(table, vdd, clk[starts[0]])
            out[f"{tag}_cgate_delay_ps"] = max(figures["gate_delay"]) * 1e12
            out[f"{tag}_dgate_delay_ps"] = max(delays) * 1e12
            out[f"{tag}_gate_mismatch_ps"] = (max(figures["gate_delay"]) - max(delays)) * 1e12
            for block, power in block_power(table, clk[starts[-2]], clk[starts[-1]], vdd).items():
                out[f"{tag}_{block}_uw"] = power
            for node in ("clk", "ph0", "gclk", "d360"):
                rise, fall = wave.transition_times(table["time"], table[node], vdd)
                out[f"{tag}_{node}_rise_ps"] = rise * 1e12
                out[f"{tag}_{node}_fall_ps"] = fall * 1e12
        out[f"{tag}_sample_setup_ps"] = min(out.get(f"{tag}_sample_setup_ps", 1e9), setup * 1e12)
        out[f"{tag}_sample_hold_ps"] = min(out.get(f"{tag}_sample_hold_ps", 1e9), hold * 1e12)
        out[f"{tag}_load_setup_ps"] = min(out.get(f"{tag}_load_setup_ps", 1e9), load_setup * 1e12)
        out[f"{tag}_load_hold_ps"] = min(out.get(f"{tag}_load_hold_ps", 1e9), load_hold * 1e12)

    if worst["gated"]:
        if any(count != 1 for count in worst["gated"]):
            failures.append(f"gated edges per update {sorted(set(worst['gated']))}, 1 expected")
        out["gated_edges_per_update"] = max(worst["gated"], key=lambda count: abs(count - 1))
    if worst["sample_setup"] and len(worst["sample_setup"]) == 2 * len(FREQUENCIES):
        out["sample_setup_ps"] = min(worst["sample_setup"]) * 1e12
        out["sample_hold_ps"] = min(worst["sample_hold"]) * 1e12
        out["load_setup_ps"] = min(worst["load_setup"]) * 1e12
        out["load_hold_ps"] = min(worst["load_hold"]) * 1e12
    else:
        failures.append("not every full run gave its windows")
    out["div8_recover_cycles"] = recover_worst
    if recover_worst > 8:
        failures.append(f"div8 took {recover_worst} cycles to enter its cycle")
    if "f600_inbuf_uw" in out:
        out["inbuf_div8_codecap_uw"] = out["f600_inbuf_uw"] + out["f600_div8_uw"] + out["f600_codecap_uw"]

    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
