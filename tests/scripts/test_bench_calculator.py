#!/usr/bin/env python3
"""Tests of the limits in scripts/bench_calculator.py: each just inside and just past, and a run
that fails.

Run: python3 tests/scripts/test_bench_calculator.py
"""

import importlib.util
import os
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
_spec = importlib.util.spec_from_file_location("bench_calculator", os.path.join(ROOT, "scripts", "bench_calculator.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


class Limits(unittest.TestCase):
    def test_time(self):
        self.assertEqual(bench.verdict(0, 1.0, 50), "ok")
        self.assertEqual(bench.verdict(0, 1.001, 50), "OVER")

    def test_memory(self):
        self.assertEqual(bench.verdict(0, 0.1, 200.0), "ok")
        self.assertEqual(bench.verdict(0, 0.1, 200.1), "OVER")

    def test_a_failed_run_is_never_ok(self):
        self.assertEqual(bench.verdict(2, 0.01, 10), "FAILED (exit 2)")


if __name__ == "__main__":
    unittest.main()
