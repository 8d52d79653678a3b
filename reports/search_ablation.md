# What each economy of the setup/hold search saves

Made by `python tests/cost/search_ablation.py` at commit eb8c87793199 +changes on 6 cores, 2026-12-17 22:13 UTC.

Every setup/hold value of esmaj3tspc_1 (every input, setup and hold, D rising and falling, the 3 x 3 table: 108 values) at tt 27 C, searched once per plan in its own ngspice session, the plans side by side. Transients and CPU-s of the search (with its clock-to-Q sizing runs and reference runs). "largest difference": of a value from the characterizer's.

| plan | transients | CPU-s | x the characterizer's CPU-s | largest difference (ps) |
|---|---|---|---|---|
| every economy (the characterizer) | 1180 | 235 | 1.00 | 0.00 |
| without warm starts | 2432 | 462 | 1.96 | 0.02 |
| without the worst assignment first | 1711 | 339 | 1.44 | 0.03 |
| without short windows (long runs only) | 1142 | 315 | 1.34 | 0.03 |
| without regula falsi (bisection) | 1396 | 262 | 1.11 | 0.03 |
| plain bisection (no economy) | 2963 | 811 | 3.44 | 0.03 |
