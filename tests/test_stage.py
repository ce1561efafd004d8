import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import decks  # noqa: E402
import stage  # noqa: E402
from common import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def linear_table(offset, cell, span, cells=None):
    """Line delay (ns) of every code for a line with the given stage figures."""
    cells = cells or [cell] * 15
    table = {}
    for coarse in range(16):
        start = 4 * (offset + sum(cells[:coarse]))
        for fine in range(32):
            table[coarse * 32 + fine] = start + 4 * span * fine / 31
    return table


class Wave:
    def __init__(self, time, **values):
        self.time = time
        self.values = values

    def __getitem__(self, name):
        return self.values[name]


class TestEdges(unittest.TestCase):
    def test_crossing_of_a_ramp(self):
        time = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(decks.crossings(time, [0.0, 0.0, 1.8, 1.8], 0.9, "rise")[0], 1.5)
        self.assertAlmostEqual(decks.crossings(time, [1.8, 1.8, 0.0, 0.0], 0.45, "fall")[0], 1.75)
        self.assertEqual(decks.crossings(time, [1.8, 1.8, 0.0, 0.0], 0.9, "rise"), [])

    def test_bad_direction_and_length(self):
        with self.assertRaises(ValueError):
            decks.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
        with self.assertRaises(BenchError):
            decks.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")

    def test_line_delay_from_file(self):
        wave = decks.Waveforms(CASES / "stage_wave.txt", ["ph0", "ph360"])
        delay = decks.edge_delay(wave.time, wave["ph0"], wave["ph360"], 0.9)
        self.assertAlmostEqual(delay * 1e9, 1.5, places=6)

    def test_garbled_file_raises(self):
        with self.assertRaises(BenchError):
            decks.Waveforms(CASES / "stage_garbled.txt", ["ph0", "ph360"])
        with self.assertRaises(BenchError):
            decks.Waveforms(CASES / "stage_short_row.txt", ["ph0", "ph360"])
        with self.assertRaises(BenchError):
            decks.Waveforms(CASES / "stage_missing.txt", ["ph0", "ph360"])
        with self.assertRaises(BenchError):
            decks.Waveforms(CASES / "stage_wave.txt", ["ph0"])

    def test_single_time_column(self):
        wave = decks.Waveforms(CASES / "stage_single_scale.txt", ["ph0", "ph360"])
        self.assertAlmostEqual(decks.edge_delay(wave.time, wave["ph0"], wave["ph360"], 0.9) * 1e9, 0.1)
        with self.assertRaises(BenchError):
            decks.Waveforms(CASES / "stage_single_scale.txt", ["ph0", "ph90", "ph360"])

    def test_missing_edge_raises(self):
        with self.assertRaises(BenchError):
            decks.edge_delay([0.0, 1.0, 2.0], [0.0, 1.8, 1.8], [0.0, 0.0, 0.0], 0.9)


class TestCodes(unittest.TestCase):
    def test_code_bits(self):
        # coarse 5 is gray 0111, fine 21 is 10101, vernier bit 3 on
        self.assertEqual(decks.code_bits(5 * 32 + 21, 8), [1, 0, 1, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1])
        self.assertEqual(decks.gray_to_binary(decks.gray(11)), 11)
        with self.assertRaises(ValueError):
            decks.code_bits(512)


class TestTable(unittest.TestCase):
    def test_overlap_known_answer(self):
        table = linear_table(0.3, 0.1, 0.125)
        overlaps = decks.band_overlaps(table)
        self.assertEqual(len(overlaps), 15)
        self.assertAlmostEqual(min(overlaps.values()), (0.125 - 0.1) / (0.125 / 31))

    def test_least_overlap_in_both_orders(self):
        wide = [0.1] * 15
        for position in (0, 14):
            cells = list(wide)
            cells[position] = 0.12
            overlaps = decks.band_overlaps(linear_table(0.3, 0.1, 0.125, cells))
            least = min(overlaps, key=overlaps.get)
            self.assertEqual(least, position)
            self.assertAlmostEqual(overlaps[least], (0.125 - 0.12) / (0.125 / 31))

    def test_cells_and_lsb(self):
        cells = [0.1] * 15
        cells[3] = 0.14
        for order in (cells, cells[::-1]):
            table = linear_table(0.3, 0.1, 0.125, order)
            measured = decks.coarse_cells(table)
            self.assertAlmostEqual(max(measured.values()), 0.14)
            self.assertAlmostEqual(sum(measured.values()) / 15, (14 * 0.1 + 0.14) / 15)

    def test_missing_bands_raise(self):
        with self.assertRaises(BenchError):
            decks.band_overlaps({0: 1.0, 31: 1.2})
        with self.assertRaises(BenchError):
            decks.coarse_cells({31: 1.2})

    def test_falling_band_raises(self):
        table = linear_table(0.3, 0.1, 0.125)
        table[63] = table[32] - 0.01
        with self.assertRaises(BenchError):
            decks.band_overlaps(table)

    def test_lock_band(self):
        table = linear_table(0.3, 0.1, 0.125)
        self.assertEqual(stage.lock_band(table, 4 * 0.3 + 4 * 0.1 * 3 + 0.1), 3)
        self.assertEqual(stage.lock_band(table, 0.5), 0)
        self.assertEqual(stage.lock_band(table, 100.0), 15)

class TestCodes2(unittest.TestCase):
    def test_band_wrap(self):
        self.assertEqual(decks.step_up(31), 36)
        self.assertEqual(decks.step_up(40), 41)
        self.assertEqual(decks.step_down(64), 59)
        self.assertEqual(decks.step_down(65), 64)
        with self.assertRaises(ValueError):
            decks.step_down(0)
        with self.assertRaises(ValueError):
            decks.step_up(511)

    def test_chain_steps_one_band_at_a_time(self):
        steps = decks.chain([(100, 0), (5, 0), (5, 15)])
        self.assertEqual(steps, [(5, 0, True), (5, 15, True), (36, 0, False), (68, 0, False), (100, 0, True)])
        for (code, _, _), (after, _, _) in zip(steps, steps[1:]):
            self.assertLessEqual(after // 32 - code // 32, 1)

    def test_select_lines(self):
        # coarse 1 to 2 is gray 01 to 11, a leaf step; coarse 3 to 4 is gray 0010 to 0110, a group step
        self.assertEqual(decks.select_lines(2, 1, 2),
                         ("xline.xs2.ea1", "xline.xs2.fa1", "xline.xs2.ea3", "xline.xs2.fa3"))
        self.assertEqual(decks.select_lines(1, 4, 3),
                         ("xline.xs1.eb1", "xline.xs1.fb1", "xline.xs1.eb0", "xline.xs1.fb0"))
        with self.assertRaises(BenchError):
            decks.select_lines(1, 0, 2)


class TestGateMargins(unittest.TestCase):
    # stage input rises at 1.0 and 3.0; old tap high 1.1 to 1.8, new tap high 1.2 to 1.9
    own = [1.0, 3.0]
    old = ([1.1, 3.1], [1.8, 3.8])
    new = ([1.2, 3.2], [1.9, 3.9])

    def test_known_answer(self):
        off, on, down = decks.gate_margins(self.old, self.new, self.own, 1.5, 1.45)
        self.assertAlmostEqual(off, 0.3)
        self.assertAlmostEqual(on, 0.25)
        self.assertAlmostEqual(down, 0.4)

    def test_late_and_early_gates_go_negative(self):
        off, on, _ = decks.gate_margins(self.old, self.new, self.own, 1.85, 1.7)
        self.assertAlmostEqual(off, -0.05)
        _, on, _ = decks.gate_margins(self.old, self.new, self.own, 1.3, 1.15)
        self.assertAlmostEqual(on, -0.05)

    def test_tap_zero_is_the_stage_input(self):
        own = ([1.0, 3.0], [1.7, 3.7])
        off, on, down = decks.gate_margins(self.old, own, own[0], 1.5, 1.5)
        self.assertAlmostEqual(on, 0.5)
        self.assertAlmostEqual(down, 0.2)

    def test_missing_edges_raise(self):
        with self.assertRaises(BenchError):
            decks.gate_margins(self.old, self.new, [], 1.5, 1.45)
        with self.assertRaises(BenchError):
            decks.gate_margins((self.old[0], []), self.new, self.own, 1.5, 1.45)

    def test_worst_in_both_orders(self):
        self.assertEqual(stage.worst([3.0, -1.0, 2.0], "x"), -1.0)
        self.assertEqual(stage.worst([2.0, -1.0, 3.0][::-1], "x"), -1.0)
        with self.assertRaises(BenchError):
            stage.worst([], "x")


def square(time, edges, vdd=1.8, high=1.0):
    """Levels of a signal that starts low and toggles at each edge time (10 ps ramps)."""
    values = []
    for when in time:
        level = 0.0
        for index, edge in enumerate(edges):
            ramp = min(max((when - edge) / 0.01 + 0.5, 0.0), 1.0)
            if ramp > 0:
                level = ramp * high if index % 2 == 0 else (1.0 - ramp) * high
        values.append(level * vdd)
    return values


class TestSteadyClock(unittest.TestCase):
    time = [index * 0.005 for index in range(2001)]

    def test_high_fraction(self):
        # period 2, high for 0.8
        edges = [edge for start in range(5) for edge in (0.5 + 2 * start, 1.3 + 2 * start)]
        values = square(self.time, edges)
        self.assertAlmostEqual(decks.high_fraction(self.time, values, 0.9, 0.0, 10.0), 0.4, places=3)
        with self.assertRaises(BenchError):
            decks.high_fraction(self.time, values, 0.9, 9.0, 10.0)

    def test_full_and_partial_edges(self):
        full = square(self.time, [1.0, 2.0, 3.0, 4.0, 7.0, 8.0])
        runt = square(self.time, [5.0, 5.3], high=0.7)
        values = [a + b for a, b in zip(full, runt)]
        self.assertEqual(decks.full_edges(self.time, values, 1.8, 0.0, 10.0), (3, 1))
        self.assertEqual(decks.full_edges(self.time, full, 1.8, 0.0, 10.0), (3, 0))

    def test_edge_time(self):
        # a 1 ns linear ramp takes 0.8 ns from 10 to 90 %
        ramp = [min(max(when - 2.0, 0.0), 1.0) * 1.8 for when in self.time]
        self.assertAlmostEqual(stage.edge_time(self.time, ramp, 0.18, 1.62, "rise")[0], 0.8, places=6)
        self.assertEqual(stage.edge_time(self.time, ramp, 0.18, 1.62, "fall"), [])

    def piecewise(self, points):
        """Linear between (time, volts) points."""
        values = []
        for when in self.time:
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t0 <= when <= t1:
                    values.append(v0 + (v1 - v0) * (when - t0) / (t1 - t0))
                    break
        return values

    def test_edge_time_skips_a_swing_that_turns_back(self):
        # full rise over 1 ns, a dip to 0.9 V and back, then a full fall over 0.5 ns: the dip's
        # rise must not pair with the first rise's 10 % crossing (that gave several ns before)
        wave = self.piecewise([(0.0, 0.0), (1.0, 0.0), (2.0, 1.8), (3.0, 1.8), (3.5, 0.9), (4.0, 1.8),
                               (6.0, 1.8), (6.5, 0.0), (10.0, 0.0)])
        rises = stage.edge_time(self.time, wave, 0.18, 1.62, "rise")
        falls = stage.edge_time(self.time, wave, 0.18, 1.62, "fall")
        self.assertEqual(len(rises), 1)
        self.assertAlmostEqual(rises[0], 0.8, places=6)
        self.assertEqual(len(falls), 1)
        self.assertAlmostEqual(falls[0], 0.4, places=6)
        self.assertEqual(decks.partial_swings(self.time, wave, 0.18, 1.62), 1)

    def test_partial_swings_both_ways(self):
        # a high pulse that stops at 1.0 V, then a full pulse with a low dip that stops at 0.8 V
        wave = self.piecewise([(0.0, 0.0), (1.0, 1.0), (2.0, 0.0), (3.0, 1.8), (4.0, 1.8), (4.5, 0.8),
                               (5.0, 1.8), (6.0, 0.0), (10.0, 0.0)])
        self.assertEqual(decks.partial_swings(self.time, wave, 0.18, 1.62), 2)
        clean = self.piecewise([(0.0, 0.0), (3.0, 1.8), (6.0, 0.0), (10.0, 0.0)])
        self.assertEqual(decks.partial_swings(self.time, clean, 0.18, 1.62), 0)


class TestFineSwitch(unittest.TestCase):
    def test_fine_node_minimum(self):
        time = [index * 0.1 for index in range(10)]
        high = [0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]
        dipped = list(high)
        dipped[5] = 1.2
        waves = {f"xline.o{stage_index}": high for stage_index in range(1, 5)}
        for name in ("xline.o1", "xline.o4"):
            case = dict(waves)
            case[name] = dipped
            self.assertAlmostEqual(stage.fine_node_minimum(Wave(time, **case), 1.8, 0.0), 1.2)
        self.assertAlmostEqual(stage.fine_node_minimum(Wave(time, **waves), 1.8, 0.0), 1.8)
        with self.assertRaises(BenchError):
            stage.fine_node_minimum(Wave(time, **waves), 1.8, 0.5)


class TestTrain(unittest.TestCase):
    # input falls and rises; the waves below rise on ph0 at 1, 3, 5 and 7
    edges = [(0.5, 1.0), (2.5, 3.0), (4.5, 5.0), (6.5, 7.0)]

    def wave(self, starts, ends):
        time = [index * 0.005 for index in range(4001)]
        return Wave(time, ph0=square(time, [edge for start in starts for edge in (start - 1.0, start)]),
                    ph360=square(time, [edge for end in ends for edge in (end - 1.0, end)]))

    def test_pairs_edges_in_order(self):
        steps = [(0, 0, True), (31, 0, True), (32, 0, False)]
        wave = self.wave([2.0, 4.0, 6.0, 8.0], [3.5, 5.5, 7.9, 9.7])
        delays = decks.train_delays(wave, 1.8, steps, self.edges)
        self.assertEqual(set(delays), {(0, 0), (31, 0)})
        self.assertAlmostEqual(delays[(0, 0)], 1.5, places=6)
        self.assertAlmostEqual(delays[(31, 0)], 1.9, places=6)

    def test_lost_edge_and_wrong_start_raise(self):
        steps = [(0, 0, True), (31, 0, True), (32, 0, False)]
        with self.assertRaises(BenchError):
            decks.train_delays(self.wave([2.0, 4.0, 6.0, 8.0], [3.5, 5.5, 7.9]), 1.8, steps, self.edges)
        with self.assertRaises(BenchError):
            decks.train_delays(self.wave([2.0, 4.0, 6.0, 8.0], [3.6, 5.5, 7.9, 9.7]), 1.8, steps, self.edges)

    def test_first_code_within_a_few_ps(self):
        steps = [(0, 0, True), (31, 0, True), (32, 0, False)]
        ns = 1e-9
        edges = [(0.5 * ns, 1.0 * ns), (2.5 * ns, 3.0 * ns), (4.5 * ns, 5.0 * ns), (6.5 * ns, 7.0 * ns)]
        time = [index * 1e-12 for index in range(10001)]

        def wave(first):
            starts = [2.0 * ns, 4.0 * ns, 6.0 * ns, 8.0 * ns]
            ends = [2.0 * ns + first, 5.5 * ns, 7.9 * ns, 9.7 * ns]
            scale = 1e-9
            return Wave(time, ph0=square([t / scale for t in time], [e / scale for t in starts for e in (t - ns, t)]),
                        ph360=square([t / scale for t in time], [e / scale for t in ends for e in (t - ns, t)]))

        delays = decks.train_delays(wave(1.505 * ns), 1.8, steps, edges)
        self.assertAlmostEqual(delays[(0, 0)], 1.5 * ns, delta=1e-12)
        with self.assertRaises(BenchError):
            decks.train_delays(wave(1.52 * ns), 1.8, steps, edges)

    def test_lead_edge_settles_the_first_code(self):
        # the first edge reads 1.3 ns, far from the 1.5 ns of the next two at the first code
        steps = [(0, 0, True), (31, 0, True)]
        ns = 1e-9
        edges = [(0.5 * ns, 1.0 * ns), (2.5 * ns, 3.0 * ns), (4.5 * ns, 5.0 * ns), (6.5 * ns, 7.0 * ns)]
        time = [index * 1e-12 for index in range(10001)]
        starts = [2.0 * ns, 4.0 * ns, 6.0 * ns, 8.0 * ns]
        ends = [3.3 * ns, 5.5 * ns, 7.502 * ns, 9.9 * ns]
        wave = Wave(time, ph0=square([t * 1e9 for t in time], [e * 1e9 for t in starts for e in (t - ns, t)]),
                    ph360=square([t * 1e9 for t in time], [e * 1e9 for t in ends for e in (t - ns, t)]))
        delays = decks.train_delays(wave, 1.8, steps, edges, lead=1)
        self.assertAlmostEqual(delays[(0, 0)], 1.502 * ns, delta=1e-12)
        self.assertAlmostEqual(delays[(31, 0)], 1.9 * ns, delta=1e-12)
        with self.assertRaises(BenchError):
            decks.train_delays(wave, 1.8, steps, edges)

    def test_edges_before_the_train_are_left_out(self):
        steps = [(0, 0, True), (31, 0, True), (32, 0, False)]
        time = [index * 0.005 for index in range(4001)]
        wave = Wave(time, ph0=square(time, [0.1, 0.3, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]),
                    ph360=square(time, [0.2, 0.4, 2.5, 3.5, 4.5, 5.5, 6.9, 7.9, 8.7, 9.7]))
        delays = decks.train_delays(wave, 1.8, steps, self.edges)
        self.assertAlmostEqual(delays[(31, 0)], 1.9, places=6)
        with self.assertRaises(BenchError):
            decks.train_delays(wave, 1.8, steps, [(0.05, 1.0)] + self.edges[1:])


class TestOneStage(unittest.TestCase):
    def weighted(self):
        """Stage delay (ns) with fine bit b worth (b + 1) * (1 + band / 10) ps and 3 ps of rest at fine 31."""
        table = {}
        for coarse in range(16):
            for fine in range(32):
                weights = [(bit + 1) * (1 + coarse / 10) * 1e-3 for bit in range(5)]
                extra = 3e-3 * sum(1 << bit for bit in range(5) if fine >> bit & 1) / 31
                table[coarse * 32 + fine] = 0.25 + 0.08 * coarse + sum(
                    weight for bit, weight in enumerate(weights) if fine >> bit & 1) + extra
        return table

    def test_weights_known_answer(self):
        table = self.weighted()
        full = stage.interpolate_weights({code: table[code] for code in stage.weight_points()})
        self.assertEqual(len(full), 512)
        for code in (0, 31, 37, 5 * 32 + 21, 300, 511):
            self.assertAlmostEqual(full[code], table[code], places=9)

    def test_weights_need_every_band_and_bit(self):
        table = self.weighted()
        measured = {code: table[code] for code in stage.weight_points()}
        for code in (7 * 32, 12 * 32 + 8, 2 * 32 + 31):
            partial = dict(measured)
            del partial[code]
            with self.assertRaises(BenchError):
                stage.interpolate_weights(partial)
        measured[2 * 32 + 31] = measured[2 * 32] - 0.001
        with self.assertRaises(BenchError):
            stage.interpolate_weights(measured)

    def test_points(self):
        self.assertEqual(len(decks.band_points()), 32)
        self.assertIn(15 * 32 + 31, decks.band_points())
        weights = stage.weight_points()
        self.assertEqual(len(weights), 28)
        self.assertIn(12 * 32 + 16, weights)
        self.assertNotIn(3 * 32 + 31, weights)

    def test_low_time(self):
        cor = {"name": "tt"}
        steps = [(0, 0, True), (31, 0, True), (480, 0, True), (481, 0, True)]
        self.assertAlmostEqual(decks.stage_low(cor, steps, 0) * 1e12, decks.T600 / 2 * 1e12)
        longest = (decks.stage_estimate(cor, 481) + decks.STAGE_GAP) * 1e12
        self.assertAlmostEqual(longest, 260 + 15 * 105 + 170 / 31 + 150)
        self.assertAlmostEqual(decks.stage_low(cor, steps, 4) * 1e12, longest)
        self.assertAlmostEqual(decks.stage_low(cor, steps, 3) * 1e12, longest)
        self.assertAlmostEqual(decks.stage_low(cor, steps, 2) * 1e12, longest - 170 / 31)
        self.assertGreater(decks.stage_estimate({"name": "ss"}, 481), decks.stage_estimate(cor, 481))

    def test_high_time_grows_with_the_coarse_code(self):
        # 19 ps a cell at ss over three stages at coarse 15
        steps = [(0, 0, True), (31, 0, True), (480, 0, True), (481, 0, True)]
        for name, shrink in (("tt", 0.15 * 105), ("ss", 0.15 * 135)):
            cor = {"name": name}
            highs = [decks.stage_high(cor, steps, index) * 1e12 for index in range(5)]
            self.assertAlmostEqual(highs[0], 700)
            self.assertAlmostEqual(highs[1], 700)
            for high in highs[2:]:
                self.assertAlmostEqual(high, 700 + 3 * 15 * shrink)

    def test_shorter_high_time_keeps_the_shrink(self):
        steps = [(0, 0, True), (480, 0, True)]
        cor = {"name": "tt"}
        self.assertAlmostEqual(decks.stage_high(cor, steps, 0, 0.4e-9) * 1e12, 400)
        self.assertAlmostEqual(decks.stage_high(cor, steps, 1, 0.4e-9) * 1e12, 400 + 3 * 15 * 0.15 * 105)
        text, train = decks.stage_train_deck(dict(cor, vdd=1.8, process="tt", temp=25, res="nom", cap="nom",
                                                  rescap="res_typical__cap_typical"),
                                             decks.chain([(0, 0), (480, 0)]), True, 0.4e-9)
        self.assertAlmostEqual((train[1][0] - train[0][1]) * 1e12, 400)
        self.assertIn("save v(p0) v(p1)", text)


class TestRegisters(unittest.TestCase):
    steps = [(0, 0, True), (1, 0, True)]
    edges = [(1.0, 2.0), (3.0, 4.0), (5.0, 6.0)]
    time = [index * 0.01 for index in range(1001)]

    def wave(self, falls, bit0):
        mout = [1.8 - value for value in square(self.time, [edge for fall in falls for edge in (fall, fall + 0.5)])]
        return Wave(self.time, mout=mout, k0=square(self.time, bit0), k1=[0.0] * len(self.time))

    def test_codes_met(self):
        # bit 0 rises at 5.0, after the second edge's read at 4.2 and before the third's at 6.2
        wave = self.wave([2.2, 4.2, 6.2], [5.0])
        decks.check_registers(wave, 1.8, self.steps, self.edges, "mout", ["k0", "k1"], 2)

    def test_early_or_late_code_raises(self):
        for bit0 in ([4.0], [7.0]):
            with self.assertRaises(BenchError):
                decks.check_registers(self.wave([2.2, 4.2, 6.2], bit0), 1.8, self.steps, self.edges,
                                      "mout", ["k0", "k1"], 2)

    def test_missing_edge_raises(self):
        with self.assertRaises(BenchError):
            decks.check_registers(self.wave([2.2, 4.2], [5.0]), 1.8, self.steps, self.edges, "mout", ["k0", "k1"], 2)


class TestMarginPlan(unittest.TestCase):
    def test_walk_at_600_mhz_then_the_first_crossing(self):
        # fine-0 lines 1.0, 1.32, 1.64 and 1.96 ns: the walk takes coarse 0 to 3 at 600 MHz; band 1's
        # top (1.92 ns) is the first at 600 MHz or longer, entered from band 3 through band 2
        table = linear_table(0.25, 0.08, 0.15)
        plan = stage.margin_plan(table)
        top = table[63] * 1e-9
        self.assertEqual(plan, [(decks.T600, 0, True), (decks.T600, 32, True), (decks.T600, 64, True),
                                (decks.T600, 96, True), (top, 95, False), (top, 63, False), (top, 68, True),
                                (top, 59, True)])
        for (_, code, _), (_, after, _) in zip(plan, plan[1:]):
            self.assertLessEqual(abs(after // 32 - code // 32), 1)

    def test_no_crossing_in_range_raises(self):
        with self.assertRaises(BenchError):
            stage.margin_plan(linear_table(0.05, 0.005, 0.01))

    def test_worst_margins_in_both_orders(self):
        low = [(1, 0, 32, 30e-12, 50e-12, 200e-12), (2, 0, 32, 40e-12, 20e-12, 300e-12)]
        down = [(1, 100, 91, 90e-12, 80e-12, -10e-12)]
        for margins in (low + down, (low + down)[::-1]):
            figures = stage.margin_figures({(40, "a"): (None, margins), (60, "a"): (None, margins[:1])})
            self.assertAlmostEqual(figures["old_gate_margin_ps"], 30)
            self.assertAlmostEqual(figures["new_gate_margin_ps"], 20)
            self.assertAlmostEqual(figures["down_margin_ps"], -10)
        # a down step counts at 40 % only
        with self.assertRaises(BenchError):
            stage.margin_figures({(60, "a"): (None, down), (40, "a"): (None, low)})


def pulses(time, rises, high, peaks=None):
    """Pulses of a given high time with 20 ps ramps; peaks gives a lower top for some pulses."""
    peaks = peaks or {}
    values = []
    for when in time:
        level = 0.0
        for index, rise in enumerate(rises):
            top = peaks.get(index, 1.8)
            up = min(max((when - rise) / 20e-12 + 0.5, 0.0), 1.0)
            down = min(max((when - rise - high) / 20e-12 + 0.5, 0.0), 1.0)
            level = max(level, top * (up - down))
        values.append(level)
    return values


class TestFineEdges(unittest.TestCase):
    # input rises every 2 ns from 1.05 ns, ph0 0.05 ns later, a 1.5 ns line, the run ends at 14.5 ns;
    # ph0 edges from 5.1 to 11.1 ns have their 360 edge in the run
    time = [index * 5e-12 for index in range(2901)]
    edges = decks.clock_cycles([2e-9] * 7, 0.5, start=0.0)
    starts = [1.1e-9 + 2e-9 * index for index in range(7)]

    def wave(self, ends, peaks=None):
        ph0 = pulses(self.time, self.starts, 1e-9)
        return Wave(self.time, clk=ph0, ph0=ph0, ph360=pulses(self.time, ends, 1e-9, peaks),
                    **{"xline.o1": ph0})

    def test_all_edges(self):
        ends = [start + 1.5e-9 for start in self.starts]
        fine, swings, full, partial, expected = stage.edge_figures(self.wave(ends), 1.8, self.edges, 1.5)
        self.assertAlmostEqual(fine * 1e12, 16, places=3)
        self.assertEqual((swings, full, partial, expected), (0, 4, 0, 4))
        # a line estimate 60 ps short or long counts the same edges
        for line in (1.44, 1.56):
            self.assertEqual(stage.edge_figures(self.wave(ends), 1.8, self.edges, line)[2:], (4, 0, 4))

    def test_lost_and_runt_edges(self):
        ends = [start + 1.5e-9 for start in self.starts]
        del ends[3]
        self.assertEqual(stage.edge_figures(self.wave(ends), 1.8, self.edges, 1.5)[2:], (3, 0, 4))
        ends = [start + 1.5e-9 for start in self.starts]
        self.assertEqual(stage.edge_figures(self.wave(ends, {4: 1.2}), 1.8, self.edges, 1.5)[2:], (3, 1, 4))

    def test_no_edge_in_the_run_raises(self):
        with self.assertRaises(BenchError):
            stage.edge_figures(self.wave([]), 1.8, self.edges, 20.0)


if __name__ == "__main__":
    unittest.main()


class TestLineTrain(unittest.TestCase):
    cor = dict(stage.common.CORNERS["ss"], name="ss")

    def test_low_time_outlasts_a_stage_at_every_code(self):
        steps = decks.line_steps(decks.line_points())
        text, train = decks.line_train_deck(self.cor, steps)
        self.assertEqual(len(train), len(steps) + 2)
        lows = [rise - fall for fall, rise in train]
        highs = [after[0] - before[1] for before, after in zip(train, train[1:])]
        for edge in range(2, len(train)):
            crossed = steps[min(edge - 2, len(steps) - 1)][0]
            self.assertAlmostEqual(lows[edge], max(decks.STAGE_LOW, decks.stage_estimate(self.cor, crossed)
                                                   + decks.line_shrink(self.cor, crossed)
                                                   + decks.LINE_TRAIN_MARGIN), delta=1e-15)
        self.assertAlmostEqual(lows[2], decks.STAGE_LOW, delta=1e-15)
        # the edge that reads 511 loads 479, one coarse cell shorter, and holds the pulse high for it
        edge = steps.index((511, 0, True)) + 2
        self.assertAlmostEqual(highs[edge], decks.LINE_TRAIN_HIGH + decks.line_shrink(self.cor, 511)
                               + decks.LINE_DROP * 4 * 0.135e-9, delta=1e-15)
        self.assertIn("set num_threads=1", text)
        self.assertIn("v(xline.xs4.xreg.x12)=0", text)

    def test_a_longer_high_time_lengthens_every_high_pulse(self):
        steps = decks.line_steps([(0, 0), (31, 0), (32, 0)])
        _, short = decks.line_train_deck(self.cor, steps)
        _, long = decks.line_train_deck(self.cor, steps, high=decks.LINE_TRAIN_HIGH + 0.8e-9)
        for (fall, rise), (long_fall, long_rise) in zip(short[1:], long[1:]):
            self.assertAlmostEqual(rise - fall, long_rise - long_fall, delta=1e-15)
        for before, after, long_before, long_after in zip(short, short[1:], long, long[1:]):
            self.assertAlmostEqual((long_after[0] - long_before[1]) - (after[0] - before[1]), 0.8e-9, delta=1e-15)

    def test_code_changes_between_the_loading_edges(self):
        steps = decks.line_steps([(0, 0), (31, 0), (32, 0)])
        self.assertEqual(steps, [(0, 0, True), (32, 0, True), (32, 0, False), (31, 0, True)])
        _, train = decks.line_train_deck(self.cor, steps)
        self.assertEqual(len(train), 6)

    def test_register_nodesets_rotate_the_vernier(self):
        lines = " ".join(decks.register_nodesets(0, 0b0010, 1.8))
        self.assertIn("v(xline.xs1.xreg.x10)=1.8", lines)
        self.assertIn("v(xline.xs2.xreg.x9)=1.8", lines)
        self.assertIn("v(xline.xs3.xreg.x12)=1.8", lines)
        self.assertIn("v(xline.xs4.xreg.x11)=1.8", lines)
        self.assertIn("v(xline.xs1.xreg.x9)=0", lines)

    def test_own_points_hold_the_margin_plan(self):
        points = stage.own_points()
        self.assertEqual(points, [(0, 0), (31, 0), (32, 0), (63, 0), (64, 0), (95, 0), (96, 0), (127, 0),
                                  (128, 0)])
        # a line whose walk at 600 MHz goes past band 4 is not read far enough
        table = {code: 0.9 + 0.15 * (code >> 5) + 0.5 * (code & 31) / 31 for code, _ in points}
        with self.assertRaises(BenchError):
            stage.margin_plan(table)
        table = {code: 1.2 + 0.5 * (code >> 5) + 0.6 * (code & 31) / 31 for code, _ in points}
        plan = stage.margin_plan(table)
        self.assertEqual([step[1] for step in plan if step[0] == decks.T600], [0, 32])
        # as at ff, fine 0 of band 3 under the period and of band 4 over it: the walk ends in band 4
        table = {code: 0.72 + 0.26 * (code >> 5) + 0.25 * (code & 31) / 31 for code, _ in points}
        plan = stage.margin_plan(table)
        self.assertEqual([step[1] for step in plan if step[0] == decks.T600], [0, 32, 64, 96, 128])


class TestTableFull(unittest.TestCase):
    def setUp(self):
        self.saved = decks.line_train, decks.stage_sweep

        def line_train(points, folder, cor=None, repeat=decks.REPEAT_CODE, high=decks.LINE_TRAIN_HIGH):
            return {(code, 0): 1.0 + code * 0.01 for code, _ in points}

        def stage_sweep(points, folder, cor=None, saved=False, high=decks.STAGE_HIGH):
            return {(code, 0): (1.0 + code * 0.01) / 4 for code, _ in points}

        decks.line_train, decks.stage_sweep = line_train, stage_sweep

    def tearDown(self):
        decks.line_train, decks.stage_sweep = self.saved

    def test_writes_every_code_of_the_bands(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            stage.table_full(Path(folder) / "run", {"name": "tt"}, range(7, 9))
            rows = (Path(folder) / "run" / "line_table.csv").read_text().splitlines()
        self.assertEqual(rows[0], "code,line_ns")
        self.assertEqual(len(rows), 65)
        self.assertEqual(rows[1], "224,3.24000")
        self.assertEqual(rows[-1], "287,3.87000")

    def test_refuses_a_folder_that_holds_a_table(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "line_table.csv").write_text("code,line_ns\n224,3.2\n")
            with self.assertRaises(BenchError):
                stage.table_full(Path(folder), {"name": "tt"}, range(7, 8))

    def test_a_failed_band_fails_the_table(self):
        import tempfile

        def line_train(points, folder, cor=None, repeat=decks.REPEAT_CODE, high=decks.LINE_TRAIN_HIGH):
            if points[0][0] == 256:
                raise BenchError("31 edges on ph0 for 33 input edges")
            return {(code, 0): 1.0 for code, _ in points}

        decks.line_train = line_train
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                stage.table_full(Path(folder) / "run", {"name": "tt"}, range(7, 9))
            self.assertFalse((Path(folder) / "run" / "line_table.csv").exists())


class TestTimeStep(unittest.TestCase):
    def test_steps_within_the_limit_pass(self):
        time = [0.0, 100e-12, 200e-12] + [200e-12 + index * 4.9e-12 for index in range(1, 50)]
        stage.check_step(time, 200e-12)

    def test_a_long_step_fails(self):
        time = [index * 4e-12 for index in range(20)] + [80e-12 + 5.5e-12, 90e-12]
        with self.assertRaises(BenchError):
            stage.check_step(time, 0.0)
        stage.check_step(time[:20], 0.0)
        with self.assertRaises(BenchError):
            stage.check_step(time, 1.0)


class TestMaximumStep(unittest.TestCase):
    cor = dict(stage.common.CORNERS["ss"], name="ss")

    def tran(self, text):
        return [line for line in text.splitlines() if line.startswith("tran ")]

    def test_shared_decks_keep_5_ps(self):
        self.assertEqual(decks.control(1e-9, ["clk"], "x.txt")[4], "tran 1p 1e-09 0 5e-12")
        text, _ = decks.stage_train_deck(self.cor, decks.chain([(0, 0), (31, 0)]))
        self.assertTrue(self.tran(text)[0].endswith(" 0 5e-12"))
        plan = [(decks.T600, 0, True), (decks.T600, 32, True)]
        text, _, _ = decks.plan_deck(self.cor, plan, 0.4, "plan")
        self.assertTrue(self.tran(text)[0].endswith(" 0 5e-12"))

    def test_own_runs_take_their_step(self):
        text, _ = decks.stage_train_deck(self.cor, decks.chain([(0, 0), (31, 0)]), tmax=6e-12)
        self.assertTrue(self.tran(text)[0].endswith(" 0 6e-12"))
        text, _ = decks.line_train_deck(self.cor, decks.line_steps([(0, 0), (511, 0)]))
        self.assertTrue(self.tran(text)[0].endswith(" 0 6e-12"))
        plan = [(decks.T600, 0, True), (decks.T600, 32, True)]
        text, _, _ = decks.plan_deck(self.cor, plan, 0.4, "plan", one=True, tmax=stage.MARGIN_TMAX)
        self.assertTrue(self.tran(text)[0].endswith(" 0 1e-11"))
        text, _, _ = stage.fine_switch_deck(self.cor)
        self.assertTrue(self.tran(text)[0].endswith(" 0 1e-09"))
        self.assertIn("vtick tick 0 pwl(", text)


class TestKitBuffers(unittest.TestCase):
    def test_every_code_pin_and_the_enable_through_a_buffer(self):
        lines = decks.code_sources(1.8, [(0, 5, 0), (1e-9, 6, 0)])
        buffers = [line for line in lines if line.startswith("xbd")]
        self.assertEqual(len(buffers), 13)
        self.assertEqual(buffers[0], "xbd0 d0_a 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2")
        self.assertTrue(lines[0].startswith("vd0 d0_a 0 pwl(0 1.8 "))
        self.assertTrue(lines[2].startswith("vd1 d1_a 0 pwl(0 0.0 "))
        self.assertFalse(any(line.startswith("vd0 d0 ") for line in lines))
        enable = decks.enable_lines()
        self.assertIn("xben en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2", enable)
        self.assertIn(".include stdcells.spice", enable)
