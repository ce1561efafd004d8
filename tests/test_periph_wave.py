import sys
import unittest
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import periph_wave as wave  # noqa: E402


class ReadTable(unittest.TestCase):
    def test_ramp(self):
        table = wave.read_table(CASES / "periph_wave_ramp.txt", ["a", "i(vdd)"])
        self.assertEqual(len(table["time"]), 31)
        self.assertAlmostEqual(table["a"][20], 1.8)
        self.assertAlmostEqual(table["i(vdd)"][0], -1e-3)

    def test_missing_file(self):
        with self.assertRaises(wave.WaveError):
            wave.read_table(CASES / "no_such_wave.txt")

    def test_missing_vector(self):
        with self.assertRaises(wave.WaveError):
            wave.read_table(CASES / "periph_wave_ramp.txt", ["b"])

    def test_garbled(self):
        for name in ("periph_wave_garbled.txt", "periph_wave_short_row.txt", "periph_wave_backwards.txt"):
            with self.subTest(name=name), self.assertRaises(wave.WaveError):
                wave.read_table(CASES / name)


class Crossings(unittest.TestCase):
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.8, 1.8, 0.0, 0.0]

    def test_rise_and_fall(self):
        self.assertEqual(wave.crossings(self.time, self.value, 0.9, "rise"), [0.5])
        self.assertEqual(wave.crossings(self.time, self.value, 0.9, "fall"), [2.5])
        # a quarter level moves the edges apart, which a swapped edge would not
        self.assertEqual(wave.crossings(self.time, self.value, 0.45, "rise"), [0.25])
        self.assertEqual(wave.crossings(self.time, self.value, 0.45, "fall"), [2.75])

    def test_bad_edge(self):
        with self.assertRaises(wave.WaveError):
            wave.crossings(self.time, self.value, 0.9, "up")
        with self.assertRaises(wave.WaveError):
            wave.crossings(self.time, self.value[:3], 0.9, "rise")

    def test_edge_after(self):
        self.assertEqual(wave.edge_after([1.0, 2.0, 3.0], 1.5), 2.0)
        with self.assertRaises(wave.WaveError):
            wave.edge_after([1.0], 2.0)


class Windows(unittest.TestCase):
    def test_margins(self):
        setup, hold = wave.window_margins(1.0, 3.0, 1.5)
        self.assertAlmostEqual(setup, 0.5)
        self.assertAlmostEqual(hold, 1.5)

    def test_edge_outside(self):
        with self.assertRaises(wave.WaveError):
            wave.window_margins(1.0, 3.0, 3.5)

    def test_around_and_worst_both_orders(self):
        rises, falls = [1.0, 11.0], [3.0, 12.0]
        pairs = wave.windows_around(rises, falls, [2.5, 11.2])
        self.assertEqual(len(pairs), 2)
        for order in (pairs, list(reversed(pairs))):
            setup, hold = wave.worst_margins(order)
            self.assertAlmostEqual(setup, 0.2)
            self.assertAlmostEqual(hold, 0.5)

    def test_edge_in_low_time(self):
        self.assertEqual(wave.windows_around([1.0], [3.0], [5.0]), [])
        with self.assertRaises(wave.WaveError):
            wave.worst_margins([])


class Levels(unittest.TestCase):
    def test_levels(self):
        time, value = [0.0, 1.0, 2.0], [0.0, 1.8, 1.8]
        self.assertEqual(wave.levels(time, value, [0.1, 1.5], 1.8), [0, 1])

    def test_middle_and_outside(self):
        time, value = [0.0, 1.0], [0.0, 1.8]
        with self.assertRaises(wave.WaveError):
            wave.levels(time, value, [0.5], 1.8)
        with self.assertRaises(wave.WaveError):
            wave.levels(time, value, [1.5], 1.8)


class Recovery(unittest.TestCase):
    def test_known(self):
        states = [(0, 1, 0, 0), (1, 0, 1, 0)] + [wave.JOHNSON[k % 8] for k in range(3, 14)]
        self.assertEqual(wave.recovery(states), 2)

    def test_slip_after_entry(self):
        states = [wave.JOHNSON[k % 8] for k in range(5)] + [(0, 1, 0, 1)] + \
                 [wave.JOHNSON[k % 8] for k in range(10)]
        self.assertEqual(wave.recovery(states), 6)

    def test_never(self):
        with self.assertRaises(wave.WaveError):
            wave.recovery([(0, 1, 0, 1)] * 12)
        with self.assertRaises(wave.WaveError):
            wave.recovery([wave.JOHNSON[k] for k in range(4)])


class Average(unittest.TestCase):
    def test_triangle(self):
        time, value = [0.0, 1.0, 2.0], [0.0, 2.0, 0.0]
        self.assertAlmostEqual(wave.average(time, value, 0.0, 2.0), 1.0)
        self.assertAlmostEqual(wave.average(time, value, 0.0, 1.0), 1.0)
        self.assertAlmostEqual(wave.average(time, value, 0.5, 1.0), 1.5)

    def test_outside(self):
        with self.assertRaises(wave.WaveError):
            wave.average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


class Transitions(unittest.TestCase):
    def test_known(self):
        # 0 to 1.8 V in 100 ps, back in 50 ps: 80 ps and 40 ps from 10 to 90 %
        time = [0.0, 100e-12, 500e-12, 550e-12, 900e-12]
        value = [0.0, 1.8, 1.8, 0.0, 0.0]
        rise, fall = wave.transition_times(time, value, 1.8)
        self.assertAlmostEqual(rise / 1e-12, 80, places=6)
        self.assertAlmostEqual(fall / 1e-12, 40, places=6)

    def test_worst_both_orders(self):
        time = [0.0, 100e-12, 500e-12, 520e-12, 900e-12, 950e-12, 1000e-12]
        slow_first = [0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8]
        self.assertAlmostEqual(wave.transition_times(time, slow_first, 1.8)[0] / 1e-12, 80, places=6)
        time = [0.0, 50e-12, 500e-12, 520e-12, 900e-12, 1000e-12, 1100e-12]
        slow_last = [0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8]
        self.assertAlmostEqual(wave.transition_times(time, slow_last, 1.8)[0] / 1e-12, 80, places=6)

    def test_no_edge(self):
        with self.assertRaises(wave.WaveError):
            wave.transition_times([0.0, 1.0], [0.0, 0.0], 1.8)


class Bisect(unittest.TestCase):
    def test_threshold(self):
        early, late = wave.bisect_edge(lambda t: 1 if t < 3.3 else 0, 0.0, 10.0, 0.01, 40)
        self.assertLess(early, 3.3)
        self.assertGreaterEqual(late, 3.3)
        self.assertLessEqual(late - early, 0.01)

    def test_bad_bracket_and_limit(self):
        with self.assertRaises(wave.WaveError):
            wave.bisect_edge(lambda t: 0, 0.0, 10.0, 0.01, 40)
        with self.assertRaises(wave.WaveError):
            wave.bisect_edge(lambda t: 1 if t < 3.3 else 0, 0.0, 10.0, 1e-9, 10)


if __name__ == "__main__":
    unittest.main()
