# Characterization cost

Made by `python -m estrel.build library` at commit 1473246fc596 +changes on 8 cores, 2026-12-17 22:01 UTC.

CPU-s: the ngspice process's user + system time plus the Python thread's that drove it. Transients: ngspice `tran` runs (a run stopped at its first sign of failure counts as one). "check": every setup/hold value checked by its bracket (passes at the value at every sensitizing assignment, fails 0.5 ps to the unsafe side at one), as CI checks committed values.

| DUT | corner | setup/hold values | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|---|---|
| esmaj3tspc_1 | tt 27 C | 108 | 1281 | 250 | 498 | 123 |
| esmaj3pl_1 | tt 27 C | 108 | 1764 | 866 | 487 | 287 |
| esmaj3sa_1 | tt 27 C | 108 | 1088 | 387 | 363 | 154 |
| ref_maj3_dfxtp | tt 27 C | 12 | 324 | 95 | 59 | 22 |

## esmaj3tspc_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 11.0 | – | – |
| setup/hold reference | 39 | 7.6 | 39 | 7.7 |
| setup | 552 | 80.1 | 222 | 46.0 |
| hold | 589 | 141.0 | 237 | 69.2 |
| capacitance | 32 | 3.9 | – | – |
| energy | 14 | 6.5 | – | – |
| total | 1281 | 250.1 | 498 | 123.0 |

## esmaj3pl_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 33.5 | – | – |
| setup/hold reference | 39 | 23.4 | 39 | 22.6 |
| setup | 810 | 336.4 | 220 | 112.8 |
| hold | 814 | 442.7 | 228 | 151.2 |
| capacitance | 32 | 9.1 | – | – |
| energy | 14 | 20.6 | – | – |
| total | 1764 | 865.7 | 487 | 286.6 |

## esmaj3sa_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 22.2 | – | – |
| setup/hold reference | 39 | 15.7 | 39 | 15.9 |
| setup | 485 | 139.8 | 162 | 61.4 |
| hold | 463 | 189.2 | 162 | 76.7 |
| capacitance | 32 | 6.3 | – | – |
| energy | 14 | 13.4 | – | – |
| total | 1088 | 386.6 | 363 | 154.0 |

## ref_maj3_dfxtp, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 21.0 | – | – |
| setup/hold reference | 13 | 3.6 | 13 | 4.6 |
| setup | 101 | 20.8 | 22 | 8.3 |
| hold | 109 | 29.7 | 24 | 9.3 |
| capacitance | 32 | 6.7 | – | – |
| energy | 14 | 13.2 | – | – |
| total | 324 | 95.1 | 59 | 22.2 |
