# Characterization cost

Made by `python -m estrel.build library` at commit 4496ee6fc70d on 8 cores, 2026-12-18 00:59 UTC.

CPU-s: the ngspice process's user + system time plus the Python thread's that drove it. Transients: ngspice `tran` runs (a run stopped at its first sign of failure counts as one). Wall: the DUT's session from start to end, its characterization and its check together, beside the other DUTs' sessions. "check": every setup/hold value checked by its bracket (passes at the value at every sensitizing assignment, fails 0.5 ps to the unsafe side at one), as CI checks committed values.

| DUT | corner | setup/hold values | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s | wall (s) |
|---|---|---|---|---|---|---|---|
| esmaj3tspc_1 | tt 27 C | 108 | 1430 | 361 | 500 | 156 | 521 |
| esmaj3pl_1 | tt 27 C | 108 | 1889 | 1272 | 490 | 429 | 1706 |
| esmaj3sa_1 | tt 27 C | 108 | 1199 | 561 | 363 | 207 | 771 |
| ref_maj3_dfxtp | tt 27 C | 12 | 339 | 100 | 59 | 24 | 124 |

## esmaj3tspc_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 11.9 | – | – |
| setup/hold reference | 39 | 9.7 | 39 | 10.5 |
| setup | 611 | 113.9 | 222 | 63.6 |
| hold | 679 | 211.1 | 239 | 81.6 |
| capacitance | 32 | 5.2 | – | – |
| energy | 14 | 9.1 | – | – |
| total | 1430 | 361.0 | 500 | 155.7 |

## esmaj3pl_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 34.6 | – | – |
| setup/hold reference | 39 | 31.9 | 39 | 33.2 |
| setup | 853 | 496.2 | 225 | 173.2 |
| hold | 896 | 662.0 | 226 | 222.9 |
| capacitance | 32 | 13.5 | – | – |
| energy | 14 | 34.0 | – | – |
| total | 1889 | 1272.3 | 490 | 429.3 |

## esmaj3sa_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 22.7 | – | – |
| setup/hold reference | 39 | 20.2 | 39 | 21.6 |
| setup | 543 | 213.4 | 162 | 83.4 |
| hold | 516 | 278.6 | 162 | 102.3 |
| capacitance | 32 | 7.6 | – | – |
| energy | 14 | 18.5 | – | – |
| total | 1199 | 561.0 | 363 | 207.3 |

## ref_maj3_dfxtp, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 20.2 | – | – |
| setup/hold reference | 13 | 3.5 | 13 | 4.3 |
| setup | 109 | 21.0 | 22 | 8.6 |
| hold | 116 | 30.8 | 24 | 11.5 |
| capacitance | 32 | 8.8 | – | – |
| energy | 14 | 15.3 | – | – |
| total | 339 | 99.6 | 59 | 24.3 |
