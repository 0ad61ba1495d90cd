#!/usr/bin/env python3
"""Wall time and peak memory of `arcdelay time` on the calculator's test designs and the three
timed-path designs (architecture §7.5, §9: at most 1 s and 200 MB a design). Exits 1 when a run
fails or passes either limit."""
import os
import sys
import time

LIMIT_SECONDS = 1.0
LIMIT_MB = 200.0
DESIGNS = ["sta/ff_chain", "sta/ff_scan", "sta/ff_clocks", "sta/latch_edges", "sta/latch_pair", "sta/latch_gated",
           "paths/p1_two_latch/p1_two_latch", "paths/p2_gated_latch/p2_gated_latch", "paths/p3_scan_gate/p3_scan_gate"]
LIBRARY = "liberty/typ/arcdelay_typ.lib"


def measure(arcdelay, design):
    base = f"tests/cases/{design}"
    top = os.path.basename(design)
    args = [arcdelay, "time", "--lib", LIBRARY, "--verilog", base + ".v", "--top", top, "--sdc", base + ".sdc"]
    start = time.monotonic()
    pid = os.fork()
    if pid == 0:
        devnull = os.open(os.devnull, os.O_WRONLY)
        os.dup2(devnull, 1)
        os.execv(arcdelay, args)
    _, status, usage = os.wait4(pid, 0)
    seconds = time.monotonic() - start
    # ru_maxrss is in kB on Linux; the calculator's own peak, Yosys's apart.
    return os.waitstatus_to_exitcode(status), seconds, usage.ru_maxrss / 1024.0


def verdict(code, seconds, megabytes):
    if code != 0:
        return f"FAILED (exit {code})"
    if seconds > LIMIT_SECONDS or megabytes > LIMIT_MB:
        return "OVER"
    return "ok"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_calculator.py ARCDELAY")
    failed = False
    print(f"{'design':<16} {'wall s':>7} {'peak MB':>8}  (limits {LIMIT_SECONDS} s, {LIMIT_MB:.0f} MB)")
    for design in DESIGNS:
        code, seconds, megabytes = measure(sys.argv[1], design)
        result = verdict(code, seconds, megabytes)
        failed = failed or result != "ok"
        print(f"{os.path.basename(design):<16} {seconds:7.3f} {megabytes:8.1f}  {result}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
