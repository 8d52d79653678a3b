# Committed setup/hold values checked with the transient step moved

Made by `python tests/cost/step_perturbation.py` at commit 846dc68195a5 with README.md changed on 6 cores, 2026-12-18 01:13 UTC.

Every committed setup/hold value checked by its bracket (passes at the value at every sensitizing assignment, fails 0.5 ps to the unsafe side at one) with the largest transient step (2 ps) moved 0.05 % down and up: a proxy for another host's floating point, which takes another path through ngspice's step control.

| cell | step | values | hold their bracket | wall (s) |
|---|---|---|---|---|
| esmaj3tspc_1 | x 0.9995 | 108 | 108 | 197 |
| esmaj3tspc_1 | x 1.0005 | 108 | 108 | 203 |
| esmaj3pl_1 | x 0.9995 | 108 | 108 | 473 |
| esmaj3pl_1 | x 1.0005 | 108 | 108 | 477 |
| esmaj3sa_1 | x 0.9995 | 108 | 108 | 262 |
| esmaj3sa_1 | x 1.0005 | 108 | 108 | 267 |
