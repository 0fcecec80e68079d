# ==============================================================================
# test_bench_times.py
# Tests of the bench timing tool
# ==============================================================================
"""Tests of tools/bench_times.py."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_times as bt  # noqa: E402


def make_run(root, bench, run, start, end, files=("run.sp", "run.log")):
    d = os.path.join(root, bench, run)
    os.makedirs(d)
    for name, t in zip(files, (start, end)):
        p = os.path.join(d, name)
        open(p, "w").close()
        os.utime(p, (t, t))


class BenchTimes(unittest.TestCase):
    def test_known_times(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "convert", "tt", 1000, 1150)
            make_run(root, "convert", "ss_cold", 1000, 1240)
            make_run(root, "sine", "tt", 2000, 2600)
            got = bt.bench_times(root)
            self.assertEqual(got["convert"], (2, 390.0, 240.0))
            self.assertEqual(got["sine"], (1, 600.0, 600.0))

    def test_command_bench(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "logic", "tt", 100, 103, files=("command.log.cmd", "command.log"))
            self.assertEqual(bt.bench_times(root)["logic"], (1, 3.0, 3.0))

    def test_longest_in_either_order(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "a", "r1", 0, 50)
            make_run(root, "a", "r2", 0, 10)
            make_run(root, "b", "r1", 0, 10)
            make_run(root, "b", "r2", 0, 50)
            got = bt.bench_times(root)
            self.assertEqual(got["a"][2], 50.0)
            self.assertEqual(got["b"][2], 50.0)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "a", "r1", 0, 50)
            os.remove(os.path.join(root, "a", "r1", "run.log"))
            with self.assertRaises(bt.TimingError):
                bt.bench_times(root)

    def test_missing_folder_fails(self):
        with self.assertRaises(bt.TimingError):
            bt.bench_times("/nonexistent/quarc/spec")


if __name__ == "__main__":
    unittest.main()
