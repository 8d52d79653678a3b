# PENDING: figures of ../shared/SPEC.md not yet met

One row per figure. CI (`make test`) runs the check named by each id (estrel/pending.py),
prints what it measures, and fails if a listed figure is now met: remove its row then.
No release is cut while this table holds a row.

| id | what | target | measured now |
|---|---|---|---|
| cell:esth211tspc_1 | 2A+B+C>=3, TSPC | built, DRC/LVS/sim clean | not built |
| cell:esth211sa_1 | 2A+B+C>=3, sense-amplifier | built, DRC/LVS/sim clean | not built |
| cell:esmaj5tspc_1 | 5-input majority, TSPC | built, DRC/LVS/sim clean | not built |
| cell:esmaj5pl_1 | 5-input majority, pulsed latch | built, DRC/LVS/sim clean | not built |
| cell:esmaj5sa_1 | 5-input majority, sense-amplifier | built, DRC/LVS/sim clean | not built |
| cells:_2-drives | _2 drive strengths (14 cells in total) | 6 _2 cells | 0 of 6 _2 cells |
| corners:esmaj3tspc_1 | Liberty and proofs at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 1 of 9 corners |
| corners:esmaj3sa_1 | Liberty and proofs at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 1 of 9 corners |
| tspc-min-clock:esmaj3tspc_1 | TSPC minimum clock frequency in the datasheet | reported | not measured |
| tspc-hold-ff125:esmaj3tspc_1 | state survives a clock held at the stated limit, ff 125 C | reported | not measured |
| pl-pulse:esmaj3pl_1 | pulse wider than the latch write time at ss -40 C and ss 125 C, narrower than the hold budget (fastest driver's clock-to-Q) at ff 125 C | every margin > 0 | margin +59.1 ps at ss (pulse - write, worse corner), -155.3 ps at ff 125 C (budget - pulse) |
| le-fit:sa | logical-effort fit d = (g h + p) tau at fan-in 3 and 5 (tau, p_inv measured) | reported | esmaj5sa_1 not built |
| fault-swap:esth211sa_1 | planted fault: A and B swapped on esth211sa_1 caught (A=1,B=0,C=1 flips Q) | reported | esth211sa_1 not built |
| block:all-cells | block of three 8-bit registers with bitwise voting using every cell | uses 14 of 14 cells | uses 3 of 14 cells |
