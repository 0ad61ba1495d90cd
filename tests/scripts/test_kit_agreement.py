#!/usr/bin/env python3
"""Tests of scripts/kit_agreement.py on hand-made CSVs in tests/cases/kit_agreement/.

The values there are made-up numbers. Hand errors, e = 100 (own - kit) / kit in %,
of tests/cases/kit_agreement/classes.csv:

| class            | rows: e (%)                          | kit_ps = 0 |
|------------------|--------------------------------------|------------|
| combinational    | +4.99, +5.01, -20                    | -          |
| edge             | +0.25, -25                           | -          |
| clear            | -1 (clear), +0.99 (preset)           | -          |
| setup            | -20 (rising), +20 (falling): a tie   | -          |
| hold             | +5 (-10.5 against -10), +50          | 1.5 ps     |
| recovery/removal | +30 (recovery), -50 (removal)        | -          |
| pulse width      | 0                                    | -          |

delays_only.csv: combinational only, e = +10 % and -3 %; the six other classes empty.

The picture is checked as a PNG (signature, chunks, IHDR size, IDAT data), not by
its look.

Run: python3 tests/scripts/test_kit_agreement.py
"""

import importlib.util
import os
import struct
import subprocess
import sys
import tempfile
import unittest
import zlib

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
SCRIPT = os.path.join(ROOT, "scripts", "kit_agreement.py")
CASES = os.path.join(ROOT, "tests", "cases", "kit_agreement")

_spec = importlib.util.spec_from_file_location("kit_agreement", SCRIPT)
ka = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ka)


def case(name):
    return os.path.join(CASES, name)


def run_script(csv_path, tmp, *extra):
    md = os.path.join(tmp, "out", "kit-agreement.md")
    png = os.path.join(tmp, "out", "kit-agreement.png")
    res = subprocess.run([sys.executable, SCRIPT, csv_path, md, png, *extra],
                         capture_output=True, text=True)
    return res, md, png


def where(row):
    return (row["cell"], row["arc"], row["timing_type"], row["table"], row["index"])


class Bins(unittest.TestCase):
    def test_edges(self):
        # each bin holds its lower edge, not its upper one
        self.assertEqual(ka.bin_of(0.0), 0)
        self.assertEqual(ka.bin_of(0.99), 0)
        self.assertEqual(ka.bin_of(1.0), 1)
        self.assertEqual(ka.bin_of(4.99), 2)
        self.assertEqual(ka.bin_of(5.0), 3)
        self.assertEqual(ka.bin_of(5.01), 3)
        self.assertEqual(ka.bin_of(24.99), 4)
        self.assertEqual(ka.bin_of(25.0), 5)
        self.assertEqual(ka.bin_of(49.99), 5)
        self.assertEqual(ka.bin_of(50.0), 6)
        self.assertEqual(ka.bin_of(1e9), 6)


class Figures(unittest.TestCase):
    def setUp(self):
        self.rows = ka.read_rows(case("classes.csv"))
        self.s, self.delay_median, self.delay_n = ka.summarise(self.rows)

    def test_every_class_appears(self):
        self.assertEqual(list(self.s), list(ka.CLASS_NAMES))
        self.assertEqual(len(ka.CLASS_NAMES), 7)

    def test_counts_and_histograms(self):
        want = {
            "combinational":    (3, [0, 0, 1, 1, 1, 0, 0]),
            "edge":             (2, [1, 0, 0, 0, 0, 1, 0]),
            "clear":            (2, [1, 1, 0, 0, 0, 0, 0]),
            "setup":            (2, [0, 0, 0, 0, 2, 0, 0]),
            "hold":             (2, [0, 0, 0, 1, 0, 0, 1]),
            "recovery/removal": (2, [0, 0, 0, 0, 0, 1, 1]),
            "pulse width":      (1, [1, 0, 0, 0, 0, 0, 0]),
        }
        for name, (count, hist) in want.items():
            with self.subTest(name=name):
                self.assertEqual(self.s[name]["count"], count)
                self.assertEqual(self.s[name]["hist"], hist)

    def test_medians(self):
        want = {"combinational": 5.01, "edge": 12.625, "clear": 0.995, "setup": 20.0,
                "hold": 27.5, "recovery/removal": 40.0, "pulse width": 0.0}
        for name, m in want.items():
            with self.subTest(name=name):
                self.assertAlmostEqual(self.s[name]["median_abs_e"], m, places=9)
        self.assertAlmostEqual(self.s["combinational"]["median_e"], 4.99, places=9)
        # delays and slews: |e| 0.25, 0.99, 1, 4.99, 5.01, 20, 25
        self.assertEqual(self.delay_n, 7)
        self.assertAlmostEqual(self.delay_median, 4.99, places=9)

    def test_largest(self):
        want = {
            "combinational": (20.0, ("cell_a", "A-Y", "combinational", "rise_transition", "0 0")),
            "edge": (25.0, ("cell_b", "CLK-Q", "falling_edge", "cell_fall", "1 2")),
            "clear": (1.0, ("cell_c", "RESET_B-Q", "clear", "cell_fall", "0 1")),
            # a tie at 20 %: the smaller key, setup_falling before setup_rising
            "setup": (20.0, ("cell_d", "D-CLK", "setup_falling", "fall_constraint", "0 0")),
            "hold": (50.0, ("cell_d", "D-CLK", "hold_rising", "rise_constraint", "1 1")),
            "recovery/removal": (50.0, ("cell_e", "RESET_B-GATE_N", "removal_rising",
                                        "rise_constraint", "0 0")),
            "pulse width": (0.0, ("cell_e", "GATE_N", "min_pulse_width", "fall_constraint",
                                  "0 0")),
        }
        for name, (value, key) in want.items():
            with self.subTest(name=name):
                self.assertAlmostEqual(self.s[name]["largest_abs_e"], value, places=9)
                self.assertEqual(where(self.s[name]["largest_row"]), key)

    def test_largest_in_both_orders(self):
        # unequal (edge, hold, recovery/removal) and equal (setup) pairs, rows reversed
        s_rev, m_rev, n_rev = ka.summarise(list(reversed(self.rows)))
        for name in ka.CLASS_NAMES:
            with self.subTest(name=name):
                self.assertEqual(where(s_rev[name]["largest_row"]),
                                 where(self.s[name]["largest_row"]))
                self.assertEqual(s_rev[name]["largest_abs_e"], self.s[name]["largest_abs_e"])
                self.assertEqual(s_rev[name]["hist"], self.s[name]["hist"])
                self.assertEqual(s_rev[name]["median_abs_e"], self.s[name]["median_abs_e"])
        self.assertEqual((m_rev, n_rev), (self.delay_median, self.delay_n))

    def test_kit_zero_counted_apart(self):
        hold = self.s["hold"]
        self.assertEqual(len(hold["zero_kit"]), 1)
        self.assertEqual(where(hold["zero_kit"][0]),
                         ("cell_d", "D-CLK", "hold_falling", "fall_constraint", "0 1"))
        # absolute error over all three hold rows: |D| = 0.5, 1, 1.5 ps
        self.assertAlmostEqual(hold["median_abs_d"], 1.0, places=9)
        self.assertAlmostEqual(hold["largest_abs_d"], 1.5, places=9)
        for name in ka.CLASS_NAMES:
            if name != "hold":
                self.assertEqual(self.s[name]["zero_kit"], [])


class Picture(unittest.TestCase):
    def test_font_covers_the_labels(self):
        text = ("Kit agreement: rows per bin of |e| (%), eq. (K1), one panel an arc class"
                "From Signoff run: not given (n = 0123456789) no rows kit_ps"
                + "".join(ka.BIN_LABELS) + "".join(ka.CLASS_NAMES))
        for ch in text:
            with self.subTest(ch=ch):
                self.assertIn(ch, ka.FONT)
        for code in range(32, 127):
            self.assertIn(chr(code), ka.FONT)

    def test_canvas(self):
        c = ka.Canvas(10, 6)
        c.rect(8, 4, 5, 5, ka.BAR)                 # clipped at the right and bottom edges
        self.assertEqual(c.pixels[4 * 10 + 8], ka.BAR)
        self.assertEqual(c.pixels[5 * 10 + 9], ka.BAR)
        self.assertEqual(c.pixels[3 * 10 + 8], ka.WHITE)
        c.line(0, 0, 5, 5, ka.BLACK)
        self.assertTrue(all(c.pixels[i * 10 + i] == ka.BLACK for i in range(6)))
        self.assertEqual(ka.Canvas.text_width("1"), 3)
        self.assertEqual(ka.Canvas.text_width("11", scale=2), 2 * (3 + 1 + 3))
        c2 = ka.Canvas(20, 10)
        c2.text(10, 8, "1", anchor="middle")
        lit = [i % 20 for i, v in enumerate(c2.pixels) if v]
        self.assertEqual((min(lit), max(lit)), (8, 10))     # 3 columns about x = 10


class Command(unittest.TestCase):
    def test_report_and_picture(self):
        with tempfile.TemporaryDirectory() as tmp:
            res, md, png = run_script(case("classes.csv"), tmp, "--run", "made-up run text")
            self.assertEqual(res.returncode, 0, res.stderr)
            with open(md, encoding="utf-8") as f:
                text = f.read()
            for line in (
                "| combinational | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 3 |",
                "| edge | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 2 |",
                "| clear | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 2 |",
                "| setup | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 2 |",
                "| hold | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 2 |",
                "| recovery/removal | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 2 |",
                "| pulse width | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |",
                "| hold | 2 | 1 | 27.50 | 27.50 | 50.00 "
                "| cell_d D-CLK hold_rising rise_constraint [1 1] |",
                "| hold | cell_d | D-CLK | hold_falling | fall_constraint | 0 1 | +1.50 | 13 |",
                "**4.9900 %**",
                "made-up run text",
                "scripts/kit_agreement.py",
                "do not edit",
                "`kit-agreement.png` shows the same counts",
            ):
                with self.subTest(line=line):
                    self.assertIn(line, text)
            with open(png, "rb") as f:
                data = f.read()
            self.assertEqual(data[:8], b"\x89PNG\r\n\x1a\n")
            self.assertLess(len(data), 60_000)

    def test_same_input_same_bytes(self):
        with tempfile.TemporaryDirectory() as a, tempfile.TemporaryDirectory() as b:
            outs = []
            for tmp in (a, b):
                res, md, png = run_script(case("classes.csv"), tmp, "--run", "r")
                self.assertEqual(res.returncode, 0, res.stderr)
                with open(png, "rb") as f:
                    outs.append(f.read())
            self.assertEqual(outs[0], outs[1])

    def test_valid_png(self):
        with tempfile.TemporaryDirectory() as tmp:
            res, _, png = run_script(case("classes.csv"), tmp, "--run", "r")
            self.assertEqual(res.returncode, 0, res.stderr)
            with open(png, "rb") as f:
                data = f.read()
        self.assertEqual(data[:8], b"\x89PNG\r\n\x1a\n")
        chunks, pos = [], 8
        while pos < len(data):
            (n,) = struct.unpack(">I", data[pos:pos + 4])
            kind, body = data[pos + 4:pos + 8], data[pos + 8:pos + 8 + n]
            (crc,) = struct.unpack(">I", data[pos + 8 + n:pos + 12 + n])
            self.assertEqual(crc, zlib.crc32(kind + body), kind)
            chunks.append((kind, body))
            pos += 12 + n
        self.assertEqual(pos, len(data))
        kinds = [k for k, _ in chunks]
        self.assertEqual(kinds[0], b"IHDR")
        self.assertEqual(kinds[-1], b"IEND")
        self.assertIn(b"IDAT", kinds)
        for kind in (b"tIME", b"tEXt", b"zTXt", b"iTXt"):
            self.assertNotIn(kind, kinds)
        width, height, depth, colour, _, _, interlace = struct.unpack(">IIBBBBB", chunks[0][1])
        self.assertGreater(width, 0)
        self.assertGreater(height, 0)
        self.assertEqual((depth, colour, interlace), (8, 3, 0))   # 8-bit palette
        palette = dict(chunks)[b"PLTE"]
        self.assertEqual(len(palette) % 3, 0)
        raw = zlib.decompress(b"".join(body for kind, body in chunks if kind == b"IDAT"))
        # one filter byte and one palette index a pixel, per row
        self.assertEqual(len(raw), height * (1 + width))
        self.assertTrue(all(raw[y * (1 + width)] == 0 for y in range(height)))
        self.assertLess(max(raw), len(palette) // 3)

    def test_empty_classes_listed(self):
        with tempfile.TemporaryDirectory() as tmp:
            res, md, _ = run_script(case("delays_only.csv"), tmp)
            self.assertEqual(res.returncode, 0, res.stderr)
            with open(md, encoding="utf-8") as f:
                text = f.read()
            self.assertIn("| combinational | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 2 |", text)
            for name in ka.CLASS_NAMES[1:]:
                with self.subTest(name=name):
                    self.assertIn(f"| {name} | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |", text)
                    self.assertIn(f"| {name} | 0 | 0 | — | — | — | — |", text)

    def assert_fails(self, path, where_text):
        with tempfile.TemporaryDirectory() as tmp:
            res, md, png = run_script(path, tmp)
            self.assertEqual(res.returncode, 1, res.stdout + res.stderr)
            self.assertIn(where_text, res.stderr)
            self.assertFalse(os.path.exists(md))
            self.assertFalse(os.path.exists(png))

    def test_non_number(self):
        self.assert_fails(case("garbled.csv"), "garbled.csv:3:")

    def test_unknown_timing_type(self):
        self.assert_fails(case("unknown_type.csv"), "unknown_type.csv:3: unknown timing_type")

    def test_missing_column(self):
        self.assert_fails(case("missing_column.csv"), "missing_column.csv:1:")

    def test_empty_file(self):
        self.assert_fails(case("empty.csv"), "empty.csv:1:")

    def test_header_only(self):
        self.assert_fails(case("header_only.csv"), "header_only.csv:1:")

    def test_missing_file(self):
        self.assert_fails(case("no_such_file.csv"), "no_such_file.csv")


if __name__ == "__main__":
    unittest.main()
