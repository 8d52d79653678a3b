# Characterization cost of a five-input cell (the self-test's DUT)

Made by `python tests/cost/five_input_cost.py` at commit 8aaf312f9b4b with tests/test_committed_views.py changed on 1 cores, 2026-12-17 22:49 UTC.

CPU-s: the ngspice process's user + system time plus the Python thread's that drove it. Transients: ngspice `tran` runs (a run stopped at its first sign of failure counts as one). "check": every setup/hold value checked by its bracket (passes at the value at every sensitizing assignment, fails 0.5 ps to the unsafe side at one), as CI checks committed values.

| DUT | corner | setup/hold values | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|---|---|
| maj5_dfxtp | tt 27 C | 180 | 2797 | 768 | 1443 | 429 |

## maj5_dfxtp, tt 27 C

| figure | characterization: transients | characterization: CPU-s | check: transients | check: CPU-s |
|---|---|---|---|---|
| clock-to-Q and transition | 271 | 62.4 | – | – |
| setup/hold reference | 183 | 45.8 | 183 | 42.1 |
| setup | 1018 | 240.8 | 630 | 164.2 |
| hold | 1071 | 352.8 | 630 | 223.2 |
| capacitance | 192 | 27.4 | – | – |
| energy | 62 | 38.7 | – | – |
| total | 2797 | 767.9 | 1443 | 429.5 |
