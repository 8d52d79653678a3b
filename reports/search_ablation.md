# What each economy of the setup/hold search saves

Made by `python tests/cost/search_ablation.py` at commit 125bd930e19a on 4 cores, 2026-12-18 03:48 UTC.

Every setup/hold value of esmaj3tspc_1 (every input, setup and hold, D rising and falling, the 3 x 3 table: 108 values) at tt 27 C, searched once per plan in its own ngspice session, the plans side by side. Transients and CPU-s of the search (with its clock-to-Q sizing runs and reference runs), and the wall time of its ngspice session. "largest difference": of a value from the characterizer's.

| plan | transients | CPU-s | wall (s) | x the characterizer's CPU-s | largest difference (ps) |
|---|---|---|---|---|---|
| every economy (the characterizer) | 1329 | 319 | 330 | 1.00 | 0.00 |
| without warm starts | 2564 | 610 | 622 | 1.92 | 0.03 |
| without the worst assignment first | 1852 | 450 | 462 | 1.41 | 0.02 |
| without short windows (long runs only) | 1289 | 415 | 426 | 1.30 | 0.03 |
| without regula falsi (bisection) | 1540 | 354 | 356 | 1.11 | 0.03 |
| plain bisection (no economy) | 3145 | 1056 | 1057 | 3.31 | 0.03 |
