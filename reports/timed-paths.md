# Timed paths against SPICE and OpenSTA

Written by `build/cmake/arcdelay paths --design tests/cases/paths/p1_two_latch --design tests/cases/paths/p2_gated_latch --design tests/cases/paths/p3_scan_gate --point typ=liberty/typ/arcdelay_typ.lib --point die_a=liberty/die/arcdelay_die.lib --point die_b=liberty/die_b/arcdelay_die_b.lib --truth tests/cases/dies/truth.csv --workers 3 --build build --report reports/timed-paths.md` at commit 3042317bd667 on 2026-12-21 22:09 UTC (8 cores, 3 ngspice workers, 110 s wall). SPICE ran 3 jobs, 9 transients, 245 s of ngspice CPU.

Each design is timed at each point by the calculator with the point's Liberty, by OpenSTA on the same files (sta/timed_paths.tcl), and simulated whole in ngspice at the point's true offsets. Figures are segment delays (from a segment's start to its end, or to the starting latch's Q, or from the clock's source to a clock pin), the sums of the segments along each whole path, and each latch's borrow and largest allowed borrow. Errors are the calculator's, against SPICE and against OpenSTA. The gate holds delays to 10 %, borrow to 5 ps of both and the largest allowed borrow to 5 ps of OpenSTA, and every latch's borrow, by the calculator and by SPICE, between 30 % and 70 % of its largest allowed borrow.

The kit column is OpenSTA on the kit's shipped typical Liberty (sg13g2_stdcell_typ_1p20V_25C) with the same netlist and SDC, set beside SPICE at each point and not gated. It is the error that a user of the shipped tables would make on this die, and it carries the kit's wiring parasitics as well as the offset.

| point | Liberty | SPICE at ΔV_TH,p | ΔV_TH,n |
|---|---|---|---|
| typ | liberty/typ/arcdelay_typ.lib | +0.0 mV | +0.0 mV |
| die_a | liberty/die/arcdelay_die.lib | +7.3 mV | -12.1 mV |
| die_b | liberty/die_b/arcdelay_die_b.lib | -16.4 mV | +3.7 mV |

## Verdict

10 misses:

- p1_two_latch at typ: borrow l1/D rise from l1/GATE_N fall: calculator 0.1812 ns, SPICE 0.1758 ns, OpenSTA 0.1812 ns: +5.37 ps against SPICE, bound 5 ps
- p1_two_latch at die_a: borrow l1/D rise from l1/GATE_N fall: calculator 0.1805 ns, SPICE 0.1751 ns, OpenSTA 0.1805 ns: +5.46 ps against SPICE, bound 5 ps
- p1_two_latch at die_a: borrow l2/D rise from l2/GATE rise: calculator 0.1289 ns, SPICE 0.1236 ns, OpenSTA 0.1289 ns: +5.31 ps against SPICE, bound 5 ps
- p1_two_latch at die_a: borrow l2/D fall from l2/GATE rise: calculator 0.1551 ns, SPICE 0.1500 ns, OpenSTA 0.1551 ns: +5.14 ps against SPICE, bound 5 ps
- p1_two_latch at die_b: borrow l1/D rise from l1/GATE_N fall: calculator 0.1800 ns, SPICE 0.1747 ns, OpenSTA 0.1800 ns: +5.31 ps against SPICE, bound 5 ps
- p2_gated_latch at typ: borrow l2/D fall from l2/GATE_N fall: calculator 0.1625 ns, SPICE 0.1567 ns, OpenSTA 0.1625 ns: +5.85 ps against SPICE, bound 5 ps
- p2_gated_latch at die_a: borrow l2/D rise from l2/GATE_N fall: calculator 0.1382 ns, SPICE 0.1332 ns, OpenSTA 0.1382 ns: +5.06 ps against SPICE, bound 5 ps
- p2_gated_latch at die_a: borrow l2/D fall from l2/GATE_N fall: calculator 0.1610 ns, SPICE 0.1543 ns, OpenSTA 0.1610 ns: +6.67 ps against SPICE, bound 5 ps
- p2_gated_latch at die_b: borrow l2/D fall from l2/GATE_N fall: calculator 0.1559 ns, SPICE 0.1505 ns, OpenSTA 0.1559 ns: +5.39 ps against SPICE, bound 5 ps
- p3_scan_gate at die_b: borrow l2/D fall from l2/GATE rise: calculator 0.1623 ns, SPICE 0.1676 ns, OpenSTA 0.1623 ns: -5.23 ps against SPICE, bound 5 ps

| largest error | value | where | bound |
|---|---|---|---|
| delay against SPICE | +9.24 % | p3_scan_gate at die_a: clock g1/GCLK rise | 10 % |
| delay against OpenSTA | +0.06 % | p3_scan_gate at typ: to Q l2/Q fall | 10 % |
| borrow against SPICE | +6.67 ps | p2_gated_latch at die_a: borrow l2/D fall | 5 ps |
| borrow against OpenSTA | -0.05 ps | p3_scan_gate at die_a: borrow l1/D rise | 5 ps |
| largest borrow against OpenSTA | -0.05 ps | p3_scan_gate at typ: largest borrow l2/D fall | 5 ps |

## p1_two_latch

### typ

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | l1/D | rise | din rise | 0.1112 | 0.1058 | +5.07 % | 0.1112 | +0.01 % | 0.1094 | +3.36 % |
| borrow | l1/D | rise | l1/GATE_N fall | 0.1812 | 0.1758 | +5.37 ps | 0.1812 | +0.01 ps | 0.1794 | +3.56 ps |
| largest borrow | l1/D | rise | l1/GATE_N fall | 0.3081 |  |  | 0.3081 | -0.03 ps | 0.3153 |  |
| segment | l1/D | fall | din fall | 0.1138 | 0.1094 | +4.10 % | 0.1138 | +0.03 % | 0.1111 | +1.59 % |
| borrow | l1/D | fall | l1/GATE_N fall | 0.1838 | 0.1794 | +4.48 ps | 0.1838 | +0.04 ps | 0.1811 | +1.74 ps |
| largest borrow | l1/D | fall | l1/GATE_N fall | 0.3063 |  |  | 0.3063 | +0.01 ps | 0.3075 |  |
| segment | l2/D | rise | l1/D fall | 0.3476 | 0.3472 | +0.13 % | 0.3477 | -0.02 % | 0.3528 | +1.62 % |
| to Q | l1/Q | fall | l1/D fall | 0.1629 | 0.1637 | -0.51 % | 0.1629 | -0.01 % | 0.1683 | +2.80 % |
| borrow | l2/D | rise | l2/GATE rise | 0.1315 | 0.1265 | +4.92 ps | 0.1315 | -0.04 ps | 0.1339 | +7.36 ps |
| largest borrow | l2/D | rise | l2/GATE rise | 0.2996 |  |  | 0.2996 | -0.04 ps | 0.2968 |  |
| segment | l2/D | fall | l1/D rise | 0.3762 | 0.3771 | -0.23 % | 0.3762 | +0.00 % | 0.3783 | +0.32 % |
| to Q | l1/Q | rise | l1/D rise | 0.1907 | 0.1919 | -0.61 % | 0.1907 | -0.00 % | 0.1930 | +0.59 % |
| borrow | l2/D | fall | l2/GATE rise | 0.1574 | 0.1529 | +4.48 ps | 0.1574 | +0.02 ps | 0.1577 | +4.76 ps |
| largest borrow | l2/D | fall | l2/GATE rise | 0.3502 |  |  | 0.3502 | -0.03 ps | 0.3499 |  |
| segment | dout | rise | l2/D rise | 0.2338 | 0.2356 | -0.75 % | 0.2338 | +0.00 % | 0.2422 | +2.81 % |
| to Q | l2/Q | rise | l2/D rise | 0.1756 | 0.1749 | +0.37 % | 0.1755 | +0.03 % | 0.1831 | +4.69 % |
| segment | dout | fall | l2/D fall | 0.2081 | 0.2113 | -1.50 % | 0.2082 | -0.03 % | 0.2188 | +3.54 % |
| to Q | l2/Q | fall | l2/D fall | 0.1500 | 0.1513 | -0.87 % | 0.1500 | -0.01 % | 0.1604 | +6.01 % |
| whole path | dout | rise | din fall | 0.6953 | 0.6921 | +0.46 % | 0.6953 | -0.00 % | 0.7061 | +2.02 % |
| whole path | dout | fall | din rise | 0.6956 | 0.6943 | +0.19 % | 0.6956 | -0.00 % | 0.7065 | +1.76 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.3081 | 0.1812 | 59 % | 0.1758 | 57 % |
| l1/D | fall | 0.3063 | 0.1838 | 60 % | 0.1794 | 59 % |
| l2/D | rise | 0.2996 | 0.1315 | 44 % | 0.1265 | 42 % |
| l2/D | fall | 0.3502 | 0.1574 | 45 % | 0.1529 | 44 % |

### die_a

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | l1/D | rise | din rise | 0.1105 | 0.1051 | +5.20 % | 0.1105 | +0.02 % | 0.1094 | +4.13 % |
| borrow | l1/D | rise | l1/GATE_N fall | 0.1805 | 0.1751 | +5.46 ps | 0.1805 | +0.02 ps | 0.1794 | +4.34 ps |
| largest borrow | l1/D | rise | l1/GATE_N fall | 0.3077 |  |  | 0.3077 | +0.02 ps | 0.3153 |  |
| segment | l1/D | fall | din fall | 0.1136 | 0.1090 | +4.26 % | 0.1136 | +0.00 % | 0.1111 | +1.96 % |
| borrow | l1/D | fall | l1/GATE_N fall | 0.1836 | 0.1790 | +4.64 ps | 0.1836 | +0.00 ps | 0.1811 | +2.14 ps |
| largest borrow | l1/D | fall | l1/GATE_N fall | 0.3075 |  |  | 0.3075 | +0.02 ps | 0.3075 |  |
| segment | l2/D | rise | l1/D fall | 0.3453 | 0.3446 | +0.19 % | 0.3453 | -0.00 % | 0.3528 | +2.37 % |
| to Q | l1/Q | fall | l1/D fall | 0.1611 | 0.1620 | -0.57 % | 0.1611 | -0.03 % | 0.1683 | +3.90 % |
| borrow | l2/D | rise | l2/GATE rise | 0.1289 | 0.1236 | +5.31 ps | 0.1289 | -0.00 ps | 0.1339 | +10.31 ps |
| largest borrow | l2/D | rise | l2/GATE rise | 0.2990 |  |  | 0.2990 | -0.04 ps | 0.2968 |  |
| segment | l2/D | fall | l1/D rise | 0.3746 | 0.3749 | -0.09 % | 0.3746 | +0.00 % | 0.3783 | +0.90 % |
| to Q | l1/Q | rise | l1/D rise | 0.1903 | 0.1913 | -0.54 % | 0.1903 | -0.02 % | 0.1930 | +0.89 % |
| borrow | l2/D | fall | l2/GATE rise | 0.1551 | 0.1500 | +5.14 ps | 0.1551 | +0.04 ps | 0.1577 | +7.70 ps |
| largest borrow | l2/D | fall | l2/GATE rise | 0.3514 |  |  | 0.3514 | +0.03 ps | 0.3499 |  |
| segment | dout | rise | l2/D rise | 0.2337 | 0.2351 | -0.63 % | 0.2336 | +0.02 % | 0.2422 | +3.00 % |
| to Q | l2/Q | rise | l2/D rise | 0.1756 | 0.1747 | +0.50 % | 0.1756 | +0.01 % | 0.1831 | +4.79 % |
| segment | dout | fall | l2/D fall | 0.2062 | 0.2093 | -1.47 % | 0.2063 | -0.04 % | 0.2188 | +4.54 % |
| to Q | l2/Q | fall | l2/D fall | 0.1483 | 0.1498 | -0.94 % | 0.1484 | -0.04 % | 0.1604 | +7.11 % |
| whole path | dout | rise | din fall | 0.6925 | 0.6887 | +0.55 % | 0.6925 | +0.01 % | 0.7061 | +2.52 % |
| whole path | dout | fall | din rise | 0.6914 | 0.6893 | +0.30 % | 0.6914 | -0.01 % | 0.7065 | +2.50 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.3077 | 0.1805 | 59 % | 0.1751 | 57 % |
| l1/D | fall | 0.3075 | 0.1836 | 60 % | 0.1790 | 58 % |
| l2/D | rise | 0.2990 | 0.1289 | 43 % | 0.1236 | 41 % |
| l2/D | fall | 0.3514 | 0.1551 | 44 % | 0.1500 | 43 % |

### die_b

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | l1/D | rise | din rise | 0.1100 | 0.1047 | +5.08 % | 0.1100 | -0.02 % | 0.1094 | +4.53 % |
| borrow | l1/D | rise | l1/GATE_N fall | 0.1800 | 0.1747 | +5.31 ps | 0.1800 | -0.03 ps | 0.1794 | +4.74 ps |
| largest borrow | l1/D | rise | l1/GATE_N fall | 0.3112 |  |  | 0.3112 | -0.03 ps | 0.3153 |  |
| segment | l1/D | fall | din fall | 0.1121 | 0.1077 | +4.06 % | 0.1121 | -0.03 % | 0.1111 | +3.17 % |
| borrow | l1/D | fall | l1/GATE_N fall | 0.1821 | 0.1777 | +4.37 ps | 0.1821 | -0.04 ps | 0.1811 | +3.41 ps |
| largest borrow | l1/D | fall | l1/GATE_N fall | 0.3069 |  |  | 0.3069 | -0.03 ps | 0.3075 |  |
| segment | l2/D | rise | l1/D fall | 0.3429 | 0.3425 | +0.12 % | 0.3429 | +0.00 % | 0.3528 | +3.01 % |
| to Q | l1/Q | fall | l1/D fall | 0.1613 | 0.1621 | -0.46 % | 0.1613 | +0.03 % | 0.1683 | +3.84 % |
| borrow | l2/D | rise | l2/GATE rise | 0.1250 | 0.1202 | +4.79 ps | 0.1250 | -0.02 ps | 0.1339 | +13.71 ps |
| largest borrow | l2/D | rise | l2/GATE rise | 0.3023 |  |  | 0.3023 | -0.01 ps | 0.2968 |  |
| segment | l2/D | fall | l1/D rise | 0.3701 | 0.3713 | -0.32 % | 0.3701 | +0.01 % | 0.3783 | +1.88 % |
| to Q | l1/Q | rise | l1/D rise | 0.1871 | 0.1884 | -0.67 % | 0.1871 | +0.01 % | 0.1930 | +2.45 % |
| borrow | l2/D | fall | l2/GATE rise | 0.1501 | 0.1460 | +4.11 ps | 0.1501 | -0.01 ps | 0.1577 | +11.72 ps |
| largest borrow | l2/D | fall | l2/GATE rise | 0.3500 |  |  | 0.3500 | +0.01 ps | 0.3499 |  |
| segment | dout | rise | l2/D rise | 0.2292 | 0.2312 | -0.84 % | 0.2292 | +0.01 % | 0.2422 | +4.77 % |
| to Q | l2/Q | rise | l2/D rise | 0.1719 | 0.1715 | +0.23 % | 0.1719 | -0.01 % | 0.1831 | +6.77 % |
| segment | dout | fall | l2/D fall | 0.2058 | 0.2089 | -1.49 % | 0.2058 | +0.02 % | 0.2188 | +4.71 % |
| to Q | l2/Q | fall | l2/D fall | 0.1485 | 0.1498 | -0.80 % | 0.1485 | +0.03 % | 0.1604 | +7.11 % |
| whole path | dout | rise | din fall | 0.6842 | 0.6814 | +0.42 % | 0.6842 | +0.00 % | 0.7061 | +3.63 % |
| whole path | dout | fall | din rise | 0.6859 | 0.6849 | +0.15 % | 0.6859 | +0.01 % | 0.7065 | +3.15 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.3112 | 0.1800 | 58 % | 0.1747 | 56 % |
| l1/D | fall | 0.3069 | 0.1821 | 59 % | 0.1777 | 58 % |
| l2/D | rise | 0.3023 | 0.1250 | 41 % | 0.1202 | 40 % |
| l2/D | fall | 0.3500 | 0.1501 | 43 % | 0.1460 | 42 % |

## p2_gated_latch

### typ

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | g1/GATE | rise | f1/CLK rise | 0.3491 | 0.3488 | +0.06 % | 0.3491 | -0.01 % | 0.3736 | +7.10 % |
| segment | g1/GATE | fall | f1/CLK rise | 0.3045 | 0.3031 | +0.48 % | 0.3045 | +0.01 % | 0.3174 | +4.73 % |
| segment | l1/D | rise | din rise | 0.1112 | 0.1059 | +5.05 % | 0.1112 | +0.01 % | 0.1096 | +3.53 % |
| clock | g1/GCLK | rise | clk rise | 0.0887 | 0.0831 | +6.69 % | 0.0887 | -0.05 % | 0.0873 | +5.07 % |
| borrow | l1/D | rise | l1/GATE rise | 0.1676 | 0.1678 | -0.21 ps | 0.1676 | -0.04 ps | 0.1672 | -0.57 ps |
| largest borrow | l1/D | rise | l1/GATE rise | 0.2930 |  |  | 0.2930 | +0.05 ps | 0.2826 |  |
| segment | l1/D | fall | din fall | 0.1138 | 0.1094 | +4.09 % | 0.1138 | +0.03 % | 0.1112 | +1.67 % |
| clock | g1/GCLK | rise | clk rise | 0.0887 | 0.0831 | +6.71 % | 0.0887 | -0.05 % | 0.0873 | +5.08 % |
| borrow | l1/D | fall | l1/GATE rise | 0.1702 | 0.1713 | -1.10 ps | 0.1702 | -0.01 ps | 0.1689 | -2.39 ps |
| largest borrow | l1/D | fall | l1/GATE rise | 0.3465 |  |  | 0.3465 | +0.03 ps | 0.3394 |  |
| segment | l2/D | rise | l1/D fall | 0.2816 | 0.2812 | +0.11 % | 0.2816 | -0.01 % | 0.2917 | +3.72 % |
| to Q | l1/Q | fall | l1/D fall | 0.1500 | 0.1511 | -0.74 % | 0.1500 | -0.01 % | 0.1604 | +6.15 % |
| borrow | l2/D | rise | l2/GATE_N fall | 0.1404 | 0.1356 | +4.79 ps | 0.1404 | -0.00 ps | 0.1479 | +12.29 ps |
| largest borrow | l2/D | rise | l2/GATE_N fall | 0.3276 |  |  | 0.3276 | -0.01 ps | 0.3242 |  |
| segment | l2/D | fall | l1/D rise | 0.3063 | 0.3058 | +0.16 % | 0.3063 | -0.00 % | 0.3137 | +2.59 % |
| to Q | l1/Q | rise | l1/D rise | 0.1756 | 0.1751 | +0.26 % | 0.1756 | -0.03 % | 0.1830 | +4.51 % |
| borrow | l2/D | fall | l2/GATE_N fall | 0.1625 | 0.1567 | +5.85 ps | 0.1625 | -0.00 ps | 0.1683 | +11.65 ps |
| largest borrow | l2/D | fall | l2/GATE_N fall | 0.3159 |  |  | 0.3159 | +0.04 ps | 0.3083 |  |
| segment | dout | rise | l2/D rise | 0.2513 | 0.2521 | -0.35 % | 0.2513 | -0.02 % | 0.2539 | +0.70 % |
| to Q | l2/Q | rise | l2/D rise | 0.1907 | 0.1897 | +0.52 % | 0.1907 | -0.01 % | 0.1930 | +1.74 % |
| segment | dout | fall | l2/D fall | 0.2218 | 0.2262 | -1.99 % | 0.2218 | -0.02 % | 0.2273 | +0.46 % |
| to Q | l2/Q | fall | l2/D fall | 0.1629 | 0.1657 | -1.72 % | 0.1629 | -0.01 % | 0.1683 | +1.55 % |
| whole path | dout | rise | din fall | 0.6467 | 0.6427 | +0.61 % | 0.6467 | -0.01 % | 0.6568 | +2.19 % |
| whole path | dout | fall | din rise | 0.6393 | 0.6379 | +0.21 % | 0.6393 | -0.01 % | 0.6506 | +1.99 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.2930 | 0.1676 | 57 % | 0.1678 | 57 % |
| l1/D | fall | 0.3465 | 0.1702 | 49 % | 0.1713 | 49 % |
| l2/D | rise | 0.3276 | 0.1404 | 43 % | 0.1356 | 41 % |
| l2/D | fall | 0.3159 | 0.1625 | 51 % | 0.1567 | 50 % |

### die_a

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | g1/GATE | rise | f1/CLK rise | 0.3469 | 0.3467 | +0.06 % | 0.3469 | +0.01 % | 0.3736 | +7.75 % |
| segment | g1/GATE | fall | f1/CLK rise | 0.3019 | 0.3002 | +0.57 % | 0.3019 | +0.02 % | 0.3174 | +5.72 % |
| segment | l1/D | rise | din rise | 0.1105 | 0.1051 | +5.18 % | 0.1105 | +0.02 % | 0.1096 | +4.30 % |
| clock | g1/GCLK | rise | clk rise | 0.0874 | 0.0820 | +6.68 % | 0.0874 | +0.06 % | 0.0873 | +6.50 % |
| borrow | l1/D | rise | l1/GATE rise | 0.1681 | 0.1681 | -0.03 ps | 0.1681 | -0.02 ps | 0.1672 | -0.91 ps |
| largest borrow | l1/D | rise | l1/GATE rise | 0.2939 |  |  | 0.2939 | +0.00 ps | 0.2826 |  |
| segment | l1/D | fall | din fall | 0.1136 | 0.1090 | +4.25 % | 0.1136 | +0.00 % | 0.1112 | +2.05 % |
| clock | g1/GCLK | rise | clk rise | 0.0874 | 0.0820 | +6.70 % | 0.0874 | +0.06 % | 0.0873 | +6.52 % |
| borrow | l1/D | fall | l1/GATE rise | 0.1712 | 0.1720 | -0.86 ps | 0.1712 | -0.05 ps | 0.1689 | -3.11 ps |
| largest borrow | l1/D | fall | l1/GATE rise | 0.3491 |  |  | 0.3491 | -0.03 ps | 0.3394 |  |
| segment | l2/D | rise | l1/D fall | 0.2796 | 0.2792 | +0.15 % | 0.2796 | +0.01 % | 0.2917 | +4.48 % |
| to Q | l1/Q | fall | l1/D fall | 0.1483 | 0.1495 | -0.80 % | 0.1483 | +0.03 % | 0.1604 | +7.26 % |
| borrow | l2/D | rise | l2/GATE_N fall | 0.1382 | 0.1332 | +5.06 ps | 0.1382 | +0.02 ps | 0.1479 | +14.74 ps |
| largest borrow | l2/D | rise | l2/GATE_N fall | 0.3267 |  |  | 0.3267 | +0.01 ps | 0.3242 |  |
| segment | l2/D | fall | l1/D rise | 0.3055 | 0.3043 | +0.40 % | 0.3055 | -0.01 % | 0.3137 | +3.11 % |
| to Q | l1/Q | rise | l1/D rise | 0.1756 | 0.1747 | +0.50 % | 0.1756 | +0.01 % | 0.1830 | +4.73 % |
| borrow | l2/D | fall | l2/GATE_N fall | 0.1610 | 0.1543 | +6.67 ps | 0.1610 | +0.00 ps | 0.1683 | +13.97 ps |
| largest borrow | l2/D | fall | l2/GATE_N fall | 0.3169 |  |  | 0.3169 | +0.02 ps | 0.3083 |  |
| segment | dout | rise | l2/D rise | 0.2505 | 0.2511 | -0.24 % | 0.2506 | -0.03 % | 0.2539 | +1.10 % |
| to Q | l2/Q | rise | l2/D rise | 0.1903 | 0.1891 | +0.64 % | 0.1903 | -0.02 % | 0.1930 | +2.08 % |
| segment | dout | fall | l2/D fall | 0.2197 | 0.2240 | -1.92 % | 0.2197 | -0.02 % | 0.2273 | +1.49 % |
| to Q | l2/Q | fall | l2/D fall | 0.1611 | 0.1639 | -1.72 % | 0.1611 | -0.03 % | 0.1683 | +2.70 % |
| whole path | dout | rise | din fall | 0.6438 | 0.6393 | +0.70 % | 0.6438 | -0.01 % | 0.6568 | +2.74 % |
| whole path | dout | fall | din rise | 0.6357 | 0.6333 | +0.37 % | 0.6357 | -0.01 % | 0.6506 | +2.73 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.2939 | 0.1681 | 57 % | 0.1681 | 57 % |
| l1/D | fall | 0.3491 | 0.1712 | 49 % | 0.1720 | 49 % |
| l2/D | rise | 0.3267 | 0.1382 | 42 % | 0.1332 | 41 % |
| l2/D | fall | 0.3169 | 0.1610 | 51 % | 0.1543 | 49 % |

### die_b

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | g1/GATE | rise | f1/CLK rise | 0.3439 | 0.3436 | +0.08 % | 0.3439 | +0.00 % | 0.3736 | +8.72 % |
| segment | g1/GATE | fall | f1/CLK rise | 0.3009 | 0.2995 | +0.47 % | 0.3009 | -0.01 % | 0.3174 | +5.99 % |
| segment | l1/D | rise | din rise | 0.1100 | 0.1047 | +5.06 % | 0.1100 | -0.02 % | 0.1096 | +4.70 % |
| clock | g1/GCLK | rise | clk rise | 0.0880 | 0.0825 | +6.70 % | 0.0880 | +0.05 % | 0.0873 | +5.79 % |
| borrow | l1/D | rise | l1/GATE rise | 0.1669 | 0.1672 | -0.23 ps | 0.1669 | +0.03 ps | 0.1672 | +0.04 ps |
| largest borrow | l1/D | rise | l1/GATE rise | 0.2947 |  |  | 0.2947 | +0.03 ps | 0.2826 |  |
| segment | l1/D | fall | din fall | 0.1121 | 0.1077 | +4.05 % | 0.1121 | -0.03 % | 0.1112 | +3.25 % |
| clock | g1/GCLK | rise | clk rise | 0.0880 | 0.0825 | +6.70 % | 0.0880 | +0.05 % | 0.0873 | +5.79 % |
| borrow | l1/D | fall | l1/GATE rise | 0.1690 | 0.1702 | -1.16 ps | 0.1690 | +0.02 ps | 0.1689 | -1.28 ps |
| largest borrow | l1/D | fall | l1/GATE rise | 0.3455 |  |  | 0.3455 | -0.04 ps | 0.3394 |  |
| segment | l2/D | rise | l1/D fall | 0.2778 | 0.2774 | +0.13 % | 0.2778 | +0.00 % | 0.2917 | +5.14 % |
| to Q | l1/Q | fall | l1/D fall | 0.1485 | 0.1495 | -0.67 % | 0.1485 | +0.03 % | 0.1604 | +7.26 % |
| borrow | l2/D | rise | l2/GATE_N fall | 0.1349 | 0.1301 | +4.73 ps | 0.1349 | -0.03 ps | 0.1479 | +17.76 ps |
| largest borrow | l2/D | rise | l2/GATE_N fall | 0.3304 |  |  | 0.3304 | +0.01 ps | 0.3242 |  |
| segment | l2/D | fall | l1/D rise | 0.3009 | 0.3008 | +0.03 % | 0.3009 | +0.00 % | 0.3137 | +4.29 % |
| to Q | l1/Q | rise | l1/D rise | 0.1719 | 0.1717 | +0.11 % | 0.1719 | -0.01 % | 0.1830 | +6.59 % |
| borrow | l2/D | fall | l2/GATE_N fall | 0.1559 | 0.1505 | +5.39 ps | 0.1559 | -0.02 ps | 0.1683 | +17.81 ps |
| largest borrow | l2/D | fall | l2/GATE_N fall | 0.3168 |  |  | 0.3168 | -0.04 ps | 0.3083 |  |
| segment | dout | rise | l2/D rise | 0.2468 | 0.2479 | -0.43 % | 0.2468 | +0.00 % | 0.2539 | +2.43 % |
| to Q | l2/Q | rise | l2/D rise | 0.1871 | 0.1864 | +0.40 % | 0.1871 | +0.01 % | 0.1930 | +3.55 % |
| segment | dout | fall | l2/D fall | 0.2193 | 0.2238 | -1.99 % | 0.2193 | +0.01 % | 0.2273 | +1.57 % |
| to Q | l2/Q | fall | l2/D fall | 0.1613 | 0.1641 | -1.68 % | 0.1613 | +0.02 % | 0.1683 | +2.57 % |
| whole path | dout | rise | din fall | 0.6367 | 0.6330 | +0.58 % | 0.6367 | -0.01 % | 0.6568 | +3.76 % |
| whole path | dout | fall | din rise | 0.6302 | 0.6293 | +0.15 % | 0.6302 | -0.00 % | 0.6506 | +3.39 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.2947 | 0.1669 | 57 % | 0.1672 | 57 % |
| l1/D | fall | 0.3455 | 0.1690 | 49 % | 0.1702 | 49 % |
| l2/D | rise | 0.3304 | 0.1349 | 41 % | 0.1301 | 39 % |
| l2/D | fall | 0.3168 | 0.1559 | 49 % | 0.1505 | 48 % |

## p3_scan_gate

### typ

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | g1/SCE | rise | f1/CLK rise | 0.3478 | 0.3479 | -0.02 % | 0.3478 | +0.00 % | 0.3724 | +7.05 % |
| segment | g1/SCE | fall | f1/CLK rise | 0.3035 | 0.3021 | +0.45 % | 0.3035 | -0.00 % | 0.3180 | +5.26 % |
| segment | l1/D | rise | din rise | 0.1112 | 0.1059 | +5.05 % | 0.1112 | +0.01 % | 0.1096 | +3.53 % |
| clock | g1/GCLK | fall | clk fall | 0.0868 | 0.0812 | +6.89 % | 0.0868 | +0.01 % | 0.0793 | -2.35 % |
| clock | l1/GATE | rise | clk fall | 0.1185 | 0.1101 | +7.58 % | 0.1185 | -0.01 % | 0.1054 | -4.30 % |
| borrow | l1/D | rise | l1/GATE rise | 0.1927 | 0.1957 | -3.00 ps | 0.1927 | +0.02 ps | 0.2042 | +8.48 ps |
| largest borrow | l1/D | rise | l1/GATE rise | 0.3196 |  |  | 0.3196 | +0.04 ps | 0.3136 |  |
| segment | l1/D | fall | din fall | 0.1138 | 0.1094 | +4.09 % | 0.1138 | +0.03 % | 0.1112 | +1.67 % |
| clock | g1/GCLK | fall | clk fall | 0.0868 | 0.0812 | +6.90 % | 0.0868 | +0.01 % | 0.0793 | -2.34 % |
| clock | l1/GATE | rise | clk fall | 0.1185 | 0.1102 | +7.56 % | 0.1185 | -0.01 % | 0.1054 | -4.32 % |
| borrow | l1/D | fall | l1/GATE rise | 0.1954 | 0.1992 | -3.86 ps | 0.1954 | -0.05 ps | 0.2058 | +6.59 ps |
| largest borrow | l1/D | fall | l1/GATE rise | 0.3726 |  |  | 0.3726 | -0.02 ps | 0.3698 |  |
| segment | l2/D | rise | l1/D fall | 0.3340 | 0.3341 | -0.01 % | 0.3341 | -0.03 % | 0.3444 | +3.10 % |
| to Q | l1/Q | fall | l1/D fall | 0.1500 | 0.1511 | -0.75 % | 0.1500 | -0.01 % | 0.1604 | +6.14 % |
| clock | g1/GCLK | rise | clk rise | 0.1011 | 0.0926 | +9.20 % | 0.1011 | -0.04 % | 0.0960 | +3.73 % |
| borrow | l2/D | rise | l2/GATE rise | 0.1468 | 0.1509 | -4.08 ps | 0.1468 | -0.01 ps | 0.1596 | +8.73 ps |
| largest borrow | l2/D | rise | l2/GATE rise | 0.2937 |  |  | 0.2937 | -0.04 ps | 0.2808 |  |
| segment | l2/D | fall | l1/D rise | 0.3587 | 0.3606 | -0.51 % | 0.3588 | -0.01 % | 0.3665 | +1.64 % |
| to Q | l1/Q | rise | l1/D rise | 0.1756 | 0.1771 | -0.89 % | 0.1756 | -0.03 % | 0.1830 | +3.31 % |
| clock | g1/GCLK | rise | clk rise | 0.1011 | 0.0926 | +9.20 % | 0.1011 | -0.04 % | 0.0960 | +3.73 % |
| borrow | l2/D | fall | l2/GATE rise | 0.1689 | 0.1739 | -5.00 ps | 0.1689 | -0.01 ps | 0.1801 | +6.21 ps |
| largest borrow | l2/D | fall | l2/GATE rise | 0.3486 |  |  | 0.3486 | -0.05 ps | 0.3391 |  |
| segment | dout | rise | l2/D rise | 0.2338 | 0.2356 | -0.74 % | 0.2338 | +0.01 % | 0.2422 | +2.82 % |
| to Q | l2/Q | rise | l2/D rise | 0.1756 | 0.1749 | +0.38 % | 0.1755 | +0.03 % | 0.1831 | +4.69 % |
| segment | dout | fall | l2/D fall | 0.2082 | 0.2113 | -1.48 % | 0.2081 | +0.02 % | 0.2188 | +3.56 % |
| to Q | l2/Q | fall | l2/D fall | 0.1500 | 0.1513 | -0.86 % | 0.1499 | +0.06 % | 0.1604 | +6.02 % |
| whole path | dout | rise | din fall | 0.6817 | 0.6790 | +0.40 % | 0.6817 | -0.00 % | 0.6978 | +2.77 % |
| whole path | dout | fall | din rise | 0.6781 | 0.6777 | +0.06 % | 0.6781 | +0.00 % | 0.6949 | +2.53 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.3196 | 0.1927 | 60 % | 0.1957 | 61 % |
| l1/D | fall | 0.3726 | 0.1954 | 52 % | 0.1992 | 53 % |
| l2/D | rise | 0.2937 | 0.1468 | 50 % | 0.1509 | 51 % |
| l2/D | fall | 0.3486 | 0.1689 | 48 % | 0.1739 | 50 % |

### die_a

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | g1/SCE | rise | f1/CLK rise | 0.3457 | 0.3458 | -0.03 % | 0.3457 | -0.01 % | 0.3724 | +7.70 % |
| segment | g1/SCE | fall | f1/CLK rise | 0.3009 | 0.2993 | +0.55 % | 0.3009 | +0.01 % | 0.3180 | +6.25 % |
| segment | l1/D | rise | din rise | 0.1105 | 0.1051 | +5.18 % | 0.1105 | +0.02 % | 0.1096 | +4.30 % |
| clock | g1/GCLK | fall | clk fall | 0.0867 | 0.0812 | +6.77 % | 0.0867 | -0.06 % | 0.0793 | -2.29 % |
| clock | l1/GATE | rise | clk fall | 0.1185 | 0.1103 | +7.44 % | 0.1185 | -0.02 % | 0.1054 | -4.42 % |
| borrow | l1/D | rise | l1/GATE rise | 0.1921 | 0.1948 | -2.76 ps | 0.1921 | -0.05 ps | 0.2042 | +9.39 ps |
| largest borrow | l1/D | rise | l1/GATE rise | 0.3176 |  |  | 0.3176 | +0.03 ps | 0.3136 |  |
| segment | l1/D | fall | din fall | 0.1136 | 0.1090 | +4.25 % | 0.1136 | +0.00 % | 0.1112 | +2.05 % |
| clock | g1/GCLK | fall | clk fall | 0.0867 | 0.0812 | +6.78 % | 0.0867 | -0.06 % | 0.0793 | -2.28 % |
| clock | l1/GATE | rise | clk fall | 0.1185 | 0.1103 | +7.42 % | 0.1185 | -0.02 % | 0.1054 | -4.43 % |
| borrow | l1/D | fall | l1/GATE rise | 0.1951 | 0.1987 | -3.55 ps | 0.1951 | +0.03 ps | 0.2058 | +7.12 ps |
| largest borrow | l1/D | fall | l1/GATE rise | 0.3723 |  |  | 0.3723 | +0.01 ps | 0.3698 |  |
| segment | l2/D | rise | l1/D fall | 0.3319 | 0.3317 | +0.06 % | 0.3319 | -0.01 % | 0.3444 | +3.84 % |
| to Q | l1/Q | fall | l1/D fall | 0.1483 | 0.1495 | -0.81 % | 0.1483 | +0.03 % | 0.1604 | +7.26 % |
| clock | g1/GCLK | rise | clk rise | 0.1000 | 0.0915 | +9.24 % | 0.1000 | -0.03 % | 0.0960 | +4.90 % |
| borrow | l2/D | rise | l2/GATE rise | 0.1455 | 0.1491 | -3.63 ps | 0.1455 | -0.02 ps | 0.1596 | +10.49 ps |
| largest borrow | l2/D | rise | l2/GATE rise | 0.2943 |  |  | 0.2943 | -0.02 ps | 0.2808 |  |
| segment | l2/D | fall | l1/D rise | 0.3577 | 0.3590 | -0.35 % | 0.3577 | +0.00 % | 0.3665 | +2.10 % |
| to Q | l1/Q | rise | l1/D rise | 0.1756 | 0.1770 | -0.79 % | 0.1756 | +0.01 % | 0.1830 | +3.38 % |
| clock | g1/GCLK | rise | clk rise | 0.1000 | 0.0915 | +9.24 % | 0.1000 | -0.03 % | 0.0960 | +4.90 % |
| borrow | l2/D | fall | l2/GATE rise | 0.1683 | 0.1725 | -4.25 ps | 0.1683 | -0.03 ps | 0.1801 | +7.58 ps |
| largest borrow | l2/D | fall | l2/GATE rise | 0.3507 |  |  | 0.3507 | +0.04 ps | 0.3391 |  |
| segment | dout | rise | l2/D rise | 0.2337 | 0.2351 | -0.63 % | 0.2336 | +0.02 % | 0.2422 | +3.01 % |
| to Q | l2/Q | rise | l2/D rise | 0.1756 | 0.1747 | +0.50 % | 0.1756 | +0.01 % | 0.1831 | +4.79 % |
| segment | dout | fall | l2/D fall | 0.2062 | 0.2092 | -1.40 % | 0.2063 | -0.04 % | 0.2188 | +4.61 % |
| to Q | l2/Q | fall | l2/D fall | 0.1483 | 0.1496 | -0.84 % | 0.1484 | -0.04 % | 0.1604 | +7.22 % |
| whole path | dout | rise | din fall | 0.6791 | 0.6758 | +0.50 % | 0.6791 | +0.00 % | 0.6978 | +3.26 % |
| whole path | dout | fall | din rise | 0.6745 | 0.6732 | +0.19 % | 0.6745 | -0.01 % | 0.6949 | +3.22 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.3176 | 0.1921 | 60 % | 0.1948 | 61 % |
| l1/D | fall | 0.3723 | 0.1951 | 52 % | 0.1987 | 53 % |
| l2/D | rise | 0.2943 | 0.1455 | 49 % | 0.1491 | 51 % |
| l2/D | fall | 0.3507 | 0.1683 | 48 % | 0.1725 | 49 % |

### die_b

| figure | pin | edge | from | calculator | SPICE | error | OpenSTA | error | kit OpenSTA | kit error |
|---|---|---|---|---|---|---|---|---|---|---|
| segment | g1/SCE | rise | f1/CLK rise | 0.3427 | 0.3427 | +0.01 % | 0.3427 | +0.00 % | 0.3724 | +8.67 % |
| segment | g1/SCE | fall | f1/CLK rise | 0.2998 | 0.2983 | +0.49 % | 0.2998 | +0.00 % | 0.3180 | +6.59 % |
| segment | l1/D | rise | din rise | 0.1100 | 0.1047 | +5.06 % | 0.1100 | -0.02 % | 0.1096 | +4.70 % |
| clock | g1/GCLK | fall | clk fall | 0.0855 | 0.0799 | +7.00 % | 0.0855 | -0.01 % | 0.0793 | -0.75 % |
| clock | l1/GATE | rise | clk fall | 0.1163 | 0.1080 | +7.71 % | 0.1163 | +0.02 % | 0.1054 | -2.40 % |
| borrow | l1/D | rise | l1/GATE rise | 0.1937 | 0.1967 | -3.04 ps | 0.1937 | -0.05 ps | 0.2042 | +7.51 ps |
| largest borrow | l1/D | rise | l1/GATE rise | 0.3232 |  |  | 0.3232 | +0.01 ps | 0.3136 |  |
| segment | l1/D | fall | din fall | 0.1121 | 0.1077 | +4.05 % | 0.1121 | -0.03 % | 0.1112 | +3.25 % |
| clock | g1/GCLK | fall | clk fall | 0.0855 | 0.0799 | +7.01 % | 0.0855 | -0.01 % | 0.0793 | -0.74 % |
| clock | l1/GATE | rise | clk fall | 0.1163 | 0.1080 | +7.69 % | 0.1163 | +0.02 % | 0.1054 | -2.42 % |
| borrow | l1/D | fall | l1/GATE rise | 0.1957 | 0.1997 | -3.95 ps | 0.1957 | +0.04 ps | 0.2058 | +6.11 ps |
| largest borrow | l1/D | fall | l1/GATE rise | 0.3734 |  |  | 0.3734 | -0.03 ps | 0.3698 |  |
| segment | l2/D | rise | l1/D fall | 0.3294 | 0.3295 | -0.02 % | 0.3294 | +0.01 % | 0.3444 | +4.53 % |
| to Q | l1/Q | fall | l1/D fall | 0.1485 | 0.1496 | -0.68 % | 0.1485 | +0.03 % | 0.1604 | +7.25 % |
| clock | g1/GCLK | rise | clk rise | 0.1002 | 0.0918 | +9.13 % | 0.1002 | -0.04 % | 0.0960 | +4.60 % |
| borrow | l2/D | rise | l2/GATE rise | 0.1413 | 0.1454 | -4.06 ps | 0.1413 | +0.04 ps | 0.1596 | +14.20 ps |
| largest borrow | l2/D | rise | l2/GATE rise | 0.2956 |  |  | 0.2956 | -0.04 ps | 0.2808 |  |
| segment | l2/D | fall | l1/D rise | 0.3525 | 0.3547 | -0.60 % | 0.3525 | +0.01 % | 0.3665 | +3.34 % |
| to Q | l1/Q | rise | l1/D rise | 0.1719 | 0.1736 | -0.96 % | 0.1719 | -0.01 % | 0.1830 | +5.44 % |
| clock | g1/GCLK | rise | clk rise | 0.1002 | 0.0918 | +9.14 % | 0.1002 | -0.04 % | 0.0960 | +4.61 % |
| borrow | l2/D | fall | l2/GATE rise | 0.1623 | 0.1676 | -5.23 ps | 0.1623 | +0.05 ps | 0.1801 | +12.52 ps |
| largest borrow | l2/D | fall | l2/GATE rise | 0.3478 |  |  | 0.3478 | -0.01 ps | 0.3391 |  |
| segment | dout | rise | l2/D rise | 0.2292 | 0.2312 | -0.84 % | 0.2292 | +0.02 % | 0.2422 | +4.76 % |
| to Q | l2/Q | rise | l2/D rise | 0.1719 | 0.1715 | +0.23 % | 0.1719 | -0.01 % | 0.1831 | +6.77 % |
| segment | dout | fall | l2/D fall | 0.2058 | 0.2088 | -1.42 % | 0.2058 | +0.02 % | 0.2188 | +4.78 % |
| to Q | l2/Q | fall | l2/D fall | 0.1485 | 0.1496 | -0.71 % | 0.1485 | +0.03 % | 0.1604 | +7.21 % |
| whole path | dout | rise | din fall | 0.6707 | 0.6684 | +0.35 % | 0.6707 | +0.01 % | 0.6978 | +4.40 % |
| whole path | dout | fall | din rise | 0.6683 | 0.6682 | +0.03 % | 0.6683 | +0.01 % | 0.6949 | +4.00 % |

| latch D | edge | largest allowed borrow | borrow, calculator | share | borrow, SPICE | share |
|---|---|---|---|---|---|---|
| l1/D | rise | 0.3232 | 0.1937 | 60 % | 0.1967 | 61 % |
| l1/D | fall | 0.3734 | 0.1957 | 52 % | 0.1997 | 53 % |
| l2/D | rise | 0.2956 | 0.1413 | 48 % | 0.1454 | 49 % |
| l2/D | fall | 0.3478 | 0.1623 | 47 % | 0.1676 | 48 % |
