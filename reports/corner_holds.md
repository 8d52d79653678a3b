# Setup and hold at the timed stimuli's slews, at tt and at the ss and ff corners

Made by `python tests/cost/corner_holds.py` on the tree of commit 631b0f6 with issue 31's changes to estrel/signoff/stimulus.py not yet committed (the constraint search and the characterizer unchanged), on 2 cores (taskset -c 1,7, other jobs on the machine's other cores), 2026-12-18 18:43 to 19:06 UTC.

Simulations: ngspice, models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (section tt, ss and ff; ngspice .spiceinit: set ngbehavior=hsa; set ng_nomodcheck).

Each pin's setup and hold, data rising and falling, searched by the characterizer (estrel.signoff.constraint: 10 % push-out, Q still right at the next edge, every sensitizing assignment) at CLK and data slew 50 ps (20-80 %), 5 fF on Q: the slews of the post-layout timed stimuli (estrel.signoff.sim.stimulus_check), on each cell rebuilt from source and extracted by Magic.  "Liberty" is the figure the stimuli take from the committed tt 27 C Liberty (estrel.signoff.stimulus.liberty_worst: the worst over the table points around the stimulus' slews, which the window takes as at least 0); "worst" the worst over pins and edges; "/ Liberty": the worst over the Liberty figure where that is positive; ps.

| cell | corner | worst setup | worst hold | Liberty setup | Liberty hold | setup / Liberty | hold / Liberty | CPU-s |
|---|---|---|---|---|---|---|---|---|
| esmaj3tspc_1 | tt 27 C | 370.8 | -73.5 | 528.6 | 20.7 | 0.702 | -3.560 | 117 |
| esmaj3tspc_1 | ss -40 C | 535.6 | -102.4 | 528.6 | 20.7 | 1.013 | -4.958 | 123 |
| esmaj3tspc_1 | ss 125 C | 441.8 | -96.2 | 528.6 | 20.7 | 0.836 | -4.658 | 107 |
| esmaj3tspc_1 | ff -40 C | 306.0 | -56.1 | 528.6 | 20.7 | 0.579 | -2.715 | 110 |
| esmaj3tspc_1 | ff 125 C | 272.2 | -57.7 | 528.6 | 20.7 | 0.515 | -2.793 | 94 |
| esmaj3pl_1 | tt 27 C | -229.8 | 451.7 | -214.5 | 534.0 | - | 0.846 | 263 |
| esmaj3pl_1 | ss -40 C | -275.2 | 592.0 | -214.5 | 534.0 | - | 1.109 | 325 |
| esmaj3pl_1 | ss 125 C | -289.8 | 571.7 | -214.5 | 534.0 | - | 1.071 | 295 |
| esmaj3pl_1 | ff -40 C | -176.0 | 363.0 | -214.5 | 534.0 | - | 0.680 | 256 |
| esmaj3pl_1 | ff 125 C | -190.4 | 364.7 | -214.5 | 534.0 | - | 0.683 | 266 |
| esmaj3sa_1 | tt 27 C | -9.8 | 97.7 | 14.0 | 137.3 | -0.697 | 0.712 | 126 |
| esmaj3sa_1 | ss -40 C | -9.0 | 104.1 | 14.0 | 137.3 | -0.644 | 0.758 | 123 |
| esmaj3sa_1 | ss 125 C | -19.6 | 129.7 | 14.0 | 137.3 | -1.398 | 0.944 | 140 |
| esmaj3sa_1 | ff -40 C | -3.8 | 77.1 | 14.0 | 137.3 | -0.270 | 0.561 | 114 |
| esmaj3sa_1 | ff 125 C | -10.8 | 88.9 | 14.0 | 137.3 | -0.773 | 0.647 | 125 |

The largest ratio: 1.109 (esmaj3pl_1 hold, ss -40 C).  Where the Liberty figure is at most 0 (the window takes 0), the largest measured is -176.0 ps (esmaj3pl_1 setup, ff -40 C).  estrel.signoff.stimulus.CORNER_SCALE, the widening of every cell's window for the post-layout check, is 1.25.

Every value (ps):

| cell | corner | setup A rise | setup A fall | setup B rise | setup B fall | setup C rise | setup C fall | hold A rise | hold A fall | hold B rise | hold B fall | hold C rise | hold C fall |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| esmaj3tspc_1 | tt 27 C | 124.6 | 364.3 | 123.8 | 370.8 | 114.4 | 335.2 | -78.2 | -282.9 | -84.9 | -314.8 | -73.5 | -271.1 |
| esmaj3tspc_1 | ss -40 C | 160.4 | 529.9 | 161.6 | 535.6 | 150.3 | 486.7 | -108.2 | -408.1 | -112.7 | -457.5 | -102.4 | -394.6 |
| esmaj3tspc_1 | ss 125 C | 175.7 | 434.1 | 174.0 | 441.8 | 158.3 | 399.9 | -103.6 | -338.4 | -117.6 | -372.6 | -96.2 | -325.5 |
| esmaj3tspc_1 | ff -40 C | 93.1 | 300.0 | 92.3 | 306.0 | 86.3 | 276.5 | -59.5 | -234.7 | -63.4 | -261.6 | -56.1 | -223.5 |
| esmaj3tspc_1 | ff 125 C | 103.7 | 266.8 | 100.4 | 272.2 | 93.1 | 245.6 | -61.7 | -211.6 | -69.6 | -230.6 | -57.7 | -199.3 |
| esmaj3pl_1 | tt 27 C | -272.6 | -249.9 | -270.6 | -229.8 | -286.9 | -264.7 | 448.1 | 396.0 | 440.9 | 381.1 | 451.7 | 413.5 |
| esmaj3pl_1 | ss -40 C | -356.2 | -297.4 | -355.5 | -275.2 | -371.7 | -318.5 | 588.9 | 495.6 | 578.2 | 477.6 | 592.0 | 520.0 |
| esmaj3pl_1 | ss 125 C | -367.6 | -311.8 | -368.2 | -289.8 | -389.3 | -325.0 | 567.6 | 495.7 | 548.5 | 487.1 | 571.7 | 528.1 |
| esmaj3pl_1 | ff -40 C | -214.5 | -191.7 | -211.6 | -176.0 | -223.8 | -206.6 | 361.1 | 316.1 | 356.6 | 302.6 | 363.0 | 329.3 |
| esmaj3pl_1 | ff 125 C | -220.7 | -208.8 | -218.1 | -190.4 | -233.7 | -222.0 | 361.8 | 326.6 | 354.5 | 313.6 | 364.7 | 340.9 |
| esmaj3sa_1 | tt 27 C | -9.8 | -38.7 | -9.8 | -38.8 | -10.2 | -39.4 | 50.9 | 97.1 | 50.8 | 97.3 | 51.3 | 97.7 |
| esmaj3sa_1 | ss -40 C | -9.0 | -41.5 | -9.1 | -41.7 | -9.4 | -42.2 | 54.3 | 103.5 | 54.2 | 103.7 | 54.7 | 104.1 |
| esmaj3sa_1 | ss 125 C | -19.6 | -49.4 | -19.6 | -49.5 | -20.1 | -50.4 | 75.7 | 128.6 | 75.5 | 128.9 | 76.2 | 129.7 |
| esmaj3sa_1 | ff -40 C | -3.8 | -31.9 | -3.8 | -32.0 | -4.1 | -32.4 | 35.3 | 76.7 | 35.3 | 76.8 | 35.6 | 77.1 |
| esmaj3sa_1 | ff 125 C | -10.8 | -36.7 | -10.8 | -36.8 | -11.2 | -37.4 | 47.1 | 88.2 | 47.1 | 88.4 | 47.5 | 88.9 |

CPU-s in all: 2582.
