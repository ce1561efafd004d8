"""Stage bench: the select margins, the fine node's edge and its charge sharing, on the line or one stage
loaded as in the core, the code entering through codecap."""

import argparse
import concurrent.futures
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import decks  # noqa: E402
from common import BenchError  # noqa: E402


# the codes of the margin plan and the fine edge: the walk at 600 MHz ends by band 4, because at ff
# fine 0 of band 3 reads 1.498 ns, under the period (bench stage at ff in the signoff run of d15d6e8),
# and the first band top at 600 MHz or longer lies in bands 0 to 2, at every corner (sizing/tables)
OWN_BANDS = 5


def own_points():
    """Fine 0 of bands 0 to 4 and fine 31 of bands 0 to 3."""
    return [(band * decks.FINE_CODES + fine, 0) for band in range(OWN_BANDS) for fine in (0, decks.TOP_FINE)
            if band < OWN_BANDS - 1 or fine == 0]


def weight_points():
    """Codes the model's table is built from: fine 0 of every band, and each fine bit alone and fine 31
    in the two weight bands."""
    codes = [coarse * decks.FINE_CODES for coarse in range(decks.COARSE_CODES)]
    for coarse in decks.WEIGHT_BANDS:
        codes += ([coarse * decks.FINE_CODES + (1 << bit) for bit in range(5)]
                  + [coarse * decks.FINE_CODES + decks.TOP_FINE])
    return codes


def interpolate_weights(table):
    """Delay of all 512 codes from fine 0 of every band and the fine weights of the two weight bands.
    As in interpolate_table, a bit's weight and the rest that the bits leave of the span of fine 31
    are linear in the band number, and the rest is spread over the bits by weight."""
    low, high = decks.WEIGHT_BANDS
    weights, rests = {}, {}
    for coarse in decks.WEIGHT_BANDS:
        base = coarse * decks.FINE_CODES
        needed = [base, base + decks.TOP_FINE] + [base + (1 << bit) for bit in range(5)]
        if not all(code in table for code in needed):
            raise BenchError(f"band {coarse} lacks a fine weight code")
        if table[base + decks.TOP_FINE] <= table[base]:
            raise BenchError(f"band {coarse} is not monotonic")
        weights[coarse] = [table[base + (1 << bit)] - table[base] for bit in range(5)]
        rests[coarse] = table[base + decks.TOP_FINE] - table[base] - sum(weights[coarse])
    total = sum(1 << bit for bit in range(5))
    full = {}
    for coarse in range(decks.COARSE_CODES):
        base = coarse * decks.FINE_CODES
        if base not in table:
            raise BenchError(f"band {coarse} not measured at fine 0")
        position = (coarse - low) / (high - low)
        rest = rests[low] + position * (rests[high] - rests[low])
        band = [weights[low][bit] + position * (weights[high][bit] - weights[low][bit]) + rest * (1 << bit) / total
                for bit in range(5)]
        for fine in range(decks.FINE_CODES):
            full[base + fine] = table[base] + sum(band[bit] for bit in range(5) if fine >> bit & 1)
    return full


# edges at a steady clock

def edge_time(time, values, low, high, direction):
    """10 to 90 % times of every full edge in one direction. An edge is full when it is the first
    crossing of its end level after its start level; a swing that turns back before its end level
    leaves no edge here (the fine node's partial swings are counted apart)."""
    if direction == "rise":
        starts, ends = decks.crossings(time, values, low, "rise"), decks.crossings(time, values, high, "rise")
    else:
        starts, ends = decks.crossings(time, values, high, "fall"), decks.crossings(time, values, low, "fall")
    times = []
    for index, end in enumerate(ends):
        start = decks.last_before(starts, end)
        if index and ends[index - 1] > start:
            continue
        times.append(end - start)
    return times


EDGE_CYCLES = 9


def fine_nodes(stage):
    return [f"xline.o{stage}"]


def edge_deck(cor, code):
    vectors = ["clk", "ph0", "ph360"] + [node for stage in range(1, 5) for node in fine_nodes(stage)]
    text, edges = decks.steady_deck(cor, code, 15, 0.4, decks.T600, EDGE_CYCLES, vectors, "stage edges at fine 31")
    return text, vectors, edges


def edge_figures(wave, vdd, edges, line_ns):
    """Worst 10 to 90 % full edge of the fine nodes, their swings that turn back before the far
    level, and the full-swing edge count on ph360 for the ph0 rising edges from the third input
    cycle on whose 360 edge falls within the run."""
    line = line_ns * 1e-9
    starts = [edge for edge in decks.crossings(wave.time, wave["ph0"], vdd / 2, "rise")
              if edge > edges[2][1] - decks.EDGE]
    expected = [start for start in starts if start + line + 0.3e-9 < wave.time[-1]]
    if not expected:
        raise BenchError("no input edge whose 360 edge lies in the run")
    worst_edge = 0.0
    swings = 0
    for name in wave.values:
        if name in ("clk", "ph0", "ph360"):
            continue
        swings += decks.partial_swings(wave.time, wave[name], 0.1 * vdd, 0.9 * vdd)
        for direction in ("rise", "fall"):
            times = [value for value in edge_time(wave.time, wave[name], 0.1 * vdd, 0.9 * vdd, direction)]
            if not times:
                raise BenchError(f"no full {direction} on {name}")
            worst_edge = max(worst_edge, max(times))
    full, partial = decks.full_edges(wave.time, wave["ph360"], vdd, expected[0] + line - 0.5e-9,
                                     expected[-1] + line + 0.3e-9)
    return worst_edge, swings, full, partial, len(expected)


# select timing

# from a 5 ps to a 10 ps step no margin moved by more than 1.4 ps at any corner; 20 ps moved one by
# 2.9 ps at ss
MARGIN_TMAX = 10e-12


def margin_plan(table):
    """The walk steps taken at 600 MHz and the band crossing at the shortest band-top period, which
    leave the least time between a select change and the taps' next edges. The crossing's band is
    entered by uncounted steps."""
    walk = [step for step in decks.walk_plan(table) if step[0] == decks.T600]
    crossing = decks.crossing_plan(table)[:3]
    if not crossing:
        raise BenchError("no band top lies between 300 and 600 MHz")
    period, top, _ = crossing[0]
    last = walk[-1][1] // decks.FINE_CODES
    if last * decks.FINE_CODES not in table or table[last * decks.FINE_CODES] * 1e-9 + 20e-12 <= decks.T600:
        raise BenchError(f"the walk at 600 MHz goes on past band {last}, which was not read")
    target = top // decks.FINE_CODES
    direction = 1 if target > last else -1
    entry = [(period, coarse * decks.FINE_CODES + decks.TOP_FINE, False)
             for coarse in range(last + direction, target, direction)]
    return walk + entry + [(period, top, False)] + crossing[1:]


# fine switch after a long off time

PRELOAD_GAP = 1.0e-9
SWITCH_IDLE = 200e-9
SWITCH_NODES = ["in", "o1", "o2"]
SWITCH_LEAD = 0.5e-9
SWITCH_TMAX = 1e-9


def fine_switch_deck(cor):
    """Stages xs0 to xs2 at fine 0 for 200 ns with the input low, fine 31 loaded at the next rising
    edge."""
    vdd = cor["vdd"]
    fall = decks.START + decks.EDGE / 2
    edges = [(fall, fall + decks.PRELOAD_LOW),
             (fall + decks.PRELOAD_LOW + PRELOAD_GAP, fall + decks.PRELOAD_LOW + PRELOAD_GAP + SWITCH_IDLE)]
    source = f"vsrc src 0 pwl({' '.join(decks.clock_points(vdd, edges))})"
    codes = decks.code_sources(vdd, [(0, 0, 0), (edges[1][0] + 100e-9, decks.TOP_FINE, 0)])
    lines = decks.stage_lines(cor, "fine switch after a long off time", source, codes, True)
    lines += decks.stage_nodesets(0, 0, vdd, ("xs0", "xs1", "xs2"))
    stop = edges[1][1] + 3 * decks.stage_estimate(cor, decks.TOP_FINE) + 1e-9
    vectors = ["clk"] + SWITCH_NODES
    # the idle stretch carries no edge, so it runs at steps of up to 1 ns (200 ps read the same
    # fine_node_min_v at ss within 0.01 mV), and the tick source keeps the step fine over the last edge
    lines += tick_source(edges[1][1] - SWITCH_LEAD, stop)
    lines += decks.control(stop, vectors, "fine.txt", tmax=SWITCH_TMAX)
    return "\n".join(lines) + "\n", vectors, edges[1][1]


# ngspice cuts the step to a tenth of the gap after every source corner and then at most doubles it,
# so corners every 8 ps hold the step under 5 ps with fewer points than corners every 5 ps; the
# bench reads the largest step of the run
TICK = 8e-12


def tick_source(start, stop):
    """A dummy source whose corners every TICK hold the time step under TMAX in a window."""
    points = []
    count = int((stop - start) / TICK) + 1
    for index in range(count):
        points.append(f"{start + index * TICK:.6g} {index % 2 * 1e-3}")
    return [f"vtick tick 0 pwl(0 0 {' '.join(points)})", "rtick tick 0 1k"]


def check_step(time, start, limit=decks.TMAX):
    """The run's time points from start on must lie at most limit apart."""
    points = [when for when in time if when >= start]
    if len(points) < 2:
        raise BenchError(f"no time points after {start:.4g}")
    largest = max(later - earlier for earlier, later in zip(points, points[1:]))
    if largest > limit * (1 + 1e-6):
        raise BenchError(f"a time step of {largest * 1e12:.2f} ps after {start:.4g} s, over {limit * 1e12:.0f} ps")


def fine_node_minimum(wave, vdd, after, nodes=tuple(f"xline.o{stage}" for stage in range(1, 5))):
    """Lowest level of each stage output once it has risen past 90 % after a time."""
    lowest = []
    for node in nodes:
        values = wave[node]
        start = decks.first_after(decks.crossings(wave.time, values, 0.9 * vdd, "rise"), after)
        lowest.append(min(value for when, value in zip(wave.time, values) if when >= start))
    return min(lowest)


def worst(values, name):
    values = list(values)
    if not values:
        raise BenchError(f"no {name} measured")
    return min(values)


def lock_band(table, period):
    """The coarse band whose fine range holds one period (the nearest band if none does)."""
    distance = {}
    for coarse in range(decks.COARSE_CODES):
        low, high = table.get(coarse * decks.FINE_CODES), table.get(coarse * decks.FINE_CODES + decks.TOP_FINE)
        if low is None or high is None:
            continue
        distance[coarse] = 0 if low <= period <= high else min(abs(low - period), abs(high - period))
    if not distance:
        raise BenchError("no band measured at both ends")
    return min(distance, key=lambda coarse: (distance[coarse], coarse))


def write_table(path, table):
    with open(path, "w") as out:
        out.write("code,line_ns\n")
        for code in sorted(table):
            out.write(f"{code},{table[code]:.5f}\n")


def margin_figures(results):
    """Worst select margins over the plan runs {(duty, name): (steps, margins)}: both gates at every
    duty, the down steps at 40 %."""
    off, on, down = [], [], []
    for (duty, _), (_, margins) in results.items():
        for _, old, new, off_margin, on_margin, down_margin in margins:
            off.append(off_margin)
            on.append(on_margin)
            if new < old and duty == 40:
                down.append(down_margin)
    return {"old_gate_margin_ps": worst(off, "old gate margin") * 1e12,
            "new_gate_margin_ps": worst(on, "new gate margin") * 1e12,
            "down_margin_ps": worst(down, "down step") * 1e12}


def read_table(path):
    table = {}
    for number, row in enumerate(Path(path).read_text().splitlines()[1:], 2):
        try:
            code, delay = row.split(",")
            table[int(code)] = float(delay)
        except ValueError:
            raise BenchError(f"{path}:{number}: not a code and a delay") from None
    return table


def table_full(folder, cor, bands, train_high=decks.LINE_TRAIN_HIGH):
    """The line at every code of the given bands, one run a band, against four times one stage. The
    runs share the ngspice pool, so as many run at once as it has slots, and the folder must be new
    or empty."""
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        raise BenchError(f"{folder} is not empty")
    started = time.time()

    def band_run(band):
        codes = range(band * decks.FINE_CODES, (band + 1) * decks.FINE_CODES)
        measured = decks.line_train([(code, 0) for code in codes], folder / f"band{band}", cor, high=train_high)
        print(f"band {band}: {time.time() - started:.0f} s from the start", flush=True)
        return {code: delay for (code, _), delay in measured.items()}

    points = [(code, 0) for code in sorted(set(decks.band_points() + weight_points()))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=common.slot_count()) as pool:
        runs = [pool.submit(band_run, band) for band in bands]
        single_run = pool.submit(decks.stage_sweep, points, folder / "stage", cor)
    line = {}
    failed = [str(run.exception()) for run in runs + [single_run] if run.exception()]
    if failed:
        raise BenchError("; ".join(failed))
    for run in runs:
        line.update(run.result())
    write_table(folder / "line_table.csv", line)
    four = {code: 4 * delay for code, delay in interpolate_weights(
        {code: delay for (code, _), delay in single_run.result().items()}).items()}
    differences = {code: four[code] - line[code] for code in line}
    worst_code = max(differences, key=lambda code: abs(differences[code]))
    print(f"line codes measured = {len(line)}")
    print(f"one_stage_residual_ps = {differences[worst_code] * 1e3:.4g} (code {worst_code})")
    print(f"one_stage_offset_ps = {sum(differences.values()) / len(differences) * 1e3:.4g}")
    if all(code in line for code, vernier in decks.line_points() if vernier == 0):
        full = decks.line_table({code: line[code] for code, vernier in decks.line_points() if vernier == 0})
        worst_table = max(line, key=lambda code: abs(full[code] - line[code]))
        print(f"table_residual_ps = {(full[worst_table] - line[worst_table]) * 1e3:.4g} (code {worst_table})")
    if len(line) == decks.FINE_CODES * decks.COARSE_CODES:
        cells = decks.coarse_cells(line)
        print(f"overlap_codes = {min(decks.band_overlaps(line).values()):.4g}")
        print(f"coarse_cell_ps = {max(cells.values()) * 1e3:.4g}")
        steps = [line[code + 1] - line[code] for code in line if code + 1 in line and (code + 1) % decks.FINE_CODES]
        print(f"fine_step_min_ps = {min(steps) * 1e3:.4g}")


def margins_full(folder, cor):
    """Every walk step and every band crossing on the line at 40 and 60 % duty, in all four stages."""
    points = [(code, 0) for code in decks.band_points()]
    line = {code: delay for (code, _), delay in decks.line_train(points, folder / "line", cor).items()}
    results = {}
    for duty in (40, 60):
        for name, plan in (("walk", decks.walk_plan(line)), ("cross", decks.crossing_plan(line))):
            started = time.time()
            text, vectors, steps = decks.plan_deck(cor, plan, duty / 100, f"stage {name} steps, {duty} % duty")
            part = folder / f"{name}{duty}"
            part.mkdir(parents=True, exist_ok=True)
            decks.run_deck(text, part, name)
            margins = decks.step_margins(decks.Waveforms(part / "plan.txt", vectors), cor["vdd"], steps)
            results[(duty, name)] = (steps, margins)
            for stage, old, new, off, on, down in margins:
                print(f"{name} {duty} % stage {stage} {old} to {new}: old gate {off * 1e12:.0f} ps, "
                      f"new gate {on * 1e12:.0f} ps, down {down * 1e12:.0f} ps", flush=True)
            print(f"{name} at {duty} %: {time.time() - started:.0f} s", flush=True)
    for name, value in margin_figures(results).items():
        print(f"{name} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", "--dir", dest="folder",
                        help="run folder (default: signoff's, else build/stage/<corner>)")
    parser.add_argument("--table-full", metavar="BANDS", nargs="?", const="0-15",
                        help="the line at every code of the bands (first-last), outside CI")
    parser.add_argument("--train-high", metavar="NS", type=float,
                        help="high time of the table's line trains before the shrink estimate (default "
                             "0.7 ns); at ss the top codes of band 15 shrink a 1 ns pulse to nothing")
    parser.add_argument("--margins-full", action="store_true",
                        help="every walk step and band crossing on the line, outside CI")
    args = parser.parse_args()
    cor = common.corner()
    folder = Path(args.folder) if args.folder else common.workdir("stage")
    folder.mkdir(parents=True, exist_ok=True)
    if args.train_high is not None and not args.table_full:
        raise BenchError("--train-high is for --table-full only")
    if args.table_full:
        train_high = decks.LINE_TRAIN_HIGH
        if args.train_high is not None:
            if not 0.3 <= args.train_high <= 5:
                raise BenchError(f"--train-high {args.train_high} ns is outside 0.3 to 5 ns")
            train_high = args.train_high * 1e-9
        first, _, last = args.table_full.partition("-")
        table_full(folder, cor, range(int(first), int(last or first) + 1), train_high)
        return
    if args.margins_full:
        margins_full(folder, cor)
        return
    vdd = cor["vdd"]
    timing = {}

    def timed(name, job, *arguments):
        started = time.time()
        result = job(*arguments)
        timing[name] = time.time() - started
        return result

    # the line at the codes that the margin plan and the fine edge need
    line_table = {code: delay for (code, _), delay in timed("line", decks.line_train, own_points(), folder / "line",
                                                            cor).items()}
    write_table(folder / "line_table.csv", line_table)
    figures = {}

    # select margins on one stage in stage 1's place, where codecap's clock to output counts most
    plan = margin_plan(line_table)
    results = {}
    for duty in (40, 60):
        text, vectors, steps = decks.plan_deck(cor, plan, duty / 100, f"stage select margins, {duty} % duty", one=True,
                                               tmax=MARGIN_TMAX)
        part = folder / f"margins{duty}"
        part.mkdir(parents=True, exist_ok=True)
        timed(f"margins{duty}", decks.run_deck, text, part, f"margins{duty}")
        wave = decks.Waveforms(part / "plan.txt", vectors)
        results[(duty, "margins")] = (steps, decks.step_margins(wave, vdd, steps, decks.STAGE_NODES))
    figures.update(margin_figures(results))

    # fine edge on the line at fine 31 with the vernier unit
    edge_code = lock_band(line_table, decks.T600 * 1e9) * decks.FINE_CODES + decks.TOP_FINE
    text, vectors, edges = edge_deck(cor, edge_code)
    part = folder / "edges"
    part.mkdir(parents=True, exist_ok=True)
    timed("edges", decks.run_deck, text, part, "edges")
    fine_edge, swings, full_count, partial_count, expected = edge_figures(
        decks.Waveforms(part / "steady.txt", vectors), vdd, edges, line_table[edge_code])
    figures["fine_edge_ps"] = fine_edge * 1e12
    figures["fine_partial_swings"] = swings
    figures["edges_full"] = full_count
    figures["edges_expected"] = expected
    figures["edges_lost"] = expected - full_count + partial_count

    # charge sharing after a long off time
    text, vectors, rise = fine_switch_deck(cor)
    part = folder / "fine_switch"
    part.mkdir(parents=True, exist_ok=True)
    timed("fine_switch", decks.run_deck, text, part, "fine_switch")
    wave = decks.Waveforms(part / "fine.txt", vectors)
    check_step(wave.time, rise - SWITCH_LEAD + TICK)
    figures["fine_node_min_v"] = fine_node_minimum(wave, vdd, rise, SWITCH_NODES)

    print("measured at " + cor["name"] + ": " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in timing.items()))
    for (duty, _), (_, margins) in results.items():
        for stage, old, new, off_margin, on_margin, down_margin in margins:
            print(f"xs{stage} {old} to {new} at {duty} % duty: old gate {off_margin * 1e12:.0f} ps, "
                  f"new gate {on_margin * 1e12:.0f} ps, down {down_margin * 1e12:.0f} ps")
    # a lost edge is a miss of the design, judged by its own row; the run itself worked
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if full_count < expected or partial_count:
        print(f"stage bench: at fine 31, 600 MHz and 40 % duty ph360 gave {full_count} full edges of {expected}"
              f" and {partial_count} partial ones", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"stage bench: {error}", file=sys.stderr)
        sys.exit(1)
