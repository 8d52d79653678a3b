# Characterization cost

Made by `python -m estrel.build library` at commit 8b41beb926b5 +changes on 8 cores, 2026-12-17 21:21 UTC.

CPU-s: the ngspice process's user + system time plus the Python thread's that drove it. Transients: ngspice `tran` runs (a run stopped at its first sign of failure counts as one). "check": every setup/hold value checked by its bracket (passes at the value at every sensitizing assignment, fails 0.5 ps to the unsafe side at one), as CI checks committed values.

| DUT | corner | setup/hold values | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|---|---|
| esmaj3tspc_1 | tt 27 C | 108 | 1362 | 288 | 490 | 114 |
| esmaj3pl_1 | tt 27 C | 108 | 1913 | 993 | 481 | 312 |
| esmaj3sa_1 | tt 27 C | 108 | 1128 | 420 | 363 | 154 |
| ref_maj3_dfxtp | tt 27 C | 12 | 324 | 95 | 59 | 22 |

## esmaj3tspc_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 13.1 | – | – |
| setup/hold reference | 39 | 8.5 | 39 | 7.6 |
| setup | 633 | 103.1 | 214 | 43.4 |
| hold | 589 | 152.8 | 237 | 63.0 |
| capacitance | 32 | 3.8 | – | – |
| energy | 14 | 6.4 | – | – |
| total | 1362 | 287.7 | 490 | 113.9 |

## esmaj3pl_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 39.6 | – | – |
| setup/hold reference | 39 | 26.0 | 39 | 26.5 |
| setup | 959 | 436.4 | 214 | 127.7 |
| hold | 814 | 460.7 | 228 | 157.6 |
| capacitance | 32 | 9.2 | – | – |
| energy | 14 | 21.3 | – | – |
| total | 1913 | 993.2 | 481 | 311.8 |

## esmaj3sa_1, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 55 | 26.6 | – | – |
| setup/hold reference | 39 | 17.8 | 39 | 15.9 |
| setup | 525 | 169.1 | 162 | 61.2 |
| hold | 463 | 187.2 | 162 | 76.9 |
| capacitance | 32 | 6.3 | – | – |
| energy | 14 | 13.2 | – | – |
| total | 1128 | 420.3 | 363 | 154.0 |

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
