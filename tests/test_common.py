import fcntl
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402


def taken(path):
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return False
        except BlockingIOError:
            return True


class Slots(unittest.TestCase):
    def test_count_from_the_environment(self):
        with mock.patch.dict(os.environ, {"NGSPICE_SLOTS": "3"}):
            self.assertEqual(common.slot_count(), 3)
        with mock.patch.dict(os.environ, {"NGSPICE_SLOTS": "0"}):
            self.assertEqual(common.slot_count(), 1)

    def test_garbled_count(self):
        with mock.patch.dict(os.environ, {"NGSPICE_SLOTS": "many"}):
            with self.assertRaises(ValueError):
                common.slot_count()

    def test_count_within_memory_and_cores(self):
        with mock.patch.dict(os.environ, {"NGSPICE_SLOTS": ""}):
            count = common.slot_count()
        self.assertGreaterEqual(count, 1)
        self.assertLessEqual(count, os.cpu_count())

    def test_two_runs_take_two_slots(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"NGSPICE_SLOTS": "2", "NGSPICE_SLOT_DIR": folder}):
                with common.ngspice_slot():
                    self.assertEqual([taken(Path(folder) / f"slot{i}") for i in range(2)], [True, False])
                    with common.ngspice_slot():
                        self.assertEqual([taken(Path(folder) / f"slot{i}") for i in range(2)], [True, True])
                self.assertEqual([taken(Path(folder) / f"slot{i}") for i in range(2)], [False, False])

    def test_a_named_pool_is_kept(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"NGSPICE_SLOT_DIR": folder}):
                self.assertEqual(common.slot_folder(), Path(folder))

    def test_one_run_keeps_one_pool(self):
        with mock.patch.dict(os.environ, {"NGSPICE_SLOT_DIR": ""}):
            first = common.slot_folder()
            self.assertEqual(common.slot_folder(), first)
            self.assertEqual(os.environ["NGSPICE_SLOT_DIR"], str(first))
        first.rmdir()

    def test_two_runs_side_by_side_have_two_pools(self):
        # run A holds the one slot of its pool while run B, started apart, takes the first slot of its
        # own without waiting; in one shared pool B would find slot 0 taken
        env = dict(os.environ, NGSPICE_SLOTS="1", PYTHONPATH=str(Path(common.__file__).parent))
        env.pop("NGSPICE_SLOT_DIR", None)
        hold = ("import os, sys, common\n"
                "with common.ngspice_slot():\n"
                "    print(os.environ['NGSPICE_SLOT_DIR'], flush=True)\n"
                "    sys.stdin.read()\n")
        probe = ("import common\n"
                 "folder = common.slot_folder()\n"
                 "print(folder, common.try_lock(open(folder / 'slot0', 'a')))\n")
        run_a = subprocess.Popen([sys.executable, "-c", hold], env=env, text=True,
                                 stdin=subprocess.PIPE, stdout=subprocess.PIPE)
        try:
            pool_a = Path(run_a.stdout.readline().strip())
            self.assertTrue(taken(pool_a / "slot0"))
            pool_b, took = subprocess.run([sys.executable, "-c", probe], env=env, text=True, check=True,
                                          stdout=subprocess.PIPE).stdout.split()
            self.assertNotEqual(Path(pool_b), pool_a)
            self.assertEqual(took, "True")
            self.assertTrue(taken(pool_a / "slot0"))
        finally:
            run_a.communicate("")
        self.assertEqual(run_a.returncode, 0)
        self.assertFalse(taken(pool_a / "slot0"))
        for pool in (pool_a, Path(pool_b)):
            shutil.rmtree(pool)


if __name__ == "__main__":
    unittest.main()


CLEAR = {name: "" for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "CORNER", "VDD", "TEMP", "RC")}


class Corner(unittest.TestCase):
    def corner(self, **values):
        with mock.patch.dict(os.environ, dict(CLEAR, **values)):
            return common.corner()

    def test_defined_corner(self):
        ff = self.corner(CORNER="ff")
        self.assertEqual((ff["name"], ff["vdd"], ff["temp"], ff["rescap"]), ("ff", 1.89, 25, "res_low__cap_low"))

    def test_crossings_are_named_after_what_moved(self):
        hot = self.corner(CORNER="ff", TEMP="110", VDD="1.71")
        self.assertEqual((hot["name"], hot["process"], hot["vdd"], hot["temp"]), ("ff_110c_1.71v", "ff", 1.71, 110))
        cold = self.corner(CORNER="ss", TEMP="25")
        self.assertEqual((cold["name"], cold["vdd"], cold["temp"]), ("ss_25c", 1.71, 25))
        passives = self.corner(CORNER="ss", RC="low")
        self.assertEqual((passives["name"], passives["res"], passives["cap"], passives["rescap"]),
                         ("ss_rclow", "low", "low", "res_low__cap_low"))
        passives = self.corner(CORNER="ff", RC="high")
        self.assertEqual((passives["name"], passives["rescap"]), ("ff_rchigh", "res_high__cap_high"))

    def test_signoff_corner_is_not_moved(self):
        run = self.corner(SIGNOFF_CORNER="ss", SIGNOFF_VDD="1.71", SIGNOFF_TEMP="110", TEMP="25", RC="low")
        self.assertEqual((run["name"], run["temp"], run["rescap"]), ("ss", 110, "res_high__cap_high"))

    def test_unknown_names_fail(self):
        with self.assertRaises(common.BenchError):
            self.corner(CORNER="nokit")
        with self.assertRaises(common.BenchError):
            self.corner(CORNER="tt", RC="medium")
