import sys
import tempfile
import unittest
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import detector  # noqa: E402
import periph_wave as wave  # noqa: E402
import sampler  # noqa: E402

VDD = 1.8
NS = 1e-9
PS = 1e-12
STEP = 5 * PS
EDGE = 10 * PS
PERIOD = 2 * NS


def square(grid, changes, start=0):
    """A 0/1 waveform in volts that changes level at the given times with 10 ps edges."""
    changes = sorted(changes)
    out = []
    for t in grid:
        level = float(start)
        for when in changes:
            if t >= when + EDGE:
                level = 1.0 - level
            elif t > when:
                level += (t - when) / EDGE * (1.0 - 2.0 * level)
                break
            else:
                break
        out.append(level * VDD)
    return out


def pulses(grid, rises, high):
    return square(grid, [edge for rise in rises for edge in (rise, rise + high)])


def lock_table(gated=2.6 * NS):
    """True lock at 500 MHz with known edges: gclk 100 ps after ph0, h270 and t90 set."""
    grid = [k * STEP for k in range(int(6 * NS / STEP))]
    table = {"time": grid}
    table["ref"] = pulses(grid, [0.2 * NS, 2.2 * NS, 4.2 * NS], 1.0 * NS)
    table["ph0"] = pulses(grid, [0.5 * NS, 2.5 * NS, 4.5 * NS], 1.0 * NS)
    table["ph90"] = pulses(grid, [1.0 * NS, 3.0 * NS, 5.0 * NS], 1.0 * NS)
    table["ph180"] = pulses(grid, [1.5 * NS, 3.5 * NS, 5.5 * NS], 1.0 * NS)
    table["ph270"] = pulses(grid, [2.0 * NS, 4.0 * NS], 1.2 * NS)
    table["ph360"] = pulses(grid, [2.5 * NS, 4.5 * NS], 1.0 * NS)
    table["gclk"] = pulses(grid, [gated], 0.9 * NS)
    table["d360"] = pulses(grid, [2.61 * NS, 4.61 * NS], 1.0 * NS)
    table["en"] = pulses(grid, [1.8 * NS], 2.0 * NS)
    table["pd_q"] = square(grid, [2.8 * NS])
    for name in ("pd_late", "h90", "t270", "xhc.div270", "xhc.x270", "xhc.r270"):
        table[name] = square(grid, [])
    table["h270"] = square(grid, [2.8 * NS])
    table["t90"] = square(grid, [2.9 * NS])
    table["xhc.div90"] = square(grid, [1.1 * NS, 3.1 * NS, 5.1 * NS])
    table["xhc.x90"] = square(grid, [1.7 * NS, 2.7 * NS])
    table["xhc.r90"] = square(grid, [2.65 * NS])
    table["xhc.gate"] = pulses(grid, [2.58 * NS], 1.0 * NS)
    table["xhc.c0i"] = pulses(grid, [0.55 * NS, 2.55 * NS, 4.55 * NS], 1.0 * NS)
    table["xhc.c180i"] = pulses(grid, [1.55 * NS, 3.55 * NS, 5.55 * NS], 1.0 * NS)
    for name in detector.SAMPLERS:
        table[f"{name}.sp"] = square(grid, [gated + 50 * PS, gated + 0.9 * NS], start=1)
        table[f"{name}.sn"] = square(grid, [], start=1)
    return table


class Judge(unittest.TestCase):
    def setUp(self):
        self.case = detector.Case("lock", 1 / PERIOD, 0.5)

    def test_known_lock(self):
        result = detector.judge(lock_table(), self.case, VDD)
        self.assertEqual(result["pattern"], (0, 1, 1, 0))
        self.assertEqual(result["pd_late"], 0)
        self.assertAlmostEqual(result["gate_delay"] / PS, 100, delta=1)
        self.assertAlmostEqual(result["margin_h90"] / PS, 400, delta=1)
        self.assertAlmostEqual(result["margin_h270"] / PS, 600, delta=1)
        # the comparison's hold against the next 0 sample is the least link of t90
        self.assertAlmostEqual(result["margin_t90"] / PS, 150, delta=1)
        self.assertAlmostEqual(result["margin_t90_divided"] / PS, 450, delta=1)
        self.assertAlmostEqual(result["settle"] / PS, 1300, delta=1)
        self.assertFalse(sampler.pattern_wrong("lock", result["pattern"]))

    def test_late_gate_doubles_the_delay(self):
        result = detector.judge(lock_table(gated=2.7 * NS), self.case, VDD)
        self.assertAlmostEqual(result["gate_delay"] / PS, 200, delta=1)
        self.assertAlmostEqual(result["margin_h90"] / PS, 300, delta=1)

    def test_missing_vector(self):
        table = lock_table()
        del table["xhc.gate"]
        with self.assertRaises((wave.WaveError, KeyError)):
            detector.judge(table, self.case, VDD)

    def test_sampler_that_never_evaluates(self):
        table = lock_table()
        table["xh90.sp"] = [VDD] * len(table["time"])
        with self.assertRaises(wave.WaveError):
            detector.judge(table, self.case, VDD)

    def test_flat_outputs_raise(self):
        table = lock_table()
        for name in ("pd_late", "h90", "h270", "t90", "t270"):
            table[name] = square(table["time"], [])
        with self.assertRaises(wave.WaveError):
            detector.judge(table, self.case, VDD)

    def test_settle_from_the_last_move(self):
        # the read is at the reference edge at 4.2 ns, and the figure counts from the output that moved last
        early = lock_table()
        early["t90"] = square(early["time"], [2.8 * NS])
        self.assertAlmostEqual(detector.judge(early, self.case, VDD)["settle"] / PS, 1400, delta=1)
        late = lock_table()
        late["h270"] = square(late["time"], [3.0 * NS])
        self.assertAlmostEqual(detector.judge(late, self.case, VDD)["settle"] / PS, 1200, delta=1)

    def test_second_gated_edge(self):
        table = lock_table()
        table["gclk"] = pulses(table["time"], [0.6 * NS, 2.6 * NS], 0.9 * NS)
        with self.assertRaises(wave.WaveError):
            detector.judge(table, self.case, VDD)

    def test_garbled_file(self):
        with self.assertRaises(wave.WaveError):
            wave.read_table(CASES / "sampler_garbled.txt", detector.VECTORS)


class Patterns(unittest.TestCase):
    def test_lock(self):
        self.assertFalse(sampler.pattern_wrong("lock", (0, 1, 1, 0)))
        self.assertTrue(sampler.pattern_wrong("lock", (0, 1, 0, 1)))
        self.assertTrue(sampler.pattern_wrong("lock", (1, 0, 1, 0)))

    def test_double_is_judged_by_the_divided_check(self):
        self.assertFalse(sampler.pattern_wrong("2t", (0, 1, 0, 0)))
        self.assertFalse(sampler.pattern_wrong("2t", (0, 1, 1, 1)))
        self.assertTrue(sampler.pattern_wrong("2t", (1, 1, 1, 0)))

    def test_others_are_judged_by_the_samplers(self):
        for kind in ("half", "3t", "4t"):
            self.assertTrue(sampler.pattern_wrong(kind, (0, 1, 0, 0)))
            self.assertFalse(sampler.pattern_wrong(kind, (0, 0, 1, 0)))
            self.assertFalse(sampler.pattern_wrong(kind, (1, 1, 1, 0)))

    def test_unknown_kind(self):
        with self.assertRaises(ValueError):
            detector.Case("5t", 500e6, 0.5)


class Worst(unittest.TestCase):
    def result(self, h90, h270, t90, t270):
        return {"margin_h90": h90 * PS, "margin_h270": h270 * PS,
                "margin_t90": t90 * PS, "margin_t270": t270 * PS}

    def test_kind_picks_its_own_margins(self):
        result = self.result(50, 400, 300, 200)
        self.assertAlmostEqual(sampler.kind_margin("2t", result) / PS, 200)
        self.assertAlmostEqual(sampler.kind_margin("half", result) / PS, 50)
        self.assertAlmostEqual(sampler.kind_margin("lock", result) / PS, 50)

    def test_both_orders(self):
        small, large = self.result(90, 90, 80, 80), self.result(300, 300, 300, 300)
        for rows in ([("2t", small), ("2t", large)], [("2t", large), ("2t", small)]):
            self.assertAlmostEqual(sampler.worst_by_kind(rows)["2t"] / PS, 80)

    def test_divided_margin_of_both_checks(self):
        low, high = {"margin_t90_divided": 100 * PS, "margin_t270_divided": 400 * PS}, \
            {"margin_t90_divided": 500 * PS, "margin_t270_divided": 300 * PS}
        for rows in ([("lock", low), ("lock", high)], [("lock", high), ("lock", low)]):
            worst = sampler.worst_by_kind(rows, sampler.divided_margin)
            self.assertAlmostEqual(worst["lock"] / PS, 100)

    def test_nearest(self):
        self.assertAlmostEqual(detector.nearest([1.0, 4.0], 3.0, 10.0), 1.0)
        self.assertAlmostEqual(detector.nearest([4.0, 1.0], 3.0, 10.0), 1.0)
        self.assertAlmostEqual(detector.nearest([], 3.0, 10.0), 10.0)


class Detector(unittest.TestCase):
    """The offset search around a stand-in for the simulation."""

    def setUp(self):
        self.saved_run, self.saved_ngspice = detector.detector_run, sampler.common.run_ngspice
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        detector.detector_run, sampler.common.run_ngspice = self.saved_run, self.saved_ngspice
        self.scratch.cleanup()

    def stand_in(self, tie, inverted=False):
        def run(folder, cor, skew, frequency, tag, step=detector.STEP):
            late = int(skew > tie) ^ int(inverted)
            return {"late": late, "arrival": skew + 3 * PS, "pin": skew - 2 * PS, "gate_delay": 100 * PS,
                    "clock_to_output": 150 * PS, "settle": (400 if abs(skew - tie) < PS else 150) * PS}
        return run

    def test_known_offset(self):
        for tie in (-7 * PS, 12 * PS):
            detector.detector_run = self.stand_in(tie)
            found = detector.measure_detector(self.folder, "tt")
            self.assertAlmostEqual(found["offset_ps"], tie / PS + 3, delta=0.25)
            self.assertAlmostEqual(found["offset_pin_ps"], tie / PS - 2, delta=0.25)
            self.assertAlmostEqual(found["gate_delay_ps"], 100)
            self.assertAlmostEqual(found["resolve_ps"], 400)

    def test_search_without_clock_to_output(self):
        tags = []
        stand_in = self.stand_in(5 * PS)

        def run(folder, cor, skew, frequency, tag, step=detector.STEP):
            tags.append(tag)
            return stand_in(folder, cor, skew, frequency, tag, step)
        detector.detector_run = run
        found = detector.measure_detector(self.folder, "tt", span=40 * PS, resolution=0.5 * PS,
                                          clock_to_output=False)
        self.assertAlmostEqual(found["offset_ps"], 8, delta=0.5)
        self.assertNotIn("clock_to_output_ps", found)
        self.assertNotIn("ahead", tags)
        self.assertEqual(len(tags), 10)

    def test_swapped_decision_raises(self):
        detector.detector_run = self.stand_in(0.0, inverted=True)
        with self.assertRaises(wave.WaveError):
            detector.measure_detector(self.folder, "tt")

    def test_power_from_the_log(self):
        sampler.common.run_ngspice = lambda text, folder, name: "hcheck_current      =  -1.000000e-05 from=  1.8e-09 to=  3.5e-09\n"
        found = sampler.hcheck_power(self.folder, dict(sampler.common.CORNERS["tt"], name="tt"))
        self.assertAlmostEqual(found["hcheck_en_low_uw"], 18.0)

    def test_power_without_a_measure_raises(self):
        sampler.common.run_ngspice = lambda text, folder, name: "no measure here\n"
        with self.assertRaises(wave.WaveError):
            sampler.hcheck_power(self.folder, dict(sampler.common.CORNERS["tt"], name="tt"))


class Summary(unittest.TestCase):
    def row(self, kind, pattern, margin, gate=100):
        return (kind, {"pattern": pattern, "margin_h90": margin * PS, "margin_h270": 400 * PS,
                       "margin_t90": margin * PS, "margin_t270": 500 * PS, "margin_t90_divided": 300 * PS,
                       "margin_t270_divided": 350 * PS, "gate_delay": gate * PS, "settle": 900 * PS})

    def test_known_figures(self):
        rows = [self.row("lock", (0, 1, 1, 0), 120, gate=110), self.row("half", (0, 1, 0, 0), 200)]
        figures = sampler.summary(rows, 2)
        self.assertEqual(figures["wrong_patterns"], 1)
        self.assertEqual(figures["failed_cases"], 0)
        self.assertAlmostEqual(figures["margin_lock_ps"], 120)
        self.assertAlmostEqual(figures["margin_half_ps"], 200)
        self.assertAlmostEqual(figures["margin_lock_divided_ps"], 300)
        self.assertAlmostEqual(figures["gate_delay_max_ps"], 110)

    def test_case_that_did_not_run_leaves_no_pattern_figure(self):
        figures = sampler.summary([self.row("lock", (0, 1, 1, 0), 120)], 3)
        self.assertEqual(figures["failed_cases"], 2)
        self.assertNotIn("wrong_patterns", figures)
        self.assertNotIn("wrong_patterns", sampler.summary([], 3))

    def test_short_cases_one_of_each_kind(self):
        found = sampler.short_cases()
        self.assertEqual(sorted(case.kind for case in found), ["2t", "half", "lock"])
        names = {case.name for case in found}
        self.assertIn("lock_600mhz_duty40", names)
        self.assertIn("half_400mhz_duty60", names)


class Cases(unittest.TestCase):
    def test_reach_of_the_line(self):
        kinds = {(case.kind, round(case.frequency / 1e6)) for case in detector.cases("ff")}
        self.assertIn(("3t", 600), kinds)
        self.assertNotIn(("3t", 550), kinds)
        self.assertFalse(any(kind == "4t" for kind, _ in kinds))
        slow = {(case.kind, round(case.frequency / 1e6)) for case in detector.cases("ss")}
        self.assertIn(("4t", 500), slow)
        self.assertNotIn(("4t", 450), slow)

    def test_folded_delays(self):
        double = detector.Case("2t", 500e6, 0.5)
        self.assertAlmostEqual(double.phase_delay(2), detector.START)
        self.assertAlmostEqual(double.phase_delay(1) - detector.START, 1 * NS)
        lock = detector.Case("lock", 500e6, 0.4, widening=15 * PS)
        self.assertAlmostEqual(lock.phase_delay(3) - detector.START, 1.5 * NS)
        self.assertAlmostEqual(lock.high_time(4) / PS, 860)


if __name__ == "__main__":
    unittest.main()
