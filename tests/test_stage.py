import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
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
        self.assertAlmostEqual(stage.crossings(time, [0.0, 0.0, 1.8, 1.8], 0.9, "rise")[0], 1.5)
        self.assertAlmostEqual(stage.crossings(time, [1.8, 1.8, 0.0, 0.0], 0.45, "fall")[0], 1.75)
        self.assertEqual(stage.crossings(time, [1.8, 1.8, 0.0, 0.0], 0.9, "rise"), [])

    def test_bad_direction_and_length(self):
        with self.assertRaises(ValueError):
            stage.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
        with self.assertRaises(BenchError):
            stage.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")

    def test_line_delay_from_file(self):
        wave = stage.Waveforms(CASES / "stage_wave.txt", ["ph0", "ph360"])
        delay = stage.edge_delay(wave.time, wave["ph0"], wave["ph360"], 0.9)
        self.assertAlmostEqual(delay * 1e9, 1.5, places=6)

    def test_garbled_file_raises(self):
        with self.assertRaises(BenchError):
            stage.Waveforms(CASES / "stage_garbled.txt", ["ph0", "ph360"])
        with self.assertRaises(BenchError):
            stage.Waveforms(CASES / "stage_short_row.txt", ["ph0", "ph360"])
        with self.assertRaises(BenchError):
            stage.Waveforms(CASES / "stage_missing.txt", ["ph0", "ph360"])
        with self.assertRaises(BenchError):
            stage.Waveforms(CASES / "stage_wave.txt", ["ph0"])

    def test_missing_edge_raises(self):
        with self.assertRaises(BenchError):
            stage.edge_delay([0.0, 1.0, 2.0], [0.0, 1.8, 1.8], [0.0, 0.0, 0.0], 0.9)


class TestCodes(unittest.TestCase):
    def test_code_bits(self):
        # coarse 5 is gray 0111, fine 21 is 10101, vernier bit 3 on
        self.assertEqual(stage.code_bits(5 * 32 + 21, 8), [1, 0, 1, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1])
        self.assertEqual(stage.gray_to_binary(stage.gray(11)), 11)
        with self.assertRaises(ValueError):
            stage.code_bits(512)


class TestTable(unittest.TestCase):
    def test_overlap_known_answer(self):
        table = linear_table(0.3, 0.1, 0.125)
        overlaps = stage.band_overlaps(table)
        self.assertEqual(len(overlaps), 15)
        self.assertAlmostEqual(min(overlaps.values()), (0.125 - 0.1) / (0.125 / 31))

    def test_least_overlap_in_both_orders(self):
        wide = [0.1] * 15
        for position in (0, 14):
            cells = list(wide)
            cells[position] = 0.12
            overlaps = stage.band_overlaps(linear_table(0.3, 0.1, 0.125, cells))
            least = min(overlaps, key=overlaps.get)
            self.assertEqual(least, position)
            self.assertAlmostEqual(overlaps[least], (0.125 - 0.12) / (0.125 / 31))

    def test_cells_and_lsb(self):
        cells = [0.1] * 15
        cells[3] = 0.14
        for order in (cells, cells[::-1]):
            table = linear_table(0.3, 0.1, 0.125, order)
            measured = stage.coarse_cells(table)
            self.assertAlmostEqual(max(measured.values()), 0.14)
            self.assertAlmostEqual(sum(measured.values()) / 15, (14 * 0.1 + 0.14) / 15)
            self.assertAlmostEqual(stage.fine_lsb(table), 4 * 0.125 / 31)

    def test_missing_bands_raise(self):
        with self.assertRaises(BenchError):
            stage.band_overlaps({0: 1.0, 31: 1.2})
        with self.assertRaises(BenchError):
            stage.coarse_cells({31: 1.2})
        with self.assertRaises(BenchError):
            stage.fine_lsb({0: 1.0})

    def test_falling_band_raises(self):
        table = linear_table(0.3, 0.1, 0.125)
        table[63] = table[32] - 0.01
        with self.assertRaises(BenchError):
            stage.band_overlaps(table)

    def test_lock_band(self):
        table = linear_table(0.3, 0.1, 0.125)
        self.assertEqual(stage.lock_band(table, 4 * 0.3 + 4 * 0.1 * 3 + 0.1), 3)
        self.assertEqual(stage.lock_band(table, 0.5), 0)
        self.assertEqual(stage.lock_band(table, 100.0), 15)
        self.assertEqual(stage.step_sequence(0), [0, 1, 0, 1, 0])
        self.assertEqual(stage.step_sequence(15), [15, 14, 15, 14, 15])


class TestMargins(unittest.TestCase):
    def test_up_step(self):
        # old tap rises at 1.0, the new one a cell later at 1.1, select moves at 1.40 to 1.45
        old = ([1.0, 3.0], [1.67, 3.67])
        new = ([1.1, 3.1], [1.77, 3.77])
        self.assertAlmostEqual(stage.step_margin("up", old, new, [1.45, 1.40]), 0.30)
        self.assertAlmostEqual(stage.step_margin("up", old, new, [1.05, 1.08]), -0.05)

    def test_down_step(self):
        old = ([1.0, 3.0], [1.667, 3.667])
        new = ([0.9, 2.9], [1.567, 3.567])
        self.assertAlmostEqual(stage.step_margin("down", old, new, [1.40, 1.45]), 0.117)
        self.assertAlmostEqual(stage.step_margin("down", old, new, [1.45, 1.60]), -0.033)

    def test_margin_without_edges_raises(self):
        with self.assertRaises(BenchError):
            stage.step_margin("up", ([], []), ([1.1], [1.8]), [1.4])
        with self.assertRaises(BenchError):
            stage.step_margin("up", ([1.0], [1.7]), ([0.5], [0.9]), [1.4])
        with self.assertRaises(ValueError):
            stage.step_margin("sideways", ([1.0], [1.7]), ([1.1], [1.8]), [1.4])

    def test_worst_in_both_orders(self):
        self.assertEqual(stage.worst([3.0, -1.0, 2.0], "x"), -1.0)
        self.assertEqual(stage.worst([2.0, -1.0, 3.0][::-1], "x"), -1.0)
        with self.assertRaises(BenchError):
            stage.worst([], "x")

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


def square(time, edges, vdd=1.8):
    """Levels of a signal that starts low and toggles at each edge time (10 ps ramps)."""
    values = []
    for when in time:
        level = 0.0
        for index, edge in enumerate(edges):
            ramp = min(max((when - edge) / 0.01 + 0.5, 0.0), 1.0)
            if ramp > 0:
                level = ramp if index % 2 == 0 else 1.0 - ramp
        values.append(level * vdd)
    return values


class TestRunMargins(unittest.TestCase):
    def wave(self, select_delay):
        """Four stages, taps 0 and 1 high from 1.0 and 1.1 ns (stage s shifted by s - 1 ns) for 0.6 ns;
        coarse 0 to 1 at 0.5 ns in stage 1 and back at 5.5 ns, each select a fixed time after the tap."""
        time = [index * 0.005 for index in range(2400)]
        values = {}
        for stage_index in range(1, 5):
            shift = stage_index - 1
            cycles = [1.0 + shift, 6.0 + shift]
            taps = {0: [edge for start in cycles for edge in (start, start + 0.6)],
                    1: [edge for start in cycles for edge in (start + 0.1, start + 0.7)]}
            names = {0: stage.tap_name(stage_index, 0), 1: stage.tap_name(stage_index, 1)}
            for tap, name in names.items():
                values[name] = square(time, taps[tap])
            changes = [start + select_delay for start in cycles]
            values[f"xline.k{stage_index}_5"] = square(time, changes)
            values[f"xline.xs{stage_index}.clk"] = square(time, [edge for start in cycles
                                                                for edge in (start + 0.05, start + 0.55)])
            for name in stage.select_names(stage_index):
                values[name] = square(time, [edge + 0.02 for edge in changes])
        return Wave(time, **values)

    def test_known_margins(self):
        wave = self.wave(0.3)
        up, down = stage.margins_from_run(wave, 1.8, [0.5, 5.5], [0, 1, 0], (0.1, 0.6))
        self.assertEqual(len(up), 4)
        self.assertEqual(len(down), 4)
        for margin in up:
            self.assertAlmostEqual(margin, 0.32 - 0.1, places=2)
        for margin in down:
            self.assertAlmostEqual(margin, 0.6 - 0.32, places=2)

    def test_late_select_gives_negative_down_margin(self):
        up, down = stage.margins_from_run(self.wave(0.65), 1.8, [0.5, 5.5], [0, 1, 0], (0.1, 0.6))
        self.assertLess(max(down), 0)
        self.assertGreater(min(up), 0)

    def test_open_register_raises(self):
        wave = self.wave(0.3)
        with self.assertRaises(BenchError):
            stage.margins_from_run(wave, 1.8, [1.2, 5.5], [0, 1, 0], (0.1, 0.6))


if __name__ == "__main__":
    unittest.main()
