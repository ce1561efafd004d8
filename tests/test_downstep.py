import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import decks  # noqa: E402
import downstep  # noqa: E402
import periph_wave  # noqa: E402
from common import BenchError  # noqa: E402

VDD = 1.8
STEP = 5e-12


class Wave:
    def __init__(self, time, **values):
        self.time = time
        self.values = values

    def __getitem__(self, name):
        if name not in self.values:
            raise BenchError(f"no vector {name}")
        return self.values[name]


def pulses(time, rises, high, peaks=None, edge=40e-12):
    """High pulses of the given width from each rise, with trapezoid edges; peaks maps a pulse index to
    a lower top level (a runt)."""
    peaks = peaks or {}
    values = []
    for when in time:
        level = 0.0
        for index, rise in enumerate(rises):
            top = peaks.get(index, VDD)
            up = min(max((when - rise) / edge + 0.5, 0.0), 1.0)
            down = min(max((when - rise - high) / edge + 0.5, 0.0), 1.0)
            level = max(level, top * (up - down))
        values.append(level)
    return values


class TestPhaseEdges(unittest.TestCase):
    # input rises every 2 ns from 1 ns, 40 % high; each phase a further 0.4 ns along; the run ends at 14 ns
    time = [index * STEP for index in range(2801)]
    rises = [1e-9 + 2e-9 * index for index in range(6)]

    def wave(self, lost=None, runt=None):
        values = {"clk": pulses(self.time, self.rises, 0.8e-9)}
        for order, name in enumerate(downstep.PHASE_NODES):
            rises = [rise + 0.4e-9 * (order + 1) for rise in self.rises]
            peaks = {}
            if name == lost:
                rises = rises[:2] + rises[3:]
            if name == runt:
                peaks = {1: 1.1}
            values[name] = pulses(self.time, rises, 0.8e-9, peaks)
        return Wave(self.time, **values)

    def test_every_edge_known_answer(self):
        expected, found = downstep.phase_edges(self.wave(), VDD, 0.2e-9)
        self.assertEqual(expected, 6)
        self.assertEqual(found, {name: (6, 0) for name in downstep.PHASE_NODES})
        self.assertEqual(downstep.edge_figures(expected, found), (0, 0))

    def test_lost_edge_on_one_phase(self):
        expected, found = downstep.phase_edges(self.wave(lost="ph270"), VDD, 0.2e-9)
        self.assertEqual(found["ph270"], (5, 0))
        self.assertEqual(downstep.edge_figures(expected, found), (0, 1))

    def test_runt_counts_as_runt_and_lost(self):
        expected, found = downstep.phase_edges(self.wave(runt="ph90"), VDD, 0.2e-9)
        self.assertEqual(found["ph90"], (5, 1))
        self.assertEqual(downstep.edge_figures(expected, found), (1, 1))

    def test_edges_before_the_start_are_not_expected(self):
        expected, _ = downstep.phase_edges(self.wave(), VDD, 3.5e-9)
        self.assertEqual(expected, 4)

    def test_missing_phase_or_input_raises(self):
        wave = self.wave()
        del wave.values["ph360"]
        with self.assertRaises(BenchError):
            downstep.phase_edges(wave, VDD, 0.2e-9)
        flat = Wave(self.time, clk=[0.0] * len(self.time), **{name: [0.0] * len(self.time)
                                                              for name in downstep.PHASE_NODES})
        with self.assertRaises(BenchError):
            downstep.phase_edges(flat, VDD, 0.2e-9)

    def test_extra_edges_raise(self):
        with self.assertRaises(BenchError):
            downstep.edge_figures(4, {"ph0": (5, 0)})


class TestPlan(unittest.TestCase):
    @staticmethod
    def table(tops, first=0):
        return {(first + band) * 32 + 31: top for band, top in enumerate(tops)}

    def test_first_band_top_in_range(self):
        plan = downstep.down_plan(self.table([1.5, 1.9]))
        self.assertEqual([code for _, code, _ in plan], [68, 59, 64, 32])
        self.assertEqual([counted for _, _, counted in plan], [False, True, False, True])
        self.assertTrue(all(abs(period - 1.9e-9) < 1e-15 for period, _, _ in plan))
        plan = downstep.down_plan(self.table([1.9, 2.3]))
        self.assertEqual([code for _, code, _ in plan], [36, 27, 32, 0])

    def test_band_below_must_be_read(self):
        with self.assertRaises(BenchError):
            downstep.down_plan(self.table([1.8, 2.2], first=2))
        plan = downstep.down_plan(self.table([1.6, 1.8], first=1))
        self.assertEqual([code for _, code, _ in plan], [100, 91, 96, 64])

    def test_no_band_top_in_range_raises(self):
        with self.assertRaises(BenchError):
            downstep.down_plan(self.table([1.2, 1.4, 1.6]))
        with self.assertRaises(BenchError):
            downstep.down_plan({})

    def test_top_points_as_bench_stage_reads_them(self):
        self.assertEqual(downstep.top_points([0, 1]), [(0, 1), (31, 0), (32, 0), (63, 0), (64, 0)])
        self.assertEqual(downstep.top_points([2]), [(64, 0), (95, 0), (96, 0)])

    def test_bands_from_the_estimate(self):
        self.assertEqual(downstep.top_bands({"name": "tt"}), [0, 1])
        self.assertEqual(downstep.top_bands({"name": "ss"}), [0, 1])
        self.assertEqual(downstep.top_bands({"name": "ff"}), [1, 2, 3])


class TestMargins(unittest.TestCase):
    def test_worst_down_step_in_both_orders(self):
        early = (2, 36, 27, 100e-12, 200e-12, -34e-12)
        late = (3, 32, 0, 120e-12, 210e-12, 15e-12)
        up = (1, 31, 36, 50e-12, 60e-12, -90e-12)
        for margins in ([early, late, up], [up, late, early]):
            found = downstep.down_margins(margins)
            self.assertEqual(len(found), 2)
            self.assertAlmostEqual(min(down for *_, down in found), -34e-12)

    def test_no_down_step_raises(self):
        with self.assertRaises(BenchError):
            downstep.down_margins([(1, 31, 36, 50e-12, 60e-12, -90e-12)])


class TestWaveFile(unittest.TestCase):
    def test_garbled_and_missing_files_raise(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "plan.txt"
            with self.assertRaises(BenchError):
                decks.Waveforms(path, ["clk", "ph0"])
            path.write_text("0 1.8 1.8\n1e-12 1.8 x\n2e-12 1.8 1.8\n")
            with self.assertRaises(BenchError):
                decks.Waveforms(path, ["clk", "ph0"])

    def test_short_wave_raises(self):
        with self.assertRaises(periph_wave.WaveError):
            periph_wave.crossings([0.0], [0.0], 0.9, "rise")


if __name__ == "__main__":
    unittest.main()
