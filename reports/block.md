# Block report: vote_pipeline

Made by `python -m estrel.build block` at commit a26289f30db9 on 2 cores, 2026-12-18 20:48 UTC.

Written by `python -m estrel.build block` (`estrel/block/report.py`) from the flow's own result (`build/block/result.json`, the derate proof of `build/block/sta.log`), only when the block is clean. CI (`tests/test_block.py`, stage 2) makes it again from its own run and compares it with this file line by line, the run line left out: words equal, integers exact, other numbers within 1 % or one unit of their last printed digit.

## Verdict and timing

| item | value |
|---|---|
| verdict | clean |
| block | vote_pipeline, WIDTH=8 |
| constraints | SPEC.md Block sign-off (estrel.block.constraints), corner tt_027C, RC rules rules.openrcx.sky130A.nom.calibre |
| clock period | 5.0000 ns |
| setup WNS | 1.7774 ns |
| shortest period met (period - setup WNS) | 3.2226 ns |
| setup TNS | 0.0000 ns |
| hold WNS | 0.1679 ns |
| hold TNS | 0.0000 ns |
| max_slew violators | 0 |
| max_capacitance violators | 0 |
| max_fanout violators | 0 |
| constraints OpenSTA does not hold as written | 0 |
| derate proof stages off | 0 |
| Estrel instances on estrel_dbl rows | 8 of 8 |

## Derate proof

| item | setup (late) | hold (early) |
|---|---|---|
| path | regb_0/Q -> regerr/D | rega_4/Q -> bit[4].genblk1.v1.vote/A |
| points | 20 | 4 |
| stages | 19 | 3 |
| cell arcs among them | 9 | 1 |
| arrival at the end, derated | 3.0172 ns | 0.8604 ns |
| arrival at the end, plain | 2.8735 ns | 0.9057 ns |
| derated / plain | 1.050000 | 0.950000 |
| derate | 1.05 | 0.95 |
| worst stage deviation | 0.1 fs | 0.0 fs |
| tolerance per stage | 2.0 fs | 2.0 fs |

## Estrel cells (worst slack, ns)

| cell | instances | setup at its data pins | hold at its data pins | setup through its outputs | hold through its outputs |
|---|---|---|---|---|---|
| esmaj3tspc_1 | 3 | 4.1284 | 0.3548 | 3.3872 | 1.2783 |
| esmaj3pl_1 | 3 | 4.1350 | 0.3594 | 2.9988 | 1.5271 |
| esmaj3sa_1 | 2 | 4.4363 | 0.1679 | 3.1044 | 1.4224 |

## Floorplan

| item | value |
|---|---|
| cell area | 1131.08 um2 |
| core | 57.04 x 59.84 um |
| die | 68.08 x 70.72 um |
| widest cell | 14.72 um |

## Instances (routed netlist against the elaborated one)

| item | instances |
|---|---|
| instances (taps and fill left out) | 72 |
| Estrel cells | 8 |
| kit flip-flops (an ff group in the kit Liberty) | 25 |
| other kit cells of the Verilog | 24 |
| inserted by the flow (not in the elaborated netlist) | 15 |
| of the Verilog, removed by the flow | 0 |
| of the Verilog, with another master | 0 |
| elaborated netlist | 57 |

| master | kind | elaborated | routed | inserted by the flow |
|---|---|---|---|---|
| esmaj3pl_1 | Estrel | 3 | 3 | 0 |
| esmaj3sa_1 | Estrel | 2 | 2 | 0 |
| esmaj3tspc_1 | Estrel | 3 | 3 | 0 |
| sky130_fd_sc_hd__clkbuf_2 | kit | 0 | 4 | 4 |
| sky130_fd_sc_hd__dfxtp_1 | kit flip-flop | 25 | 25 | 0 |
| sky130_fd_sc_hd__dlygate4sd3_1 | kit | 0 | 9 | 9 |
| sky130_fd_sc_hd__dlymetal6s2s_1 | kit | 0 | 2 | 2 |
| sky130_fd_sc_hd__or2_1 | kit | 1 | 1 | 0 |
| sky130_fd_sc_hd__or3_1 | kit | 7 | 7 | 0 |
| sky130_fd_sc_hd__xor2_1 | kit | 16 | 16 | 0 |

## DRC and LVS

| item | value |
|---|---|
| DRC, detailed router | 0 |
| DRC, Magic drc(full) | 0 |
| DRC, KLayout (feol, beol, offgrid) | 0 |
| LVS | match |
| LVS top-level instances | 72 |
| LVS circuits compared | 15 |
| LVS circuit pairs | circuit pair 0, circuit pair 1, circuit pair 2, circuit pair 3, sky130_fd_sc_hd__or2_1, sky130_fd_sc_hd__or3_1, sky130_fd_sc_hd__dlygate4sd3_1, sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__xor2_1, esmaj3pl_1, esmaj3sa_1, esmaj3tspc_1, sky130_fd_sc_hd__dlymetal6s2s_1, sky130_fd_sc_hd__clkbuf_2, vote_pipeline |
