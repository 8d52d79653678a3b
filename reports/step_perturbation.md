# Committed setup/hold values checked with the transient step moved

Made by `python tests/cost/step_perturbation.py` at commit 125bd930e19a on 6 cores, 2026-12-18 03:23 UTC.

Every committed setup/hold value checked by its bracket (passes at the value at every sensitizing assignment, fails 0.5 ps to the unsafe side at one) with the largest transient step (2 ps) moved 0.05 % down and up: a proxy for another host's floating point, which takes another path through ngspice's step control.

| cell | step | values | hold their bracket | CPU-s | wall (s) |
|---|---|---|---|---|---|
| esmaj3tspc_1 | x 0.9995 | 108 | 108 | 146 | 147 |
| esmaj3tspc_1 | x 1.0005 | 108 | 108 | 144 | 145 |
| esmaj3pl_1 | x 0.9995 | 108 | 108 | 355 | 359 |
| esmaj3pl_1 | x 1.0005 | 108 | 108 | 354 | 357 |
| esmaj3sa_1 | x 0.9995 | 108 | 108 | 192 | 192 |
| esmaj3sa_1 | x 1.0005 | 108 | 108 | 192 | 193 |
