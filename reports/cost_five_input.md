# Characterization cost of a five-input cell (the self-test's DUT)

Made by `python tests/cost/five_input_cost.py` at commit 125bd930e19a on 1 cores, 2026-12-18 03:40 UTC.

CPU-s: the ngspice process's user + system time plus the Python thread's that drove it. Transients: ngspice `tran` runs (a run stopped at its first sign of failure counts as one). Wall: the DUT's session from start to end, its characterization and its check together, beside the other DUTs' sessions. "check": every setup/hold value checked by its bracket (passes at the value at every sensitizing assignment, fails 0.5 ps to the unsafe side at one), as CI checks committed values.

| DUT | corner | setup/hold values | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s | wall (s) |
|---|---|---|---|---|---|---|---|
| maj5_dfxtp | tt 27 C | 180 | 2786 | 814 | 1443 | 508 | 1323 |

## maj5_dfxtp, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 271 | 61.6 | – | – |
| setup/hold reference | 183 | 52.6 | 183 | 52.7 |
| setup | 1010 | 265.9 | 630 | 200.3 |
| hold | 1068 | 373.7 | 630 | 255.5 |
| capacitance | 192 | 25.3 | – | – |
| energy | 62 | 34.5 | – | – |
| total | 2786 | 813.6 | 1443 | 508.5 |
