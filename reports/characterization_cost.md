# Characterization cost

Made by `python -m estrel.build library` at commit 8aaf312f9b4b with tests/test_committed_views.py changed on 5 cores, 2026-12-17 22:53 UTC.

CPU-s: the ngspice process's user + system time plus the Python thread's that drove it. Transients: ngspice `tran` runs (a run stopped at its first sign of failure counts as one). "check": every setup/hold value checked by its bracket (passes at the value at every sensitizing assignment, fails 0.5 ps to the unsafe side at one), as CI checks committed values.

| DUT | corner | setup/hold values | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|---|---|
| esmaj3tspc_1 | tt 27 C | 108 | 1412 | 334 | 498 | 135 |
| esmaj3pl_1 | tt 27 C | 108 | 1872 | 1039 | 487 | 315 |
| esmaj3sa_1 | tt 27 C | 108 | 1196 | 500 | 363 | 181 |
| ref_maj3_dfxtp | tt 27 C | 12 | 324 | 95 | 59 | 22 |

## esmaj3tspc_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 12.6 | – | – |
| setup/hold reference | 39 | 8.4 | 39 | 9.2 |
| setup | 605 | 96.1 | 222 | 53.4 |
| hold | 667 | 204.3 | 237 | 72.1 |
| capacitance | 32 | 5.0 | – | – |
| energy | 14 | 7.9 | – | – |
| total | 1412 | 334.2 | 498 | 134.6 |

## esmaj3pl_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 40.8 | – | – |
| setup/hold reference | 39 | 26.1 | 39 | 26.7 |
| setup | 863 | 399.1 | 220 | 129.1 |
| hold | 869 | 540.1 | 228 | 159.6 |
| capacitance | 32 | 9.4 | – | – |
| energy | 14 | 23.2 | – | – |
| total | 1872 | 1038.8 | 487 | 315.3 |

## esmaj3sa_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 24.2 | – | – |
| setup/hold reference | 39 | 18.8 | 39 | 19.2 |
| setup | 536 | 179.7 | 162 | 72.2 |
| hold | 520 | 254.2 | 162 | 89.8 |
| capacitance | 32 | 7.8 | – | – |
| energy | 14 | 15.7 | – | – |
| total | 1196 | 500.4 | 363 | 181.1 |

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
