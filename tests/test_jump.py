import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import core_deck  # noqa: E402
import jump  # noqa: E402
import periph_wave as wave  # noqa: E402

VDD = 1.8
PS = 1e-12
CASES = Path(__file__).resolve().parent / "cases"


def wave_from(changes, stop, start=0, step=5 * PS, edge=40 * PS, partial=()):
    """Levels toggling at the given 50 % times with linear edges; partial holds (time, peak share)
    excursions that turn back."""
    grid = [k * step for k in range(int(stop / step) + 1)]
    values = []
    for t in grid:
        level = float(start)
        for when in sorted(changes):
            if t >= when + edge / 2:
                level = 1.0 - level
            elif t > when - edge / 2:
                share = (t - (when - edge / 2)) / edge
                level = level + share * ((1.0 - level) - level)
                break
            else:
                break
        for when, peak in partial:
            if abs(t - when) < edge:
                bump = peak * (1 - abs(t - when) / edge)
                level = level + bump if level < 0.5 else level - bump
        values.append(level * VDD)
    return grid, values


class Edges(unittest.TestCase):
    def test_full_edges_known(self):
        grid, values = wave_from([1e-9, 1.6e-9, 2e-9], 3e-9)
        edges, runts = core_deck.full_edges(grid, values, VDD)
        self.assertEqual(runts, 0)
        self.assertEqual([kind for _, kind in edges], ["rise", "fall", "rise"])
        for (when, _), want in zip(edges, [1e-9, 1.6e-9, 2e-9]):
            self.assertAlmostEqual(when / PS, want / PS, delta=1)

    def test_runt_counted(self):
        grid, values = wave_from([1e-9], 3e-9, partial=[(2e-9, 0.6)])
        edges, runts = core_deck.full_edges(grid, values, VDD)
        self.assertEqual(runts, 1)
        self.assertEqual(len(edges), 1)

    def test_small_bump_is_no_runt(self):
        grid, values = wave_from([1e-9], 3e-9, partial=[(2e-9, 0.3)])
        self.assertEqual(core_deck.full_edges(grid, values, VDD)[1], 0)

    def test_runt_on_low_level(self):
        grid, values = wave_from([], 3e-9, partial=[(2e-9, 0.6)])
        self.assertEqual(core_deck.full_edges(grid, values, VDD)[1], 1)

    def test_mid_start_raises(self):
        with self.assertRaises(wave.WaveError):
            core_deck.full_edges([0, 1e-9], [0.9, 1.8], VDD)

    def test_cut_pulses(self):
        edges = [(1e-9, "rise"), (1.8e-9, "fall"), (1.9e-9, "rise"), (2.6e-9, "fall")]
        self.assertEqual(core_deck.cut_pulses(edges, 0.3e-9), 1)
        self.assertEqual(core_deck.cut_pulses(edges, 0.05e-9), 0)


class Spans(unittest.TestCase):
    def test_held_spans(self):
        grid, control = wave_from([2e-9, 5e-9], 9e-9)
        spans = core_deck.held_spans(grid, control, VDD)
        self.assertEqual(len(spans), 2)
        self.assertAlmostEqual(spans[0][0] / PS, 0, delta=1)
        self.assertAlmostEqual(spans[0][1] / PS, 2000, delta=1)
        self.assertAlmostEqual(spans[1][0] / PS, 5000, delta=1)
        self.assertIsNone(spans[1][1])

    def test_count_and_level(self):
        edges = [(1.0, "rise"), (2.0, "fall"), (3.0, "rise")]
        self.assertEqual(core_deck.count_edges(edges, 0.5, 2.5), (1, 1))
        self.assertEqual(core_deck.level_at(edges, 2.5, 1), 0)
        self.assertEqual(core_deck.level_at(edges, 3.5, 0), 1)


class GateTiming(unittest.TestCase):
    def test_known(self):
        rises = [1.0, 2.0, 3.0, 4.0]
        falls = [1.5, 2.5, 3.5, 4.5]
        found = core_deck.gate_timing(rises, falls, [3.1], [2.3])
        self.assertAlmostEqual(found[0]["after_rise"], 0.1)
        self.assertAlmostEqual(found[0]["before_fall"], 0.4)
        self.assertAlmostEqual(found[0]["en_setup"], 0.2)
        self.assertAlmostEqual(found[0]["en_hold"], 0.8)

    def test_change_outside_clock(self):
        with self.assertRaises(wave.WaveError):
            core_deck.gate_timing([1.0], [1.5], [0.5], [0.2])


def jump_table(period=1.6e-9, duty=0.5, missing_phase=None, late_gate=False, missing_at=4):
    """Ideal clk, lclk gated by pass, and five phases delayed by 0.3 ns a stage."""
    stop = 30 * period
    rises = [(k + 1) * period for k in range(29)]
    falls = [t + duty * period for t in rises]
    en = [(3.2 * period, 1), (12.2 * period, 0), (20.2 * period, 1), (26.2 * period, 0)]
    # the gate moves 60 ps after the rise that follows the falling edge after each en change
    changes = []
    for when, _ in en:
        fall = min(t for t in falls if t > when)
        rise = min(t for t in rises if t > fall)
        changes.append(rise + (duty * period - 20 * PS if late_gate else 60 * PS))
    grid, control = wave_from(changes, stop)
    held = [(0.0, changes[0]), (changes[1], changes[2]), (changes[3], stop + 1)]
    table = {"time": grid, "xlgate.pass": control}
    table["clk"] = wave_from(sorted(rises + falls), stop)[1]
    shifted = wave_from(sorted(t + 30 * PS for t in rises + falls), stop)[1]
    table["lclk"] = [VDD if any(a <= t < b for a, b in held) else value for t, value in zip(grid, shifted)]
    table["line_en"] = wave_from([t for t, _ in en], stop)[1]
    lclk_edges = [t for t, _ in core_deck.full_edges(grid, table["lclk"], VDD)[0]]
    for index, name in enumerate(core_deck.PHASES):
        delayed = [t + 0.3e-9 * index for t in lclk_edges]
        if name == missing_phase:
            delayed = delayed[:missing_at] + delayed[missing_at + 2:]
        table[name] = wave_from(delayed, stop, start=1)[1]
    return table, en


class Judge(unittest.TestCase):
    def test_clean(self):
        table, en = jump_table()
        result = core_deck.judge(table, VDD, 1.6e-9, 0.5, en)
        self.assertEqual((result["runts"], result["cuts"], result["missing"], result["extra"]), (0, 0, 0, 0))
        self.assertEqual(len(result["timing"]), 4)
        for item in result["timing"]:
            self.assertAlmostEqual(item["after_rise"] / PS, 60, delta=2)
            self.assertAlmostEqual(item["before_fall"] / PS, 740, delta=2)
        self.assertAlmostEqual(min(item["en_setup"] for item in result["timing"]) / PS, 480, delta=3)
        self.assertTrue(all(1.0 < cycles < 2.5 for cycles in result["release_cycles"]))

    def test_missing_phase_edges(self):
        table, en = jump_table(missing_phase="ph270")
        result = core_deck.judge(table, VDD, 1.6e-9, 0.5, en)
        self.assertEqual(result["missing"], 2)
        self.assertEqual(result["missing_spans"], [2, 0])

    def test_missing_edges_in_the_second_span(self):
        table, en = jump_table(missing_phase="ph90", missing_at=20)
        result = core_deck.judge(table, VDD, 1.6e-9, 0.5, en)
        self.assertEqual(result["missing_spans"], [0, 2])

    def test_late_gate_is_near_the_fall(self):
        table, en = jump_table(late_gate=True)
        result = core_deck.judge(table, VDD, 1.6e-9, 0.5, en)
        self.assertAlmostEqual(min(item["before_fall"] for item in result["timing"]) / PS, 20, delta=2)

    def test_missing_en_change(self):
        table, en = jump_table()
        with self.assertRaises(wave.WaveError):
            core_deck.judge(table, VDD, 1.6e-9, 0.5, en[:2])

    def test_missing_vector(self):
        table, en = jump_table()
        del table["ph90"]
        with self.assertRaises(KeyError):
            core_deck.judge(table, VDD, 1.6e-9, 0.5, en)


class Margins(unittest.TestCase):
    def test_known(self):
        table, en = jump_table()
        timing, delays = jump.gate_margins(table, VDD, en, 1.6e-9)
        self.assertEqual(len(timing), 4)
        self.assertAlmostEqual(min(item["after_rise"] for item in timing) / PS, 60, delta=2)
        self.assertAlmostEqual(min(delays) / PS, 30, delta=2)
        self.assertAlmostEqual(max(delays) / PS, 30, delta=2)

    def test_extra_en_change(self):
        table, en = jump_table()
        with self.assertRaises(wave.WaveError):
            jump.gate_margins(table, VDD, en + [(27.5 * 1.6e-9, 1)], 1.6e-9)


class Sequence(unittest.TestCase):
    def test_code_bits(self):
        self.assertEqual(core_deck.code_bits(480)[5:9], [0, 0, 0, 1])
        self.assertEqual(core_deck.code_bits(480)[:5], [0] * 5)
        self.assertEqual(core_deck.code_bits(32 + 7)[:9], [1, 1, 1, 0, 0, 1, 0, 0, 0])

    def test_clock_edges_and_stops(self):
        edges = core_deck.clock_edges(500e6, 0.4, 4, stops=((2, "high", 1e-6), (3, "low", 2e-6)))
        self.assertAlmostEqual(edges[1][0] - edges[0][0], 2e-9)
        self.assertAlmostEqual(edges[1][1] - edges[1][0], 0.8e-9 + 1e-6)
        self.assertAlmostEqual(edges[3][0] - edges[2][1], 1.2e-9 + 2e-6)

    def test_events_follow_updates(self):
        edges = core_deck.clock_edges(600e6, 0.5, 70)
        en, code, stop = jump.jump_events(edges, 600e6)
        self.assertEqual([level for _, level in en], [1, 0, 1, 0, 1, 0])
        self.assertAlmostEqual(en[1][0] - en[0][0], 8 / 600e6)
        self.assertAlmostEqual(code[0][0] - en[1][0], 8 / 600e6)
        self.assertAlmostEqual(en[2][0] - code[0][0], 8 / 600e6)
        self.assertGreater(edges[-1][0], stop)


if __name__ == "__main__":
    unittest.main()
