import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402
import lock  # noqa: E402

PERIOD = 1 / 600e6


class Preload(unittest.TestCase):
    def test_four_below(self):
        table = {0: 1.0, 96: 1.60, 102: 1.66, 103: 1.67, 104: 1.68}
        self.assertEqual(lock.preload_code(table, PERIOD), (102, 98))

    def test_order_does_not_matter(self):
        table = {104: 1.68, 0: 1.0, 103: 1.67, 102: 1.66, 96: 1.60}
        self.assertEqual(lock.preload_code(table, PERIOD), (102, 98))

    def test_near_band_start_goes_above(self):
        table = {0: 1.0, 64: 1.65, 65: 1.70}
        self.assertEqual(lock.preload_code(table, PERIOD), (64, 68))

    def test_unreachable(self):
        with self.assertRaises(common.BenchError):
            lock.preload_code({0: 1.9, 1: 2.0}, PERIOD)
        with self.assertRaises(common.BenchError):
            lock.preload_code({}, PERIOD)


class Frequency(unittest.TestCase):
    def test_units(self):
        self.assertEqual(lock.parse_frequency("600M"), 600e6)
        self.assertEqual(lock.parse_frequency("300MHz"), 300e6)
        self.assertEqual(lock.parse_frequency("1.5G"), 1.5e9)

    def test_garbled(self):
        for text in ("", "fast", "600 X", "-3M"):
            with self.assertRaises(common.BenchError):
                lock.parse_frequency(text)


if __name__ == "__main__":
    unittest.main()
