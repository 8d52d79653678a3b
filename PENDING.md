# PENDING: what ../shared/SPEC.md asks and is not yet built or met

One row per cell, corner, proof, view, fault and report of the spec that is not there yet.
CI (`make test`) runs the check named by each id (estrel/pending.py), prints what it
measures, and fails if a listed item is now met (remove its row then) or if an unmet check
has no row. Items met today keep their check without a row, so CI fails the day one of them
stops being met; `python -m estrel.pending` prints every check, met or not, and
`python -m estrel.pending --table` the rows of those not met. No release is cut while this
table holds a row.

| id | what | target | measured now |
|---|---|---|---|
| cell:esth211tspc_1 | 2A+B+C>=3, TSPC, drive 1 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esth211sa_1 | 2A+B+C>=3, sense-amplifier, drive 1 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esmaj5tspc_1 | 5-input majority (sum>=3), TSPC, drive 1 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esmaj5pl_1 | 5-input majority (sum>=3), pulsed latch, drive 1 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esmaj5sa_1 | 5-input majority (sum>=3), sense-amplifier, drive 1 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esmaj3tspc_2 | A+B+C>=2, TSPC, drive 2 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esmaj3pl_2 | A+B+C>=2, pulsed latch, drive 2 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esmaj3sa_2 | A+B+C>=2, sense-amplifier, drive 2 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esth211tspc_2 | 2A+B+C>=3, TSPC, drive 2 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esth211sa_2 | 2A+B+C>=3, sense-amplifier, drive 2 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esmaj5tspc_2 | 5-input majority (sum>=3), TSPC, drive 2 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esmaj5pl_2 | 5-input majority (sum>=3), pulsed latch, drive 2 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| cell:esmaj5sa_2 | 5-input majority (sum>=3), sense-amplifier, drive 2 | built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1 | not built |
| corners:esmaj3tspc_1 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 1 of 9 corners |
| corners:esmaj3pl_1 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 1 of 9 corners |
| corners:esmaj3sa_1 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 1 of 9 corners |
| corners:esth211tspc_1 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esth211sa_1 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esmaj5tspc_1 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esmaj5pl_1 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esmaj5sa_1 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esmaj3tspc_2 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esmaj3pl_2 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esmaj3sa_2 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esth211tspc_2 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esth211sa_2 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esmaj5tspc_2 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esmaj5pl_2 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| corners:esmaj5sa_2 | Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V | 9 of 9 corners | 0 of 9 corners |
| tspc-min-clock:esmaj3tspc_1 | TSPC minimum clock frequency in the datasheet | reported (MHz) | not measured |
| tspc-hold-ff125:esmaj3tspc_1 | state kept at ff 125 C with the clock held at the stated limit (datasheet row 'State kept at ff 125 C', ns held; CI measures it again) | held >= half the period at the minimum clock frequency | not measured |
| tspc-min-clock:esth211tspc_1 | TSPC minimum clock frequency in the datasheet | reported (MHz) | esth211tspc_1 not built |
| tspc-hold-ff125:esth211tspc_1 | state kept at ff 125 C with the clock held at the stated limit (datasheet row 'State kept at ff 125 C', ns held; CI measures it again) | held >= half the period at the minimum clock frequency | esth211tspc_1 not built |
| tspc-min-clock:esmaj5tspc_1 | TSPC minimum clock frequency in the datasheet | reported (MHz) | esmaj5tspc_1 not built |
| tspc-hold-ff125:esmaj5tspc_1 | state kept at ff 125 C with the clock held at the stated limit (datasheet row 'State kept at ff 125 C', ns held; CI measures it again) | held >= half the period at the minimum clock frequency | esmaj5tspc_1 not built |
| tspc-min-clock:esmaj3tspc_2 | TSPC minimum clock frequency in the datasheet | reported (MHz) | esmaj3tspc_2 not built |
| tspc-hold-ff125:esmaj3tspc_2 | state kept at ff 125 C with the clock held at the stated limit (datasheet row 'State kept at ff 125 C', ns held; CI measures it again) | held >= half the period at the minimum clock frequency | esmaj3tspc_2 not built |
| tspc-min-clock:esth211tspc_2 | TSPC minimum clock frequency in the datasheet | reported (MHz) | esth211tspc_2 not built |
| tspc-hold-ff125:esth211tspc_2 | state kept at ff 125 C with the clock held at the stated limit (datasheet row 'State kept at ff 125 C', ns held; CI measures it again) | held >= half the period at the minimum clock frequency | esth211tspc_2 not built |
| tspc-min-clock:esmaj5tspc_2 | TSPC minimum clock frequency in the datasheet | reported (MHz) | esmaj5tspc_2 not built |
| tspc-hold-ff125:esmaj5tspc_2 | state kept at ff 125 C with the clock held at the stated limit (datasheet row 'State kept at ff 125 C', ns held; CI measures it again) | held >= half the period at the minimum clock frequency | esmaj5tspc_2 not built |
| pl-pulse:esmaj3pl_1 | pulse wider than the latch write time at ss -40 C and ss 125 C, narrower than the hold budget (fastest driver's clock-to-Q) at ff 125 C | every margin > 0 | margin +59.7 ps at ss (pulse - write, worse corner), -156.1 ps at ff 125 C (budget - pulse) |
| pl-liberty-hold:esmaj3pl_1 | the cell's own Liberty hold at ff 125 C covers its pulse (STA guards the race) | smallest hold >= widest pulse at ff 125 C | no ff 125 C Liberty (pulse 220.1 ps) |
| pl-pulse:esmaj5pl_1 | pulse wider than the latch write time at ss -40 C and ss 125 C, narrower than the hold budget (fastest driver's clock-to-Q) at ff 125 C | every margin > 0 | esmaj5pl_1 not built |
| pl-liberty-hold:esmaj5pl_1 | the cell's own Liberty hold at ff 125 C covers its pulse (STA guards the race) | smallest hold >= widest pulse at ff 125 C | esmaj5pl_1 not built |
| pl-pulse:esmaj3pl_2 | pulse wider than the latch write time at ss -40 C and ss 125 C, narrower than the hold budget (fastest driver's clock-to-Q) at ff 125 C | every margin > 0 | esmaj3pl_2 not built |
| pl-liberty-hold:esmaj3pl_2 | the cell's own Liberty hold at ff 125 C covers its pulse (STA guards the race) | smallest hold >= widest pulse at ff 125 C | esmaj3pl_2 not built |
| pl-pulse:esmaj5pl_2 | pulse wider than the latch write time at ss -40 C and ss 125 C, narrower than the hold budget (fastest driver's clock-to-Q) at ff 125 C | every margin > 0 | esmaj5pl_2 not built |
| pl-liberty-hold:esmaj5pl_2 | the cell's own Liberty hold at ff 125 C covers its pulse (STA guards the race) | smallest hold >= widest pulse at ff 125 C | esmaj5pl_2 not built |
| indep-hold:esmaj3pl_1:B-rise:clk10ps-data1500ps | esmaj3pl_1 hold of B, data rising, at CLK slew 10 ps / data slew 1500 ps holds on the independent bench (the characterizer's frame does not give the worst a running clock gives) | 5 ps inside the committed value passes at every assignment | committed 415.65 ps; the independent bench's runs turn between 420 and 422 ps (stage 3), so 5 ps inside the claim fails |
| sa-mc:esth211sa_1 | mismatch Monte Carlo at the tie boundary (sum T and T-1) at -40, 27 and 125 C | no wrong decision in the stated sample count | esth211sa_1 not built |
| sa-mc:esmaj5sa_1 | mismatch Monte Carlo at the tie boundary (sum T and T-1) at -40, 27 and 125 C | no wrong decision in the stated sample count | esmaj5sa_1 not built |
| sa-mc:esmaj3sa_2 | mismatch Monte Carlo at the tie boundary (sum T and T-1) at -40, 27 and 125 C | no wrong decision in the stated sample count | esmaj3sa_2 not built |
| sa-mc:esth211sa_2 | mismatch Monte Carlo at the tie boundary (sum T and T-1) at -40, 27 and 125 C | no wrong decision in the stated sample count | esth211sa_2 not built |
| sa-mc:esmaj5sa_2 | mismatch Monte Carlo at the tie boundary (sum T and T-1) at -40, 27 and 125 C | no wrong decision in the stated sample count | esmaj5sa_2 not built |
| le-fit:sa | logical-effort fit d = (g h + p) tau of the sa cells at fan-in 3 and 5 (tau, p_inv from an inverter), reports/logical_effort_fit.md | reported | no report, esmaj5sa_1 not built |
| fault-swap:esth211sa_1 | planted fault: A and B swapped on esth211sa_1 caught (A=1,B=0,C=1 flips Q) | CI test test_ab_swap_is_caught[esth211sa_1] | esth211sa_1 not built |
| liberty:corner-files | library Liberty per corner named as the kit's (lib/estrel_tt_027C_1v80.lib, estrel_ss_n40C_1v80.lib ...) | 9 of 9 files | 1 of 9 files |
| liberty:delay-7x7 | delay and transition tables 7x7, input slew 0.01..1.5 ns, load up to the pin's max_capacitance, sized as the kit's dfxtp of the same drive (within 10 %) | every cell of every committed Liberty | 0 of 3 cells (first: esmaj3pl_1 in estrel_tt_027C_1v80.lib: Q cell_rise: 3x3) |
| liberty:internal-power | internal_power tables on CLK (7 slews) and Q (7x7) | every cell of every committed Liberty | 0 of 3 cells (first: esmaj3pl_1 in estrel_tt_027C_1v80.lib: CLK rise_power: scalar) |
| liberty:leakage | leakage_power per input state and cell_leakage_power | every cell of every committed Liberty | 0 of 3 cells (first: esmaj3pl_1 in estrel_tt_027C_1v80.lib: no cell_leakage_power) |
| liberty:min-pulse-width | min_pulse_width on CLK | every cell of every committed Liberty | 0 of 3 cells (first: esmaj3pl_1 in estrel_tt_027C_1v80.lib: no min_pulse_width on CLK) |
| liberty:pin-limits | max_transition on every pin, max_capacitance on outputs | every cell of every committed Liberty | 0 of 3 cells (first: esmaj3pl_1 in estrel_tt_027C_1v80.lib: Q: no max_transition) |
| engine:dask | one job per (cell, process corner) through Dask's distributed.Client (local cluster by default, a scheduler address or dask-jobqueue when named) | estrel/ runs its jobs through distributed.Client | no module of estrel/ runs jobs through distributed.Client |
| check-all | `make check-all`: every committed figure at every corner, report reports/check_all.md with run, figures checked, largest difference, sha256 of every Liberty | every committed Liberty in the report with its current sha256 | no check-all target; no report |
| ci:landing-corners | CI checks every committed figure at tt 27 C for every cell and at ss -40 C and ff 125 C for the central cells | 22 of 22 (cell, corner) pairs | 3 of 22 (cell, corner) pairs |
| ci:share | share of the spec's figures (16 cells x 9 corners) CI checks on every landing | 144 of 144 (cell, corner) sets | 3 of 144 (cell, corner) sets (2.1 %) |
| block:all-cells | block of three 8-bit registers with bitwise voting using every cell | uses 16 of 16 cells | uses 3 of 16 cells |
| block:sim | gate-level simulation of the block exercising every cell's function | a testbench in block/ that a CI test runs, the block using every cell | no testbench in block/ instantiates vote_pipeline |
| block:corners | block placed, routed and timed at tt/ss/ff x -40/27/125 C with nom/max/min RC, setup and hold slack >= 0 at each | 9 of 9 corners (slack per corner not read yet) | 1 of 9 corners (tt_027C) |
| block:kit-liberty | kit cells in the block timed with Liberty from our own bench at the same corners | every Liberty the block's STA reads is ours | kit cells timed with sky130_fd_sc_hd__tt_025C_1v80.lib |
| report:decision | the customer's decision: which style for all blocks from -40 to 125 C, reports/decision.md ('Decision: <style>', every style at every temperature) | reported | no report |
