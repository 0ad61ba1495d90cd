#!/usr/bin/env python3
"""Kit agreement per arc class (architecture section 8.2).

Usage: scripts/kit_agreement.py REFERENCE_CSV OUT_MD OUT_PNG [--run TEXT]

Reads signoff's models/reference.CORNER.csv (header
cell,arc,timing_type,table,index,own_ps,kit_ps; one row a table entry) and writes
a Markdown report (OUT_MD) and a histogram picture (OUT_PNG) of the relative error

    e = 100 * (own_ps - kit_ps) / kit_ps   (%)

per arc class. A row with kit_ps = 0 has no relative error: it is counted apart
and named, with its absolute error own_ps - kit_ps (ps).

Any unknown timing_type, missing column, non-number, empty or missing file stops
the script with a message naming the file and line, and exit status 1.

Standard library only. The script draws the picture itself (filled rectangles, lines,
an embedded 5x7 bitmap font) and writes it as a palette PNG with zlib and struct. The
same input gives the same bytes: the PNG holds no time or text chunk.
"""

import argparse
import csv
import math
import os
import re
import struct
import sys
import zlib

REQUIRED = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

# Arc classes in report order, each with the timing_type values it takes.
CLASSES = (
    ("combinational", ("combinational",)),
    ("edge", ("rising_edge", "falling_edge")),
    ("clear", ("clear", "preset")),
    ("setup", ("setup_rising", "setup_falling")),
    ("hold", ("hold_rising", "hold_falling")),
    ("recovery/removal", ("recovery_rising", "recovery_falling",
                          "removal_rising", "removal_falling")),
    ("pulse width", ("min_pulse_width",)),
)
CLASS_OF = {tt: name for name, tts in CLASSES for tt in tts}
CLASS_NAMES = tuple(name for name, _ in CLASSES)
# The classes whose tables are delays and slews: the set signoff's reference
# check bounds (figure kit_median_error_CORNER_plain_pct, at most 25 %).
DELAY_CLASSES = ("combinational", "edge", "clear")

# Fixed bins of |e| (%): [lo, hi), the last one open above.
BINS = ((0.0, 1.0), (1.0, 2.0), (2.0, 5.0), (5.0, 10.0), (10.0, 25.0),
        (25.0, 50.0), (50.0, math.inf))
BIN_LABELS = ("0–1", "1–2", "2–5", "5–10", "10–25", "25–50", "≥ 50")


class InputError(Exception):
    """A reference CSV that cannot be read as a whole; the message names file and line."""


def bin_of(abs_e):
    """Index into BINS of |e| (%); each bin holds its lower edge, not its upper one."""
    for i, (lo, hi) in enumerate(BINS):
        if lo <= abs_e < hi:
            return i
    raise ValueError(f"|e| = {abs_e!r} lies in no bin")


def _number(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}:{line}: column {column}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}:{line}: column {column}: {text!r} is not a finite number")
    return value


def read_rows(path):
    """Rows of a reference CSV as dicts (own_ps, kit_ps as floats, klass added)."""
    try:
        with open(path, newline="", encoding="utf-8") as f:
            text = f.read()
    except OSError as err:
        raise InputError(f"{path}: cannot be read: {err.strerror}") from None
    if not text.strip():
        raise InputError(f"{path}:1: the file is empty")
    reader = csv.reader(text.splitlines())
    try:
        header = next(reader)
    except csv.Error as err:
        raise InputError(f"{path}:1: {err}") from None
    header = [h.strip() for h in header]
    missing = [c for c in REQUIRED if c not in header]
    if missing:
        raise InputError(f"{path}:1: header lacks column(s) {', '.join(missing)}"
                         f" (needs {','.join(REQUIRED)})")
    where = {c: header.index(c) for c in REQUIRED}
    rows = []
    while True:
        try:
            fields = next(reader)
        except StopIteration:
            break
        except csv.Error as err:
            raise InputError(f"{path}:{reader.line_num}: {err}") from None
        line = reader.line_num
        if not fields:
            raise InputError(f"{path}:{line}: empty line")
        if len(fields) != len(header):
            raise InputError(f"{path}:{line}: {len(fields)} fields, the header has {len(header)}")
        row = {c: fields[where[c]].strip() for c in REQUIRED}
        for c in ("cell", "arc", "timing_type", "table", "index"):
            if not row[c]:
                raise InputError(f"{path}:{line}: column {c} is empty")
        klass = CLASS_OF.get(row["timing_type"])
        if klass is None:
            raise InputError(f"{path}:{line}: unknown timing_type {row['timing_type']!r}"
                             f" (known: {', '.join(CLASS_OF)})")
        row["own_ps"] = _number(row["own_ps"], path, line, "own_ps")
        row["kit_ps"] = _number(row["kit_ps"], path, line, "kit_ps")
        row["klass"] = klass
        row["line"] = line
        rows.append(row)
    if not rows:
        raise InputError(f"{path}:1: a header and no rows")
    return rows


def _key(row):
    return (row["cell"], row["arc"], row["timing_type"], row["table"], row["index"])


def _median(values):
    v = sorted(values)
    n = len(v)
    if n == 0:
        return None
    mid = n // 2
    return v[mid] if n % 2 else 0.5 * (v[mid - 1] + v[mid])


def _largest(pairs):
    """(value, row) with the largest value; a tie goes to the smallest key, so that
    the choice does not depend on the order of the rows."""
    best = None
    for value, row in pairs:
        if best is None or value > best[0] or (value == best[0] and _key(row) < _key(best[1])):
            best = (value, row)
    return best


def summarise(rows):
    """Per-class figures. Returns {class: dict} in CLASS_NAMES order, and the
    delay-and-slew median |e| (%) over DELAY_CLASSES."""
    out = {}
    for name in CLASS_NAMES:
        mine = [r for r in rows if r["klass"] == name]
        rel = [r for r in mine if r["kit_ps"] != 0.0]
        zero = [r for r in mine if r["kit_ps"] == 0.0]
        e = [(100.0 * (r["own_ps"] - r["kit_ps"]) / r["kit_ps"], r) for r in rel]
        d = [(r["own_ps"] - r["kit_ps"], r) for r in mine]
        hist = [0] * len(BINS)
        for v, _ in e:
            hist[bin_of(abs(v))] += 1
        big = _largest((abs(v), r) for v, r in e)
        big_d = _largest((abs(v), r) for v, r in d)
        out[name] = {
            "count": len(rel),
            "zero_kit": zero,
            "median_abs_e": _median([abs(v) for v, _ in e]),
            "median_e": _median([v for v, _ in e]),
            "largest_abs_e": big[0] if big else None,
            "largest_row": big[1] if big else None,
            "hist": hist,
            "median_abs_d": _median([abs(v) for v, _ in d]),
            "largest_abs_d": big_d[0] if big_d else None,
            "largest_d_row": big_d[1] if big_d else None,
        }
    delay_e = [abs(100.0 * (r["own_ps"] - r["kit_ps"]) / r["kit_ps"]) for r in rows
               if r["klass"] in DELAY_CLASSES and r["kit_ps"] != 0.0]
    return out, _median(delay_e), len(delay_e)


# ---------------------------------------------------------------- report

def _f(value, digits=2):
    return "—" if value is None else f"{value:.{digits}f}"


def corner_of(csv_path):
    """The corner in signoff's file name models/reference.CORNER.csv, else CORNER."""
    m = re.fullmatch(r"reference\.([A-Za-z0-9_]+)\.csv", os.path.basename(csv_path))
    return m.group(1) if m else "CORNER"


def _where(row):
    if row is None:
        return "—"
    return f"{row['cell']} {row['arc']} {row['timing_type']} {row['table']} [{row['index']}]"


def write_markdown(path, csv_path, run_text, png_path, rows, summary, delay_median, delay_n):
    lines = []
    add = lines.append
    png_rel = os.path.relpath(png_path, os.path.dirname(os.path.abspath(path)) or ".")
    csv_shown = csv_path
    add("# Kit agreement per arc class: the report of architecture §8.2")
    add("")
    add("Generated by `scripts/kit_agreement.py` from signoff's reference CSV; do not edit. "
        f"Run: `scripts/kit_agreement.py {csv_shown} {path} {png_path}`.")
    add("")
    add("## 1. Input")
    add("")
    add(f"Read: `{csv_shown}`, {len(rows)} rows, one a table entry of the project's library and "
        "the kit's shipped table at the same index.")
    add(f"Signoff run that wrote it: {run_text if run_text else 'not given (no --run)'}.")
    add("")
    add("| class | timing_type | rows |")
    add("|---|---|---|")
    for name, tts in CLASSES:
        n = sum(1 for r in rows if r["klass"] == name)
        add(f"| {name} | {', '.join(tts)} | {n} |")
    add("")
    add("## 2. Error")
    add("")
    add("With own_ps the project's table value and kit_ps the kit's, both in ps, at the same")
    add("cell, arc, table and index,")
    add("")
    add("    e = 100 · (own_ps − kit_ps) / kit_ps   (%)                                  (K1)")
    add("    Δ = own_ps − kit_ps                     (ps)                                 (K2)")
    add("")
    add("A row with kit_ps = 0 has no e: it is counted apart (§6) and enters Δ only. A bin")
    add("of |e| holds its lower edge, not its upper one.")
    add("")
    add("## 3. Relative error per class, eq. (K1)")
    add("")
    add("| class | rows with e | rows with kit_ps = 0 | median \\|e\\| (%) | median e (%) "
        "| largest \\|e\\| (%) | where (cell, arc, timing_type, table, [index]) |")
    add("|---|---|---|---|---|---|---|")
    for name in CLASS_NAMES:
        s = summary[name]
        add(f"| {name} | {s['count']} | {len(s['zero_kit'])} | {_f(s['median_abs_e'])} "
            f"| {_f(s['median_e'])} | {_f(s['largest_abs_e'])} | {_where(s['largest_row'])} |")
    add("")
    add("## 4. Absolute error per class, eq. (K2)")
    add("")
    add("For constraints near 0 ps the relative error is large for a small Δ; this table gives")
    add("Δ over every row of a class, kit_ps = 0 included.")
    add("")
    add("| class | rows | median \\|Δ\\| (ps) | largest \\|Δ\\| (ps) | where |")
    add("|---|---|---|---|---|")
    for name in CLASS_NAMES:
        s = summary[name]
        n = s["count"] + len(s["zero_kit"])
        add(f"| {name} | {n} | {_f(s['median_abs_d'])} | {_f(s['largest_abs_d'])} "
            f"| {_where(s['largest_d_row'])} |")
    add("")
    add("## 5. Histogram of |e|, eq. (K1)")
    add("")
    add("Rows per bin of |e| (%), rows with kit_ps = 0 left out (§6).")
    add("")
    add("| class | " + " | ".join(BIN_LABELS) + " | total |")
    add("|---|" + "---|" * (len(BINS) + 1))
    for name in CLASS_NAMES:
        h = summary[name]["hist"]
        add(f"| {name} | " + " | ".join(str(c) for c in h) + f" | {sum(h)} |")
    add("")
    add(f"The picture `{png_rel}` shows the same counts, one panel a class.")
    add("")
    add(f"![Rows per bin of |e| (%), per arc class, from {csv_shown}]({png_rel})")
    add("")
    add("## 6. Rows with kit_ps = 0")
    add("")
    zero = [r for name in CLASS_NAMES for r in summary[name]["zero_kit"]]
    if not zero:
        add("None.")
    else:
        add("| class | cell | arc | timing_type | table | index | Δ (ps), eq. (K2) | CSV line |")
        add("|---|---|---|---|---|---|---|---|")
        for r in sorted(zero, key=_key):
            add(f"| {r['klass']} | {r['cell']} | {r['arc']} | {r['timing_type']} | {r['table']} "
                f"| {r['index']} | {r['own_ps'] - r['kit_ps']:+.2f} | {r['line']} |")
    add("")
    add("## 7. Delays and slews")
    add("")
    add(f"Median |e| over the delay and slew classes ({', '.join(DELAY_CLASSES)}; {delay_n} rows): "
        f"**{_f(delay_median, 4)} %**. Signoff's reference check bounds this figure, "
        f"kit_median_error_{corner_of(csv_path)}_plain_pct, at 25 %.")
    add("")
    text = "\n".join(lines)
    _write_text(path, text)


def _write_text(path, text):
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    with open(path, "w", encoding="utf-8") as f:
        f.write(text)


# ---------------------------------------------------------------- picture

# A 5-wide bitmap font, one glyph a line: rows top to bottom, "#" lit. Rows 0-6 stand
# on the baseline (capital height 7); rows 7-8, where given, hang below it. A glyph's
# advance is its lit width plus one column; a space advances 3 columns.
_FONT_ROWS = {
    "!": "..#.. ..#.. ..#.. ..#.. ..#.. ..... ..#..",
    '"': ".#.#. .#.#. .....",
    "#": ".#.#. .#.#. ##### .#.#. ##### .#.#. .#.#.",
    "$": "..#.. .#### #.#.. .###. ..#.# ####. ..#..",
    "%": "##... ##..# ...#. ..#.. .#... #..## ...##",
    "&": ".##.. #..#. #.#.. .#... #.#.# #..#. .##.#",
    "'": "..#.. ..#.. .....",
    "(": "...#. ..#.. .#... .#... .#... ..#.. ...#.",
    ")": ".#... ..#.. ...#. ...#. ...#. ..#.. .#...",
    "*": "..... ..#.. #.#.# .###. #.#.# ..#.. .....",
    "+": "..... ..#.. ..#.. ##### ..#.. ..#.. .....",
    ",": "..... ..... ..... ..... ..... ..... ..#.. ..#.. .#...",
    "-": "..... ..... ..... .###. ..... ..... .....",
    ".": "..... ..... ..... ..... ..... ..... ..#..",
    "/": "..... ....# ...#. ..#.. .#... #.... .....",
    "0": ".###. #...# #..## #.#.# ##..# #...# .###.",
    "1": "..#.. .##.. ..#.. ..#.. ..#.. ..#.. .###.",
    "2": ".###. #...# ....# ...#. ..#.. .#... #####",
    "3": "##### ...#. ..#.. ...#. ....# #...# .###.",
    "4": "...#. ..##. .#.#. #..#. ##### ...#. ...#.",
    "5": "##### #.... ####. ....# ....# #...# .###.",
    "6": "..##. .#... #.... ####. #...# #...# .###.",
    "7": "##### ....# ...#. ..#.. .#... .#... .#...",
    "8": ".###. #...# #...# .###. #...# #...# .###.",
    "9": ".###. #...# #...# .#### ....# ...#. .##..",
    ":": "..... ..... ..#.. ..... ..... ..#.. .....",
    ";": "..... ..... ..#.. ..... ..... ..#.. ..#.. .#...",
    "<": "...#. ..#.. .#... #.... .#... ..#.. ...#.",
    "=": "..... ..... ##### ..... ##### ..... .....",
    ">": ".#... ..#.. ...#. ....# ...#. ..#.. .#...",
    "?": ".###. #...# ....# ...#. ..#.. ..... ..#..",
    "@": ".###. #...# ....# .##.# #.#.# #.#.# .###.",
    "A": ".###. #...# #...# ##### #...# #...# #...#",
    "B": "####. #...# #...# ####. #...# #...# ####.",
    "C": ".###. #...# #.... #.... #.... #...# .###.",
    "D": "###.. #..#. #...# #...# #...# #..#. ###..",
    "E": "##### #.... #.... ####. #.... #.... #####",
    "F": "##### #.... #.... ####. #.... #.... #....",
    "G": ".###. #...# #.... #.### #...# #...# .####",
    "H": "#...# #...# #...# ##### #...# #...# #...#",
    "I": ".###. ..#.. ..#.. ..#.. ..#.. ..#.. .###.",
    "J": "..### ...#. ...#. ...#. ...#. #..#. .##..",
    "K": "#...# #..#. #.#.. ##... #.#.. #..#. #...#",
    "L": "#.... #.... #.... #.... #.... #.... #####",
    "M": "#...# ##.## #.#.# #.#.# #...# #...# #...#",
    "N": "#...# #...# ##..# #.#.# #..## #...# #...#",
    "O": ".###. #...# #...# #...# #...# #...# .###.",
    "P": "####. #...# #...# ####. #.... #.... #....",
    "Q": ".###. #...# #...# #...# #.#.# #..#. .##.#",
    "R": "####. #...# #...# ####. #.#.. #..#. #...#",
    "S": ".#### #.... #.... .###. ....# ....# ####.",
    "T": "##### ..#.. ..#.. ..#.. ..#.. ..#.. ..#..",
    "U": "#...# #...# #...# #...# #...# #...# .###.",
    "V": "#...# #...# #...# #...# #...# .#.#. ..#..",
    "W": "#...# #...# #...# #.#.# #.#.# #.#.# .#.#.",
    "X": "#...# #...# .#.#. ..#.. .#.#. #...# #...#",
    "Y": "#...# #...# .#.#. ..#.. ..#.. ..#.. ..#..",
    "Z": "##### ....# ...#. ..#.. .#... #.... #####",
    "[": ".###. .#... .#... .#... .#... .#... .###.",
    "\\": "..... #.... .#... ..#.. ...#. ....# .....",
    "]": ".###. ...#. ...#. ...#. ...#. ...#. .###.",
    "^": "..#.. .#.#. #...# .....",
    "_": "..... ..... ..... ..... ..... ..... ..... #####",
    "`": ".#... ..#.. .....",
    "a": "..... ..... .###. ....# .#### #...# .####",
    "b": "#.... #.... #.##. ##..# #...# #...# ####.",
    "c": "..... ..... .###. #.... #.... #...# .###.",
    "d": "....# ....# .##.# #..## #...# #...# .####",
    "e": "..... ..... .###. #...# ##### #.... .###.",
    "f": "..##. .#..# .#... ###.. .#... .#... .#...",
    "g": "..... ..... .#### #...# #...# #...# .#### ....# .###.",
    "h": "#.... #.... #.##. ##..# #...# #...# #...#",
    "i": "..#.. ..... .##.. ..#.. ..#.. ..#.. .###.",
    "j": "...#. ..... ..##. ...#. ...#. ...#. ...#. #..#. .##..",
    "k": "#.... #.... #..#. #.#.. ##... #.#.. #..#.",
    "l": ".##.. ..#.. ..#.. ..#.. ..#.. ..#.. .###.",
    "m": "..... ..... ##.#. #.#.# #.#.# #.#.# #.#.#",
    "n": "..... ..... #.##. ##..# #...# #...# #...#",
    "o": "..... ..... .###. #...# #...# #...# .###.",
    "p": "..... ..... ####. #...# #...# #...# ####. #.... #....",
    "q": "..... ..... .#### #...# #...# #...# .#### ....# ....#",
    "r": "..... ..... #.##. ##..# #.... #.... #....",
    "s": "..... ..... .#### #.... .###. ....# ####.",
    "t": ".#... .#... ###.. .#... .#... .#..# ..##.",
    "u": "..... ..... #...# #...# #...# #..## .##.#",
    "v": "..... ..... #...# #...# #...# .#.#. ..#..",
    "w": "..... ..... #...# #...# #.#.# #.#.# .#.#.",
    "x": "..... ..... #...# .#.#. ..#.. .#.#. #...#",
    "y": "..... ..... #...# #...# #...# #...# .#### ....# .###.",
    "z": "..... ..... ##### ...#. ..#.. .#... #####",
    "{": "...#. ..#.. ..#.. .#... ..#.. ..#.. ...#.",
    "|": "..#.. ..#.. ..#.. ..#.. ..#.. ..#.. ..#.. ..#..",
    "}": ".#... ..#.. ..#.. ...#. ..#.. ..#.. .#...",
    "~": "..... ..... .#... #.#.# ...#. ..... .....",
    "≥": "#.... .##.. ...## .##.. #.... ..... #####",
    "–": "..... ..... ..... ####. ..... ..... .....",
    "—": "..... ..... ..... ##### ..... ..... .....",
}
_SPACE_ADVANCE = 3
_FALLBACK = "?"


def _make_font(rows_by_char):
    """{char: (lit pixels as (dx, dy) pairs, advance)}, columns trimmed to the lit ones."""
    font = {" ": ((), _SPACE_ADVANCE)}
    for ch, spec in rows_by_char.items():
        rows = spec.split()
        cols = [x for row in rows for x, c in enumerate(row) if c == "#"]
        x0, x1 = min(cols), max(cols)
        pixels = tuple((x - x0, y) for y, row in enumerate(rows)
                       for x, c in enumerate(row) if c == "#")
        font[ch] = (pixels, x1 - x0 + 2)
    return font


FONT = _make_font(_FONT_ROWS)

# Colours of the picture, in palette order (index 0 the background).
WHITE, BLACK, GRID, BAR, DARK, GREY = range(6)
PALETTE = ((0xff, 0xff, 0xff), (0x00, 0x00, 0x00), (0xe0, 0xe0, 0xe0),
           (0x4a, 0x6f, 0xa5), (0x33, 0x33, 0x33), (0x77, 0x77, 0x77))


class Canvas:
    """A raster of palette indices: filled rectangles, lines and text in FONT."""

    def __init__(self, width, height):
        self.width, self.height = width, height
        self.pixels = bytearray(width * height)      # all WHITE

    def rect(self, x, y, w, h, colour):
        """Fill the whole pixels x..x+w-1, y..y+h-1, clipped to the canvas."""
        x0, y0 = max(int(round(x)), 0), max(int(round(y)), 0)
        x1 = min(int(round(x)) + max(int(round(w)), 1), self.width)
        y1 = min(int(round(y)) + max(int(round(h)), 1), self.height)
        if x0 >= x1:
            return
        run = bytes([colour]) * (x1 - x0)
        for yy in range(y0, y1):
            self.pixels[yy * self.width + x0:yy * self.width + x1] = run

    def line(self, x0, y0, x1, y1, colour):
        """A one-pixel line from (x0, y0) to (x1, y1), both ends drawn (Bresenham)."""
        x0, y0, x1, y1 = (int(round(v)) for v in (x0, y0, x1, y1))
        dx, dy = abs(x1 - x0), -abs(y1 - y0)
        sx, sy = (1 if x1 >= x0 else -1), (1 if y1 >= y0 else -1)
        err = dx + dy
        while True:
            if 0 <= x0 < self.width and 0 <= y0 < self.height:
                self.pixels[y0 * self.width + x0] = colour
            if x0 == x1 and y0 == y1:
                return
            e2 = 2 * err
            if e2 >= dy:
                err += dy
                x0 += sx
            if e2 <= dx:
                err += dx
                y0 += sy

    @staticmethod
    def text_width(s, scale=1):
        """Width in pixels of s as text() draws it."""
        if not s:
            return 0
        return scale * (sum(FONT.get(ch, FONT[_FALLBACK])[1] for ch in s) - 1)

    def text(self, x, y, s, colour=BLACK, scale=1, anchor="start"):
        """Draw s with its baseline at y, anchored (start, middle or end) at x; each font
        pixel a scale × scale square. A character not in FONT is drawn as "?"."""
        w = self.text_width(s, scale)
        x = int(round(x - {"start": 0, "middle": w / 2, "end": w}[anchor]))
        top = int(round(y)) - 7 * scale
        for ch in s:
            pixels, adv = FONT.get(ch, FONT[_FALLBACK])
            for dx, dy in pixels:
                self.rect(x + dx * scale, top + dy * scale, scale, scale, colour)
            x += adv * scale

    def png(self):
        """The canvas as PNG bytes: 8-bit palette, one IDAT, no time or text chunks."""
        def chunk(kind, data):
            body = kind + data
            return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body))
        w = self.width
        raw = b"".join(b"\x00" + bytes(self.pixels[y * w:(y + 1) * w])
                       for y in range(self.height))
        return (b"\x89PNG\r\n\x1a\n"
                + chunk(b"IHDR", struct.pack(">IIBBBBB", w, self.height, 8, 3, 0, 0, 0))
                + chunk(b"PLTE", b"".join(bytes(c) for c in PALETTE))
                + chunk(b"IDAT", zlib.compress(raw, 9))
                + chunk(b"IEND", b""))


def _nice_top(n):
    """Upper end of a count axis and its tick step, both whole numbers."""
    if n <= 0:
        return 1, 1
    for step in (1, 2, 5, 10, 20, 25, 50, 100, 200, 250, 500, 1000, 2000, 2500, 5000, 10000):
        if math.ceil(n / step) <= 5:
            return step * math.ceil(n / step), step
    step = 10 ** math.ceil(math.log10(n / 5))
    return step * math.ceil(n / step), step


def draw_picture(summary, csv_path, run_text):
    """The histogram picture: one panel an arc class, the eighth cell a key."""
    cols, rows_n = 4, 2
    pw, ph = 296, 210           # panel size (px)
    left, top = 16, 66          # figure margins
    width = left + cols * pw + 8
    height = top + rows_n * ph + 8
    c = Canvas(width, height)

    c.text(left, 22, "Kit agreement: rows per bin of |e| (%), eq. (K1), one panel an arc class",
           scale=2)
    c.text(left, 40, f"From {csv_path}", colour=DARK)
    c.text(left, 54, f"Signoff run: {run_text if run_text else 'not given'}", colour=DARK)

    nb = len(BINS)
    for k, name in enumerate(CLASS_NAMES):
        s = summary[name]
        px = left + (k % cols) * pw
        py = top + (k // cols) * ph
        ax0, ax1 = px + 42, px + pw - 16      # left, right of the plot area
        ay0, ay1 = py + 38, py + ph - 46      # top, bottom of the bars
        ymax, step = _nice_top(max(s["hist"]))
        c.text((ax0 + ax1) / 2, py + 16, f"{name} (n = {s['count']})", anchor="middle")
        c.text(ax0 - 5, ay0 - 10, "rows", anchor="end")
        t = 0
        while t <= ymax:
            y = round(ay1 - (ay1 - ay0) * t / ymax)
            if t:
                c.rect(ax0, y, ax1 - ax0, 1, GRID)
            c.text(ax0 - 5, y + 4, str(t), anchor="end")
            t += step
        bw = (ax1 - ax0) / nb
        for i, count in enumerate(s["hist"]):
            h = round((ay1 - ay0) * count / ymax)
            x = ax0 + i * bw + 3
            if count:
                c.rect(x, ay1 - h, bw - 6, h, BAR)
            c.text(x + (bw - 6) / 2, ay1 - h - 4, str(count), colour=DARK, anchor="middle")
            c.line(ax0 + (i + 1) * bw, ay1, ax0 + (i + 1) * bw, ay1 + 3, BLACK)
            c.text(ax0 + (i + 0.5) * bw, ay1 + 15, BIN_LABELS[i], anchor="middle")
        c.line(ax0, ay1, ax1, ay1, BLACK)
        c.line(ax0, ay0, ax0, ay1, BLACK)
        if s["count"] == 0:
            c.text((ax0 + ax1) / 2, (ay0 + ay1) / 2, "no rows", colour=GREY, anchor="middle")
        c.text((ax0 + ax1) / 2, ay1 + 32, "|e| (%)", anchor="middle")
    # the eighth cell: a key
    kx = left + 3 * pw + 24
    ky = top + ph + 56
    for i, s in enumerate(("Bars: rows (count) whose |e|",
                           "lies in the bin; a bin holds",
                           "its lower edge. Rows with",
                           "kit_ps = 0 are left out.",
                           "Same counts: the report's",
                           "histogram table.")):
        c.text(kx, ky + 15 * i, s)
    return c


def write_png(path, canvas):
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    with open(path, "wb") as f:
        f.write(canvas.png())


# ---------------------------------------------------------------- main

def main(argv=None):
    p = argparse.ArgumentParser(
        description="Kit agreement per arc class from signoff's models/reference.CORNER.csv.")
    p.add_argument("reference_csv")
    p.add_argument("out_md")
    p.add_argument("out_png")
    p.add_argument("--run", default="", help="text naming the signoff run that wrote the CSV")
    a = p.parse_args(argv)
    try:
        rows = read_rows(a.reference_csv)
        summary, delay_median, delay_n = summarise(rows)
        picture = draw_picture(summary, a.reference_csv, a.run)
        write_png(a.out_png, picture)
        write_markdown(a.out_md, a.reference_csv, a.run, a.out_png, rows, summary,
                       delay_median, delay_n)
    except InputError as err:
        print(f"kit_agreement: {err}", file=sys.stderr)
        return 1
    print(f"kit_agreement: {len(rows)} rows from {a.reference_csv}; wrote {a.out_md} and "
          f"{a.out_png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
