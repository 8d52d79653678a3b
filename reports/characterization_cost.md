# Characterization cost

Made by `python -m estrel.build library` at commit 2d3e6d5d3d79 with estrel/layout/draw.py, estrel/layout/esmaj3pl.py, estrel/layout/esmaj3sa.py changed on 4 cores, 2026-12-18 20:43 UTC.

Simulations: ngspice, models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (section tt; ngspice .spiceinit: set ngbehavior=hsa; set ng_nomodcheck).

CPU-s: the ngspice process's user + system time plus the Python thread's that drove it. Transients: ngspice `tran` runs (a run stopped at its first sign of failure counts as one). Wall: the DUT's session from start to end, its characterization and its check together, beside the other DUTs' sessions. "check": every setup/hold value checked by its bracket (passes at the value at every sensitizing assignment, fails 0.5 ps to the unsafe side at one), as CI checks committed values.

| DUT | corner | setup/hold values | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s | wall (s) |
|---|---|---|---|---|---|---|---|
| esmaj3tspc_1 | tt 27 C | 108 | 1429 | 544 | 498 | 223 | 766 |
| esmaj3pl_1 | tt 27 C | 108 | 1896 | 1798 | 487 | 560 | 2356 |
| esmaj3sa_1 | tt 27 C | 108 | 1199 | 832 | 363 | 296 | 1129 |
| ref_maj3_dfxtp | tt 27 C | 12 | 339 | 159 | 59 | 32 | 191 |

## esmaj3tspc_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 20.9 | – | – |
| setup/hold reference | 39 | 15.7 | 39 | 14.7 |
| setup | 612 | 183.5 | 222 | 88.7 |
| hold | 677 | 305.8 | 237 | 119.9 |
| capacitance | 32 | 6.6 | – | – |
| energy | 14 | 11.3 | – | – |
| total | 1429 | 543.7 | 498 | 223.3 |

## esmaj3pl_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 67.9 | – | – |
| setup/hold reference | 39 | 45.3 | 39 | 44.7 |
| setup | 857 | 692.3 | 222 | 229.1 |
| hold | 899 | 939.3 | 226 | 286.1 |
| capacitance | 32 | 16.1 | – | – |
| energy | 14 | 37.3 | – | – |
| total | 1896 | 1798.2 | 487 | 559.9 |

## esmaj3sa_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 44.1 | – | – |
| setup/hold reference | 39 | 32.4 | 39 | 30.3 |
| setup | 543 | 321.5 | 162 | 118.8 |
| hold | 516 | 400.3 | 162 | 146.5 |
| capacitance | 32 | 10.5 | – | – |
| energy | 14 | 23.4 | – | – |
| total | 1199 | 832.2 | 363 | 295.7 |

## ref_maj3_dfxtp, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 34.6 | – | – |
| setup/hold reference | 13 | 6.6 | 13 | 5.8 |
| setup | 109 | 36.8 | 22 | 11.2 |
| hold | 116 | 50.8 | 24 | 14.9 |
| capacitance | 32 | 10.7 | – | – |
| energy | 14 | 19.0 | – | – |
| total | 339 | 158.7 | 59 | 31.9 |
