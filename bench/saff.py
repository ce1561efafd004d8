#!/usr/bin/env python3
"""Sampler timing: the d edge time that decides 50/50, clk-to-q and metastable resolution."""

import sys
from concurrent.futures import ThreadPoolExecutor

import common
import periph_deck as deck
import periph_wave as wave

FREQUENCY = 600e6
PERIOD = 1 / FREQUENCY
EDGE = 3
RESOLUTION = 0.01e-12
SPAN = 300e-12
ROUNDS = 16


def saff_deck(d_time):
    """Detector arrangement; d rises once, near the clk edge EDGE, and stays high."""
    vdd = common.corner()["vdd"]
    body = [deck.supply("vdd"), "vss vss 0 0"]
    body += deck.clock_source("ref", "ref", PERIOD, PERIOD)
    body += [f"vlate late_src 0 pwl(0 0 {d_time:.6e} 0 {d_time + 100e-12:.6e} {vdd:g})",
             "rlate late_src late 50"]

    # 0 path: inbuf, pbuf0 with 40 fF, cgate; 360 path: inbuf, pbuf360 with 40 fF, dgate
    body += ["xin ref clk vdd vss inbuf", "cclk clk 0 7f",
             "xpb0 clk ph0 vdd vss pbuf", "cph0 ph0 0 40f",
             "xcg ph0 vdd vdd gclk vdd vss cgate",
             "xhc0 ph0 hc0_b hc0_i vdd vss hcheck_clock_late",
             "xinl late late_buf vdd vss inbuf", "clate late_buf 0 7f",
             "xpb360 late_buf ph360 vdd vss pbuf", "cph360 ph360 0 40f",
             "xdg ph360 vdd vdd d360 vdd vss cgate",
             "xhc360 ph360 hc360_b hc360_i vdd vss hcheck_clock",
             "cgclk gclk 0 6f", "cd360 d360 0 6f",
             "xref vmid vdd vss vref"]

    # pd under test and three more samplers on gclk; d360 carries seven sampler clocks, gclk one d pin
    body += ["xpd gclk d360 vmid q qb vdd vss saff"]
    body += [f"xgl{k} gclk vss vmid gl{k}q gl{k}qb vdd vss saff" for k in range(3)]
    body += [f"xdm{k} d360 vss vmid dm{k}q dm{k}qb vdd vss saff" for k in range(7)]
    body += ["xgclkload vss gclk vmid gclkload_q gclkload_b vdd vss saff"]
    body += ["cq q 0 5f", "cqb qb 0 5f"]

    vectors = ["v(gclk)", "v(d360)", "v(q)", "v(qb)", "v(vmid)"]
    control = deck.transient(0.5e-12, (EDGE + 1.5) * PERIOD, vectors, "{table}",
                             tmax=1e-12)
    return deck.deck("sampler timing bench", ["inbuf", "pbuf", "saff", "cgate", "hcheck"], body, control)


def judge(table, vdd):
    """Decision, pin times and resolution of the EDGE-th gclk edge."""
    time = table["time"]
    gclk = wave.crossings(time, table["gclk"], vdd / 2, "rise")
    if len(gclk) < EDGE:
        raise wave.WaveError(f"{len(gclk)} gclk edges, {EDGE} needed")
    edge = gclk[EDGE - 1]
    d_rise = wave.crossings(time, table["d360"], vdd / 2, "rise")
    if len(d_rise) != 1:
        raise wave.WaveError(f"d has {len(d_rise)} rising edges, 1 expected")
    before = wave.levels(time, table["q"], [edge - 0.1 * PERIOD], vdd)[0]
    if before != 0:
        raise wave.WaveError("q was not 0 before the edge under test")
    half, late = edge + 0.5 * PERIOD, edge + 0.9 * PERIOD
    q = wave.levels(time, table["q"], [half, late], vdd)
    qb = wave.levels(time, table["qb"], [half, late], vdd)
    resolved = q[0] == q[1] and qb[0] == qb[1] and q[0] != qb[0]
    moves = [t for name in ("q", "qb") for direction in ("rise", "fall")
             for t in wave.crossings(time, table[name], vdd / 2, direction) if edge < t < late]
    return {"decision": q[1], "d_pin": d_rise[0] - edge, "resolved": resolved,
            "settle": max(moves) - edge if moves else 0.0,
            "clk_to_q": max(moves) - edge if q[1] == 1 and moves else None}


def main():
    vdd = common.corner()["vdd"]
    folder = deck.run_folder("saff")

    def simulate(d_time):
        name = f"d{round(d_time * 1e18)}"
        table = deck.simulate(saff_deck(d_time).replace("{table}", f"{name}.txt"), folder, name,
                              ["gclk", "d360", "q", "qb"])
        result = judge(table, vdd)
        result["vmid"] = table["vmid"][-1]
        return result

    nominal = EDGE * PERIOD
    failures = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        early_end, late_end = pool.map(simulate, [nominal - SPAN, nominal + SPAN])
        if early_end["decision"] != 1 or late_end["decision"] != 0:
            print("FAIL the bracket ends do not decide 1 early and 0 late", file=sys.stderr)
            return 1
        early, late = nominal - SPAN, nominal + SPAN
        ends = (early_end, late_end)
        for _ in range(ROUNDS):
            if late - early <= RESOLUTION:
                break
            points = [early + (late - early) / 3, early + 2 * (late - early) / 3]
            first, second = pool.map(simulate, points)
            if first["decision"] == 0:
                late, ends = points[0], (ends[0], first)
            elif second["decision"] == 0:
                early, late, ends = points[0], points[1], (first, second)
            else:
                early, ends = points[1], (second, ends[1])
        else:
            failures.append(f"bracket still {(late - early) * 1e12:.3g} ps after {ROUNDS} rounds")

    offset = 0.5 * (ends[0]["d_pin"] + ends[1]["d_pin"])
    settle = max(end["settle"] for end in ends)
    resolved = all(end["resolved"] for end in ends)
    if not resolved:
        failures.append("a decision at the 50/50 point is not settled half a period after clk")
    if early_end["clk_to_q"] is None:
        failures.append("q did not rise with d well ahead of clk")

    figures = {"offset_pin_ps": offset * 1e12,
               "bracket_ps": (ends[1]["d_pin"] - ends[0]["d_pin"]) * 1e12,
               "clk_to_q_ps": (early_end["clk_to_q"] or 0.0) * 1e12,
               "meta_resolve_ps": settle * 1e12,
               "meta_pass": 1 if resolved and settle < 0.5 * PERIOD else 0,
               "vmid_v": early_end["vmid"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures or not figures["meta_pass"] else 0


if __name__ == "__main__":
    sys.exit(main())
