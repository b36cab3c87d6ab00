# CPU time

| run | CPU time | wall time | how it was measured |
|---|---|---|---|
| one whole-amplifier run at one phi (peak bench, tt, schematic core of commit 6cfb7cd) | 2.6 s | 2.6 s | `/usr/bin/time ngspice -b run.sp` in the bench's run folder, model loading included |
| one whole-amplifier run at one phi (peak bench, tt, extracted core with merged fingers, commit 1d174e2) | 5.2 s | 5.3 s | the same, on a copy of the run folder with the ngspice settings that signoff uses (`set ngbehavior=hsa`, one thread), 2026-12-21 |
| one whole-amplifier run at one phi (peak bench, tt, redrawn core and both decoupling arrays merged, commit 1714437) | 11.5 s | 11.7 s | `/usr/bin/time ngspice -b run.sp` on a copy of the run folder of the `.ci/run` below, with signoff's ngspice settings, on an idle machine, 2026-12-22 |
| one package run (package_peak, tt, 110 cycles, the same netlists) | 27.6 s | 27.7 s | the same |
| the same with Magic's RC netlist of the core (1,816 fingers, 65,884 resistors) | about 2 min a cycle | | `signoff sim` of the peak bench at tt for 2 cycles, 264 s in all with the operating point |
| the model bench at one corner (tt, the tree committed as af61656): its block runs, 20 mismatch runs of the drains, the noise deck and one whole-amplifier run at phi_c | 64 s | 65 s | `time signoff sim signoff/babrix.toml model --corner tt --samples 0`, 2026-12-21 |
| one supply switching step run (amo_step, tt, 262.5 ns with the logic in Icarus through d_cosim, 79,476 time points) | 202 s of analysis | 3 min 30 s | `rusage` in a copy of the run folder of `signoff sim` with signoff's ngspice settings, commit 4313a04's tree, 2026-12-22 |
| whole CI (`.ci/run`: install, 384 tests, layout, extraction, and `signoff run` on the four configurations side by side, with the supply switching mode's benches and three planted faults in signoff/babrix.toml) | 85 min 56 s user, 1 min 8 s system | 17 min 37 s on 8 cores | `.ci/run` with an empty HOME in a fresh clone of commit 4313a04 with ../shared beside it, 2026-12-22 |
| whole CI (`.ci/run`: install, 348 tests, layout of both blocks, both extractions of the core with the lumped netlists, the array's RC extraction, the loop estimate, and `signoff run` on the four configurations side by side, with their planted faults) | 54 min 42 s user, 58 s system | 14 min 9 s on 8 cores | `.ci/run` with an empty HOME in a fresh clone of commit 9c5ad82 with ../shared beside it, 2026-12-22 |
| whole CI (`.ci/run`: install, 308 tests, layout of both blocks, both extractions of the core, the array's RC extraction, the loop estimate, and `signoff run` on the four configurations side by side, with their planted faults) | 81 min 18 s user, 1 min 23 s system | 18 min 19 s on 8 cores | `time env HOME=$(mktemp -d) bash .ci/run` in a fresh clone of commit 1714437 with ../shared beside it, 2026-12-22 |
| whole CI (`.ci/run`: install, 249 tests, layout, extraction, `signoff run` on signoff/babrix.toml with the model bench and signoff/babrix_core.toml, with their planted faults) | 10 min 32 s user, 26 s system | 3 min 27 s on 8 cores | `time env HOME=$(mktemp -d) bash .ci/run` in a fresh clone of commit 93ae3d1 with ../shared beside it, 2026-12-21 |
| whole CI before the model (`.ci/run`: install, 136 tests, layout, extraction, `signoff run` on signoff/babrix.toml and signoff/babrix_core.toml with their planted faults) | 6 min 0 s user, 16 s system | 2 min 33 s on 8 cores | `time env HOME=$(mktemp -d) bash .ci/run` in a fresh clone of commit 2adb313 with ../shared beside it, 2026-12-21 |

The plan budgeted 30 s for one whole-amplifier run. The merged extraction keeps 16 device parts and
66 capacitors in the core and 17 device parts and one MIM instance in each decoupling array, so a run
takes about 12 s, against 5 s before the arrays were in the top cell, while Magic's RC netlist of the
core takes about 50 minutes a run at 15 settling cycles (RC extraction of the core). The sign-off of
signoff/babrix.toml makes 87 whole-amplifier runs (40 of them for the 20 mismatch samples of the null,
6 through the package and 4 in the model bench) and 6 more for the two planted faults. The null
benches settle for 60 cycles and the package benches for 100. The model bench adds, at each corner,
the .ac run of the network, the core bench, seven drain runs, 20 mismatch runs of the drains and the
noise deck. signoff/babrix_core.toml adds DRC, LVS, extraction, three runs of the core bench and the
layout fault, signoff/babrix_core_rc.toml the same on the RC extraction (the core bench takes about
3 minutes a corner there), and signoff/babrix_decap.toml DRC, LVS, the array's RC extraction (about
4 minutes) and three runs of its bench.

The step benches of the supply switching mode run the logic in Icarus, which ngspice starts once
a process, so each is one tran of 262.5 ns with no separate operating point; a step run costs about
1.8 times a plain run a time point, for the bridge's handoff each step, and about 3.5 minutes at
one corner. signoff runs a bench only at the corners of its rows, so amo_step_one, package_step and
rail, which have none, run in `make transitions` only.

`make signoff` runs the four configurations side by side after `make extract`, which takes about 4
min 30 s on its own. CI took 14 min 9 s of its 30-minute aim on 8 cores in its last run (commit
9c5ad82) and 18 min 19 s in the run described below (commit 1714437). In that run the longest checks
were the whole-amplifier configuration's spec check (548 s), the RC configuration's spec check (591
s), and the array's spec check (461 s) after its RC extraction (401 s).

The mode's corners, its drawn switches, its flow and its model add to that. In the sign-off run of
commit 62d5193 the whole-amplifier configuration's spec check took 1822 s: amo_step, amo_levels and
package_step run at all four corners, null_lo in 20 mismatch samples at tt, the model bench at tt
about 5.5 minutes of CPU with the mode (about 3 minutes at the other corners), amo_burst about 16
minutes of CPU in one process, and amo_flow about 2.5 minutes of wall time for the stock flow and
both timing runs. signoff/babrix_rail.toml takes about 3 minutes (DRC, LVS, its RC extraction and
three operating points on the lumped netlist), and `make extract` gains about 10 minutes for the
rail switch's C-only and RC extractions. An operating point on Magic's full RC netlist of the rail
switch (7,500 fingers, 230,000 resistors) had not finished after 30 minutes and took 6.4 GB, so the
rail switch's rows read the lumped netlist (the note The drawn rail switch).
