# Timed paths against SPICE and OpenSTA

Written by `build/cmake/arcdelay paths --design tests/cases/paths/p1_two_latch --design tests/cases/paths/p2_gated_latch --design tests/cases/paths/p3_scan_gate --point typ=liberty/typ/arcdelay_typ.lib --point die_a=liberty/die/arcdelay_die.lib --truth tests/cases/dies/truth.csv --workers 3 --build build --report reports/timed-paths.md` at commit 7fc311940287 on 2026-12-21 14:02 UTC (8 cores, 3 ngspice workers, 40 s wall). SPICE ran 3 jobs, 6 transients, 89 s of ngspice CPU.

Each design is timed at each point by the calculator with the point's Liberty, by OpenSTA on the same files (sta/timed_paths.tcl), and simulated whole in ngspice at the point's true offsets. Figures are segment delays (from a segment's start to its end, or to the starting latch's Q, or from the clock's source to a clock pin), the sums of the segments along each whole path, and each latch's borrow and largest allowed borrow. Errors are the calculator's, against SPICE and against OpenSTA. The gate holds delays to 10 %, borrow to 5 ps of both and the largest allowed borrow to 5 ps of OpenSTA, and every latch's borrow, by the calculator and by SPICE, between 30 % and 70 % of its largest allowed borrow.

The kit column is OpenSTA on the kit's shipped typical Liberty (sg13g2_stdcell_typ_1p20V_25C) with the same netlist and SDC, set beside SPICE at each point and not gated. It is the error that a user of the shipped tables would make on this die, and it carries the kit's wiring parasitics as well as the offset.

| point | Liberty | SPICE at ΔV_TH,p | ΔV_TH,n |
|---|---|---|---|
| typ | liberty/typ/arcdelay_typ.lib | +0.0 mV | +0.0 mV |
| die_a | liberty/die/arcdelay_die.lib | +7.3 mV | -12.1 mV |

## Verdict

6 misses:

- p1_two_latch at typ: borrow l2/D fall from l2/GATE rise: calculator 0.1468 ns, SPICE 0.1529 ns, OpenSTA 0.1468 ns: -6.13 ps against SPICE, bound 5 ps
- p1_two_latch at die_a: borrow l2/D fall from l2/GATE rise: calculator 0.1442 ns, SPICE 0.1500 ns, OpenSTA 0.1442 ns: -5.77 ps against SPICE, bound 5 ps
- p3_scan_gate at typ: borrow l2/D rise from l2/GATE rise: calculator 0.1409 ns, SPICE 0.1509 ns, OpenSTA 0.1410 ns: -9.92 ps against SPICE, bound 5 ps
- p3_scan_gate at typ: borrow l2/D fall from l2/GATE rise: calculator 0.1637 ns, SPICE 0.1739 ns, OpenSTA 0.1637 ns: -10.16 ps against SPICE, bound 5 ps
- p3_scan_gate at die_a: borrow l2/D rise from l2/GATE rise: calculator 0.1396 ns, SPICE 0.1491 ns, OpenSTA 0.1396 ns: -9.50 ps against SPICE, bound 5 ps
- p3_scan_gate at die_a: borrow l2/D fall from l2/GATE rise: calculator 0.1627 ns, SPICE 0.1725 ns, OpenSTA 0.1627 ns: -9.80 ps against SPICE, bound 5 ps

| largest error | value | where | bound |
|---|---|---|---|
| delay against SPICE | +5.71 % | p3_scan_gate at die_a: clock g1/GCLK rise | 10 % |
| delay against OpenSTA | -0.06 % | p2_gated_latch at typ: to Q l2/Q fall | 10 % |
| borrow against SPICE | -10.16 ps | p3_scan_gate at typ: borrow l2/D fall | 5 ps |
| borrow against OpenSTA | -0.05 ps | p3_scan_gate at typ: borrow l2/D rise | 5 ps |
| largest borrow against OpenSTA | +0.05 ps | p3_scan_gate at die_a: largest borrow l1/D fall | 5 ps |

## p1_two_latch

### typ

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | l1/D | rise | din rise | 0.1073 | 0.1058 | +1.34 % | 0.1073 | -0.04 % | 0.1094 | +3.36 % |
| borrow | l1/D | rise | l1/GATE_N fall | 0.1773 | 0.1758 | +1.42 ps | 0.1773 | -0.04 ps | 0.1794 | +3.56 ps |
| largest borrow | l1/D | rise | l1/GATE_N fall | 0.3129 |  |  | 0.3129 | +0.03 ps | 0.3153 |  |
| segment | l1/D | fall | din fall | 0.1093 | 0.1094 | -0.06 % | 0.1093 | -0.01 % | 0.1111 | +1.59 % |
| borrow | l1/D | fall | l1/GATE_N fall | 0.1793 | 0.1794 | -0.07 ps | 0.1793 | -0.01 ps | 0.1811 | +1.74 ps |
| largest borrow | l1/D | fall | l1/GATE_N fall | 0.3101 |  |  | 0.3101 | +0.03 ps | 0.3075 |  |
| segment | l2/D | rise | l1/D fall | 0.3424 | 0.3472 | -1.38 % | 0.3424 | -0.00 % | 0.3528 | +1.62 % |
| to Q | l1/Q | fall | l1/D fall | 0.1607 | 0.1637 | -1.84 % | 0.1607 | +0.01 % | 0.1683 | +2.80 % |
| borrow | l2/D | rise | l2/GATE rise | 0.1217 | 0.1265 | -4.85 ps | 0.1217 | -0.01 ps | 0.1339 | +7.36 ps |
| largest borrow | l2/D | rise | l2/GATE rise | 0.3045 |  |  | 0.3045 | -0.02 ps | 0.2968 |  |
| segment | l2/D | fall | l1/D rise | 0.3695 | 0.3771 | -2.00 % | 0.3695 | +0.01 % | 0.3783 | +0.32 % |
| to Q | l1/Q | rise | l1/D rise | 0.1880 | 0.1919 | -1.99 % | 0.1880 | +0.02 % | 0.1930 | +0.59 % |
| borrow | l2/D | fall | l2/GATE rise | 0.1468 | 0.1529 | -6.13 ps | 0.1468 | +0.01 ps | 0.1577 | +4.76 ps |
| largest borrow | l2/D | fall | l2/GATE rise | 0.3524 |  |  | 0.3524 | +0.02 ps | 0.3499 |  |
| segment | dout | rise | l2/D rise | 0.2313 | 0.2356 | -1.82 % | 0.2313 | -0.01 % | 0.2422 | +2.81 % |
| to Q | l2/Q | rise | l2/D rise | 0.1742 | 0.1749 | -0.42 % | 0.1742 | -0.02 % | 0.1831 | +4.69 % |
| segment | dout | fall | l2/D fall | 0.2047 | 0.2113 | -3.12 % | 0.2047 | +0.00 % | 0.2188 | +3.54 % |
| to Q | l2/Q | fall | l2/D fall | 0.1482 | 0.1513 | -2.06 % | 0.1482 | -0.00 % | 0.1604 | +6.01 % |
| whole path | dout | rise | din fall | 0.6830 | 0.6921 | -1.32 % | 0.6830 | -0.01 % | 0.7061 | +2.02 % |
| whole path | dout | fall | din rise | 0.6815 | 0.6943 | -1.83 % | 0.6815 | +0.00 % | 0.7065 | +1.76 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.3129 | 0.1773 | 57 % | 0.1758 | 56 % |
| l1/D | fall | 0.3101 | 0.1793 | 58 % | 0.1794 | 58 % |
| l2/D | rise | 0.3045 | 0.1217 | 40 % | 0.1265 | 42 % |
| l2/D | fall | 0.3524 | 0.1468 | 42 % | 0.1529 | 43 % |

### die_a

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | l1/D | rise | din rise | 0.1064 | 0.1051 | +1.28 % | 0.1064 | +0.00 % | 0.1094 | +4.13 % |
| borrow | l1/D | rise | l1/GATE_N fall | 0.1764 | 0.1751 | +1.34 ps | 0.1764 | +0.00 ps | 0.1794 | +4.34 ps |
| largest borrow | l1/D | rise | l1/GATE_N fall | 0.3124 |  |  | 0.3124 | -0.01 ps | 0.3153 |  |
| segment | l1/D | fall | din fall | 0.1091 | 0.1090 | +0.13 % | 0.1091 | +0.00 % | 0.1111 | +1.96 % |
| borrow | l1/D | fall | l1/GATE_N fall | 0.1791 | 0.1790 | +0.14 ps | 0.1791 | +0.00 ps | 0.1811 | +2.14 ps |
| largest borrow | l1/D | fall | l1/GATE_N fall | 0.3117 |  |  | 0.3117 | -0.02 ps | 0.3075 |  |
| segment | l2/D | rise | l1/D fall | 0.3401 | 0.3446 | -1.33 % | 0.3401 | -0.01 % | 0.3528 | +2.37 % |
| to Q | l1/Q | fall | l1/D fall | 0.1589 | 0.1620 | -1.91 % | 0.1589 | -0.01 % | 0.1683 | +3.90 % |
| borrow | l2/D | rise | l2/GATE rise | 0.1192 | 0.1236 | -4.43 ps | 0.1192 | -0.04 ps | 0.1339 | +10.31 ps |
| largest borrow | l2/D | rise | l2/GATE rise | 0.3042 |  |  | 0.3042 | +0.01 ps | 0.2968 |  |
| segment | l2/D | fall | l1/D rise | 0.3678 | 0.3749 | -1.90 % | 0.3678 | +0.01 % | 0.3783 | +0.90 % |
| to Q | l1/Q | rise | l1/D rise | 0.1877 | 0.1913 | -1.91 % | 0.1877 | -0.02 % | 0.1930 | +0.89 % |
| borrow | l2/D | fall | l2/GATE rise | 0.1442 | 0.1500 | -5.77 ps | 0.1442 | +0.03 ps | 0.1577 | +7.70 ps |
| largest borrow | l2/D | fall | l2/GATE rise | 0.3536 |  |  | 0.3536 | +0.00 ps | 0.3499 |  |
| segment | dout | rise | l2/D rise | 0.2311 | 0.2351 | -1.73 % | 0.2310 | +0.03 % | 0.2422 | +3.00 % |
| to Q | l2/Q | rise | l2/D rise | 0.1742 | 0.1747 | -0.28 % | 0.1742 | +0.02 % | 0.1831 | +4.79 % |
| segment | dout | fall | l2/D fall | 0.2028 | 0.2093 | -3.12 % | 0.2028 | -0.02 % | 0.2188 | +4.54 % |
| to Q | l2/Q | fall | l2/D fall | 0.1466 | 0.1498 | -2.13 % | 0.1466 | -0.03 % | 0.1604 | +7.11 % |
| whole path | dout | rise | din fall | 0.6802 | 0.6887 | -1.24 % | 0.6802 | +0.00 % | 0.7061 | +2.52 % |
| whole path | dout | fall | din rise | 0.6770 | 0.6893 | -1.78 % | 0.6770 | -0.00 % | 0.7065 | +2.50 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.3124 | 0.1764 | 56 % | 0.1751 | 56 % |
| l1/D | fall | 0.3117 | 0.1791 | 57 % | 0.1790 | 57 % |
| l2/D | rise | 0.3042 | 0.1192 | 39 % | 0.1236 | 41 % |
| l2/D | fall | 0.3536 | 0.1442 | 41 % | 0.1500 | 42 % |

## p2_gated_latch

### typ

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | g1/GATE | rise | f1/CLK rise | 0.3485 | 0.3488 | -0.10 % | 0.3485 | -0.00 % | 0.3736 | +7.10 % |
| segment | g1/GATE | fall | f1/CLK rise | 0.3021 | 0.3031 | -0.31 % | 0.3021 | +0.01 % | 0.3174 | +4.73 % |
| segment | l1/D | rise | din rise | 0.1073 | 0.1059 | +1.32 % | 0.1073 | -0.04 % | 0.1096 | +3.53 % |
| clock | g1/GCLK | rise | clk rise | 0.0863 | 0.0831 | +3.82 % | 0.0863 | -0.04 % | 0.0873 | +5.07 % |
| borrow | l1/D | rise | l1/GATE rise | 0.1660 | 0.1678 | -1.78 ps | 0.1660 | -0.01 ps | 0.1672 | -0.57 ps |
| largest borrow | l1/D | rise | l1/GATE rise | 0.2925 |  |  | 0.2925 | +0.00 ps | 0.2826 |  |
| segment | l1/D | fall | din fall | 0.1093 | 0.1094 | -0.07 % | 0.1093 | -0.01 % | 0.1112 | +1.67 % |
| clock | g1/GCLK | rise | clk rise | 0.0863 | 0.0831 | +3.83 % | 0.0863 | -0.04 % | 0.0873 | +5.08 % |
| borrow | l1/D | fall | l1/GATE rise | 0.1680 | 0.1713 | -3.27 ps | 0.1680 | +0.02 ps | 0.1689 | -2.39 ps |
| largest borrow | l1/D | fall | l1/GATE rise | 0.3458 |  |  | 0.3458 | +0.03 ps | 0.3394 |  |
| segment | l2/D | rise | l1/D fall | 0.2777 | 0.2812 | -1.27 % | 0.2777 | -0.01 % | 0.2917 | +3.72 % |
| to Q | l1/Q | fall | l1/D fall | 0.1482 | 0.1511 | -1.92 % | 0.1482 | +0.01 % | 0.1604 | +6.15 % |
| borrow | l2/D | rise | l2/GATE_N fall | 0.1320 | 0.1356 | -3.64 ps | 0.1320 | -0.03 ps | 0.1479 | +12.29 ps |
| largest borrow | l2/D | rise | l2/GATE_N fall | 0.3221 |  |  | 0.3221 | -0.02 ps | 0.3242 |  |
| segment | l2/D | fall | l1/D rise | 0.3025 | 0.3058 | -1.08 % | 0.3024 | +0.03 % | 0.3137 | +2.59 % |
| to Q | l1/Q | rise | l1/D rise | 0.1742 | 0.1751 | -0.53 % | 0.1741 | +0.04 % | 0.1830 | +4.51 % |
| borrow | l2/D | fall | l2/GATE_N fall | 0.1547 | 0.1567 | -1.90 ps | 0.1547 | +0.05 ps | 0.1683 | +11.65 ps |
| largest borrow | l2/D | fall | l2/GATE_N fall | 0.3092 |  |  | 0.3092 | +0.02 ps | 0.3083 |  |
| segment | dout | rise | l2/D rise | 0.2465 | 0.2521 | -2.22 % | 0.2465 | +0.02 % | 0.2539 | +0.70 % |
| to Q | l2/Q | rise | l2/D rise | 0.1880 | 0.1897 | -0.88 % | 0.1880 | +0.02 % | 0.1930 | +1.74 % |
| segment | dout | fall | l2/D fall | 0.2177 | 0.2262 | -3.79 % | 0.2177 | -0.01 % | 0.2273 | +0.46 % |
| to Q | l2/Q | fall | l2/D fall | 0.1607 | 0.1657 | -3.03 % | 0.1608 | -0.06 % | 0.1683 | +1.55 % |
| whole path | dout | rise | din fall | 0.6335 | 0.6427 | -1.44 % | 0.6335 | +0.00 % | 0.6568 | +2.19 % |
| whole path | dout | fall | din rise | 0.6274 | 0.6379 | -1.64 % | 0.6274 | +0.00 % | 0.6506 | +1.99 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.2925 | 0.1660 | 57 % | 0.1678 | 57 % |
| l1/D | fall | 0.3458 | 0.1680 | 49 % | 0.1713 | 50 % |
| l2/D | rise | 0.3221 | 0.1320 | 41 % | 0.1356 | 42 % |
| l2/D | fall | 0.3092 | 0.1547 | 50 % | 0.1567 | 51 % |

### die_a

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | g1/GATE | rise | f1/CLK rise | 0.3463 | 0.3467 | -0.12 % | 0.3463 | +0.01 % | 0.3736 | +7.75 % |
| segment | g1/GATE | fall | f1/CLK rise | 0.2994 | 0.3002 | -0.26 % | 0.2994 | +0.01 % | 0.3174 | +5.72 % |
| segment | l1/D | rise | din rise | 0.1064 | 0.1051 | +1.26 % | 0.1064 | +0.00 % | 0.1096 | +4.30 % |
| clock | g1/GCLK | rise | clk rise | 0.0851 | 0.0820 | +3.82 % | 0.0851 | +0.00 % | 0.0873 | +6.50 % |
| borrow | l1/D | rise | l1/GATE rise | 0.1663 | 0.1681 | -1.81 ps | 0.1663 | +0.00 ps | 0.1672 | -0.91 ps |
| largest borrow | l1/D | rise | l1/GATE rise | 0.2937 |  |  | 0.2937 | +0.00 ps | 0.2826 |  |
| segment | l1/D | fall | din fall | 0.1091 | 0.1090 | +0.12 % | 0.1091 | +0.00 % | 0.1112 | +2.05 % |
| clock | g1/GCLK | rise | clk rise | 0.0851 | 0.0820 | +3.84 % | 0.0851 | +0.00 % | 0.0873 | +6.52 % |
| borrow | l1/D | fall | l1/GATE rise | 0.1690 | 0.1720 | -3.01 ps | 0.1690 | -0.00 ps | 0.1689 | -3.11 ps |
| largest borrow | l1/D | fall | l1/GATE rise | 0.3483 |  |  | 0.3483 | +0.03 ps | 0.3394 |  |
| segment | l2/D | rise | l1/D fall | 0.2758 | 0.2792 | -1.23 % | 0.2758 | -0.02 % | 0.2917 | +4.48 % |
| to Q | l1/Q | fall | l1/D fall | 0.1466 | 0.1495 | -1.99 % | 0.1466 | -0.02 % | 0.1604 | +7.26 % |
| borrow | l2/D | rise | l2/GATE_N fall | 0.1299 | 0.1332 | -3.31 ps | 0.1299 | -0.05 ps | 0.1479 | +14.74 ps |
| largest borrow | l2/D | rise | l2/GATE_N fall | 0.3210 |  |  | 0.3210 | -0.01 ps | 0.3242 |  |
| segment | l2/D | fall | l1/D rise | 0.3016 | 0.3043 | -0.88 % | 0.3016 | -0.01 % | 0.3137 | +3.11 % |
| to Q | l1/Q | rise | l1/D rise | 0.1742 | 0.1747 | -0.28 % | 0.1742 | +0.02 % | 0.1830 | +4.73 % |
| borrow | l2/D | fall | l2/GATE_N fall | 0.1530 | 0.1543 | -1.37 ps | 0.1530 | -0.04 ps | 0.1683 | +13.97 ps |
| largest borrow | l2/D | fall | l2/GATE_N fall | 0.3103 |  |  | 0.3103 | +0.01 ps | 0.3083 |  |
| segment | dout | rise | l2/D rise | 0.2458 | 0.2511 | -2.13 % | 0.2457 | +0.04 % | 0.2539 | +1.10 % |
| to Q | l2/Q | rise | l2/D rise | 0.1876 | 0.1891 | -0.75 % | 0.1876 | +0.02 % | 0.1930 | +2.08 % |
| segment | dout | fall | l2/D fall | 0.2156 | 0.2240 | -3.75 % | 0.2155 | +0.02 % | 0.2273 | +1.49 % |
| to Q | l2/Q | fall | l2/D fall | 0.1589 | 0.1639 | -3.05 % | 0.1588 | +0.05 % | 0.1683 | +2.70 % |
| whole path | dout | rise | din fall | 0.6306 | 0.6393 | -1.35 % | 0.6306 | +0.01 % | 0.6568 | +2.74 % |
| whole path | dout | fall | din rise | 0.6235 | 0.6333 | -1.54 % | 0.6235 | +0.00 % | 0.6506 | +2.73 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.2937 | 0.1663 | 57 % | 0.1681 | 57 % |
| l1/D | fall | 0.3483 | 0.1690 | 49 % | 0.1720 | 49 % |
| l2/D | rise | 0.3210 | 0.1299 | 40 % | 0.1332 | 41 % |
| l2/D | fall | 0.3103 | 0.1530 | 49 % | 0.1543 | 50 % |

## p3_scan_gate

### typ

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | g1/SCE | rise | f1/CLK rise | 0.3473 | 0.3479 | -0.17 % | 0.3473 | -0.00 % | 0.3724 | +7.05 % |
| segment | g1/SCE | fall | f1/CLK rise | 0.3012 | 0.3021 | -0.32 % | 0.3012 | -0.01 % | 0.3180 | +5.26 % |
| segment | l1/D | rise | din rise | 0.1073 | 0.1059 | +1.32 % | 0.1073 | -0.04 % | 0.1096 | +3.53 % |
| clock | g1/GCLK | fall | clk fall | 0.0841 | 0.0812 | +3.50 % | 0.0841 | -0.05 % | 0.0793 | -2.35 % |
| clock | l1/GATE | rise | clk fall | 0.1136 | 0.1101 | +3.12 % | 0.1136 | -0.02 % | 0.1054 | -4.30 % |
| borrow | l1/D | rise | l1/GATE rise | 0.1937 | 0.1957 | -2.04 ps | 0.1937 | -0.02 ps | 0.2042 | +8.48 ps |
| largest borrow | l1/D | rise | l1/GATE rise | 0.3179 |  |  | 0.3179 | +0.01 ps | 0.3136 |  |
| segment | l1/D | fall | din fall | 0.1093 | 0.1094 | -0.07 % | 0.1093 | -0.01 % | 0.1112 | +1.67 % |
| clock | g1/GCLK | fall | clk fall | 0.0841 | 0.0812 | +3.52 % | 0.0841 | -0.05 % | 0.0793 | -2.34 % |
| clock | l1/GATE | rise | clk fall | 0.1136 | 0.1102 | +3.10 % | 0.1136 | -0.02 % | 0.1054 | -4.32 % |
| borrow | l1/D | fall | l1/GATE rise | 0.1957 | 0.1992 | -3.50 ps | 0.1957 | +0.01 ps | 0.2058 | +6.59 ps |
| largest borrow | l1/D | fall | l1/GATE rise | 0.3705 |  |  | 0.3705 | +0.03 ps | 0.3698 |  |
| segment | l2/D | rise | l1/D fall | 0.3294 | 0.3341 | -1.38 % | 0.3294 | +0.01 % | 0.3444 | +3.10 % |
| to Q | l1/Q | fall | l1/D fall | 0.1482 | 0.1511 | -1.93 % | 0.1482 | +0.01 % | 0.1604 | +6.14 % |
| clock | g1/GCLK | rise | clk rise | 0.0978 | 0.0926 | +5.64 % | 0.0978 | -0.03 % | 0.0960 | +3.73 % |
| borrow | l2/D | rise | l2/GATE rise | 0.1409 | 0.1509 | -9.92 ps | 0.1410 | -0.05 ps | 0.1596 | +8.73 ps |
| largest borrow | l2/D | rise | l2/GATE rise | 0.2903 |  |  | 0.2903 | -0.04 ps | 0.2808 |  |
| segment | l2/D | fall | l1/D rise | 0.3542 | 0.3606 | -1.76 % | 0.3542 | +0.01 % | 0.3665 | +1.64 % |
| to Q | l1/Q | rise | l1/D rise | 0.1742 | 0.1771 | -1.67 % | 0.1741 | +0.04 % | 0.1830 | +3.31 % |
| clock | g1/GCLK | rise | clk rise | 0.0978 | 0.0926 | +5.64 % | 0.0978 | -0.03 % | 0.0960 | +3.73 % |
| borrow | l2/D | fall | l2/GATE rise | 0.1637 | 0.1739 | -10.16 ps | 0.1637 | +0.03 ps | 0.1801 | +6.21 ps |
| largest borrow | l2/D | fall | l2/GATE rise | 0.3463 |  |  | 0.3463 | -0.02 ps | 0.3391 |  |
| segment | dout | rise | l2/D rise | 0.2313 | 0.2356 | -1.82 % | 0.2313 | -0.01 % | 0.2422 | +2.82 % |
| to Q | l2/Q | rise | l2/D rise | 0.1742 | 0.1749 | -0.42 % | 0.1742 | -0.02 % | 0.1831 | +4.69 % |
| segment | dout | fall | l2/D fall | 0.2047 | 0.2113 | -3.11 % | 0.2047 | +0.00 % | 0.2188 | +3.56 % |
| to Q | l2/Q | fall | l2/D fall | 0.1482 | 0.1513 | -2.04 % | 0.1482 | -0.00 % | 0.1604 | +6.02 % |
| whole path | dout | rise | din fall | 0.6700 | 0.6790 | -1.32 % | 0.6700 | -0.00 % | 0.6978 | +2.77 % |
| whole path | dout | fall | din rise | 0.6662 | 0.6777 | -1.70 % | 0.6662 | +0.00 % | 0.6949 | +2.53 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.3179 | 0.1937 | 61 % | 0.1957 | 62 % |
| l1/D | fall | 0.3705 | 0.1957 | 53 % | 0.1992 | 54 % |
| l2/D | rise | 0.2903 | 0.1409 | 49 % | 0.1509 | 52 % |
| l2/D | fall | 0.3463 | 0.1637 | 47 % | 0.1739 | 50 % |

### die_a

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | g1/SCE | rise | f1/CLK rise | 0.3451 | 0.3458 | -0.19 % | 0.3451 | -0.00 % | 0.3724 | +7.70 % |
| segment | g1/SCE | fall | f1/CLK rise | 0.2985 | 0.2993 | -0.27 % | 0.2985 | -0.00 % | 0.3180 | +6.25 % |
| segment | l1/D | rise | din rise | 0.1064 | 0.1051 | +1.26 % | 0.1064 | +0.00 % | 0.1096 | +4.30 % |
| clock | g1/GCLK | fall | clk fall | 0.0839 | 0.0812 | +3.38 % | 0.0839 | +0.00 % | 0.0793 | -2.29 % |
| clock | l1/GATE | rise | clk fall | 0.1137 | 0.1103 | +3.12 % | 0.1137 | +0.01 % | 0.1054 | -4.42 % |
| borrow | l1/D | rise | l1/GATE rise | 0.1927 | 0.1948 | -2.11 ps | 0.1927 | -0.00 ps | 0.2042 | +9.39 ps |
| largest borrow | l1/D | rise | l1/GATE rise | 0.3160 |  |  | 0.3160 | -0.01 ps | 0.3136 |  |
| segment | l1/D | fall | din fall | 0.1091 | 0.1090 | +0.12 % | 0.1091 | +0.00 % | 0.1112 | +2.05 % |
| clock | g1/GCLK | fall | clk fall | 0.0839 | 0.0812 | +3.39 % | 0.0839 | +0.00 % | 0.0793 | -2.28 % |
| clock | l1/GATE | rise | clk fall | 0.1137 | 0.1103 | +3.10 % | 0.1137 | +0.01 % | 0.1054 | -4.43 % |
| borrow | l1/D | fall | l1/GATE rise | 0.1954 | 0.1987 | -3.29 ps | 0.1954 | -0.01 ps | 0.2058 | +7.12 ps |
| largest borrow | l1/D | fall | l1/GATE rise | 0.3699 |  |  | 0.3699 | +0.05 ps | 0.3698 |  |
| segment | l2/D | rise | l1/D fall | 0.3273 | 0.3317 | -1.33 % | 0.3273 | -0.01 % | 0.3444 | +3.84 % |
| to Q | l1/Q | fall | l1/D fall | 0.1466 | 0.1495 | -2.00 % | 0.1466 | -0.02 % | 0.1604 | +7.26 % |
| clock | g1/GCLK | rise | clk rise | 0.0967 | 0.0915 | +5.71 % | 0.0967 | +0.05 % | 0.0960 | +4.90 % |
| borrow | l2/D | rise | l2/GATE rise | 0.1396 | 0.1491 | -9.50 ps | 0.1396 | +0.01 ps | 0.1596 | +10.49 ps |
| largest borrow | l2/D | rise | l2/GATE rise | 0.2913 |  |  | 0.2913 | -0.05 ps | 0.2808 |  |
| segment | l2/D | fall | l1/D rise | 0.3531 | 0.3590 | -1.64 % | 0.3531 | -0.01 % | 0.3665 | +2.10 % |
| to Q | l1/Q | rise | l1/D rise | 0.1742 | 0.1770 | -1.56 % | 0.1742 | +0.02 % | 0.1830 | +3.38 % |
| clock | g1/GCLK | rise | clk rise | 0.0967 | 0.0915 | +5.71 % | 0.0967 | +0.05 % | 0.0960 | +4.90 % |
| borrow | l2/D | fall | l2/GATE rise | 0.1627 | 0.1725 | -9.80 ps | 0.1627 | +0.02 ps | 0.1801 | +7.58 ps |
| largest borrow | l2/D | fall | l2/GATE rise | 0.3485 |  |  | 0.3485 | -0.03 ps | 0.3391 |  |
| segment | dout | rise | l2/D rise | 0.2311 | 0.2351 | -1.73 % | 0.2310 | +0.03 % | 0.2422 | +3.01 % |
| to Q | l2/Q | rise | l2/D rise | 0.1742 | 0.1747 | -0.28 % | 0.1742 | +0.02 % | 0.1831 | +4.79 % |
| segment | dout | fall | l2/D fall | 0.2028 | 0.2092 | -3.05 % | 0.2027 | +0.03 % | 0.2188 | +4.61 % |
| to Q | l2/Q | fall | l2/D fall | 0.1466 | 0.1496 | -2.04 % | 0.1465 | +0.04 % | 0.1604 | +7.22 % |
| whole path | dout | rise | din fall | 0.6674 | 0.6758 | -1.23 % | 0.6674 | +0.00 % | 0.6978 | +3.26 % |
| whole path | dout | fall | din rise | 0.6622 | 0.6732 | -1.63 % | 0.6622 | +0.00 % | 0.6949 | +3.22 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.3160 | 0.1927 | 61 % | 0.1948 | 62 % |
| l1/D | fall | 0.3699 | 0.1954 | 53 % | 0.1987 | 54 % |
| l2/D | rise | 0.2913 | 0.1396 | 48 % | 0.1491 | 51 % |
| l2/D | fall | 0.3485 | 0.1627 | 47 % | 0.1725 | 50 % |
