"""Down-step bench: the whole line stepped down at the band-top period with 40 % input duty, with its
runts and lost edges counted on every phase output."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import decks  # noqa: E402
import periph_wave  # noqa: E402
from common import BenchError  # noqa: E402

DUTY = 0.4
PHASE_NODES = [f"ph{phase}" for phase in decks.PHASES]
TAIL = 0.3e-9


def top_bands(cor):
    """The band whose estimated top is the first at 600 MHz or longer, with the bands on either side.
    The estimate lies over the stage, so the band above can hold the first top in range (band 1 at
    tt)."""
    for band in range(decks.COARSE_CODES - 1):
        if decks.line_estimate(cor, band * decks.FINE_CODES + decks.TOP_FINE) >= decks.T600:
            return list(range(max(band - 1, 0), band + 2))
    raise BenchError("no band top of the estimate reaches 600 MHz")


def top_points(bands):
    """One-stage points that read fine 31 of each band as bench stage's train reads it: after fine 0
    of its band, or after the vernier unit at code 0 in band 0, and before fine 0 of the next band. As
    the first code of a train, fine 31 of band 0 read 30 ps a stage longer at ss."""
    points = set()
    for band in bands:
        base = band * decks.FINE_CODES
        points |= {(base, 1 if band == 0 else 0), (base + decks.TOP_FINE, 0), (base + decks.FINE_CODES, 0)}
    return sorted(points)


def band_tops(folder, cor, bands):
    """Line delay (ns) of fine 31 of each band, as four times one stage."""
    measured = decks.stage_sweep(top_points(bands), folder, cor)
    return {code: 4 * measured[(code, 0)] for code in (band * decks.FINE_CODES + decks.TOP_FINE for band in bands)}


def down_plan(table):
    """From the landing of the band crossing of bench stage's margin plan, at its period: the band
    crossing down to fine 27, up to fine 0 of the band above and the walk step down to fine 0 of the
    crossing band. Only the down steps are counted. The crossing is the first band top measured
    between 300 and 600 MHz, and the band below it must be measured too, unless it is band 0."""
    crossing = decks.crossing_plan(table)
    if not crossing:
        raise BenchError("no band top lies between 300 and 600 MHz")
    period, top, _ = crossing[0]
    band = top // decks.FINE_CODES
    if band and top - decks.FINE_CODES not in table:
        raise BenchError(f"band {band - 1} was not read, so band {band} need not be the first in range")
    above = (band + 1) * decks.FINE_CODES
    return [(period, decks.step_up(top), False), (period, decks.step_down(above), True), (period, above, False),
            (period, band * decks.FINE_CODES, True)]


def phase_edges(wave, vdd, start):
    """Input rising edges after start, and per phase output (full rising edges, runts). Every input
    rising edge after start must give one full rising edge on every output within the run. A runt is a
    swing that turns back before the far level, either way."""
    inputs = periph_wave.crossings(wave.time, wave["clk"], vdd / 2, "rise")
    expected = periph_wave.count_in(inputs, start, wave.time[-1])
    if not expected:
        raise BenchError("no input edge in the run")
    found = {}
    for name in PHASE_NODES:
        values = wave[name]
        full, _ = decks.full_edges(wave.time, values, vdd, start, wave.time[-1])
        found[name] = (full, decks.partial_swings(wave.time, values, 0.1 * vdd, 0.9 * vdd))
    return expected, found


def edge_figures(expected, found):
    """(runts, lost edges) over every phase output."""
    runts = sum(count for _, count in found.values())
    lost = sum(max(expected - full, 0) for full, _ in found.values())
    extra = [name for name, (full, _) in found.items() if full > expected]
    if extra:
        raise BenchError(f"more full edges than input edges on {', '.join(extra)}")
    return runts, lost


def down_margins(margins):
    """Down margins of the counted down steps: [(stage, old, new, margin)]."""
    found = [(stage_number, old, new, down) for stage_number, old, new, _, _, down in margins if new < old]
    if not found:
        raise BenchError("no down step measured")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", help="run folder (default: signoff's, else build/downstep/<corner>)")
    args = parser.parse_args()
    cor = common.corner()
    folder = Path(args.folder) if args.folder else common.workdir("downstep")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = cor["vdd"]

    started = time.time()
    table = band_tops(folder / "tops", cor, top_bands(cor))
    plan = down_plan(table)
    tops = time.time() - started

    started = time.time()
    tail = decks.line_estimate(cor, max(code for _, code, _ in plan)) + TAIL
    # one cycle after the last load holds the taps' next edges, and the tail lets its edge reach ph360
    text, vectors, steps = decks.plan_deck(cor, plan, DUTY, "line stepped down at the band-top period, 40 % duty",
                                           probes=PHASE_NODES, tail=tail, after=1)
    part = folder / "steps"
    part.mkdir(parents=True, exist_ok=True)
    decks.run_deck(text, part, "steps")
    wave = decks.Waveforms(part / "plan.txt", vectors)
    margins = down_margins(decks.step_margins(wave, vdd, steps))
    expected, found = phase_edges(wave, vdd, decks.START)
    runts, lost = edge_figures(expected, found)
    line = time.time() - started

    period = plan[0][0]
    print(f"measured at {cor['name']}: band tops {tops:.0f} s, steps {line:.0f} s")
    print(f"period {period * 1e9:.4f} ns, {DUTY * 100:.0f} % duty, codes " + ", ".join(str(code) for _, code, _ in plan))
    for stage_number, old, new, down in margins:
        print(f"stage {stage_number} {old} to {new}: down {down * 1e12:.0f} ps")
    for name, (full, count) in found.items():
        print(f"{name}: {full} full edges of {expected}, {count} runts")
    print(f"runts = {runts}")
    print(f"lost_edges = {lost}")
    print(f"down_margin_ps = {min(down for _, _, _, down in margins) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, periph_wave.WaveError) as error:
        print(f"downstep bench: {error}", file=sys.stderr)
        sys.exit(1)
