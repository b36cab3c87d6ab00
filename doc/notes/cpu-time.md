# CPU time

| run | CPU time | wall time | how it was measured |
|---|---|---|---|
| one whole-amplifier run at one phi (peak bench, tt, schematic core of commit 6cfb7cd) | 2.6 s | 2.6 s | `/usr/bin/time ngspice -b run.sp` in the bench's run folder, model loading included |
| one whole-amplifier run at one phi (peak bench, tt, extracted core with merged fingers, commit 1d174e2) | 5.2 s | 5.3 s | the same, on a copy of the run folder with the ngspice settings that signoff uses (`set ngbehavior=hsa`, one thread), 2026-12-21 |
| the same with Magic's RC netlist of the core (1,816 fingers, 65,884 resistors) | about 2 min a cycle | | `signoff sim` of the peak bench at tt for 2 cycles, 264 s in all with the operating point |
| the model bench at one corner (tt, the tree committed as af61656): its block runs, 20 mismatch runs of the drains, the noise deck and one whole-amplifier run at phi_c | 64 s | 65 s | `time signoff sim signoff/babrix.toml model --corner tt --samples 0`, 2026-12-21 |
| whole CI (`.ci/run`: install, 249 tests, layout, extraction, `signoff run` on signoff/babrix.toml with the model bench and signoff/babrix_core.toml, with their planted faults) | 10 min 32 s user, 26 s system | 3 min 27 s on 8 cores | `time env HOME=$(mktemp -d) bash .ci/run` in a fresh clone of commit 93ae3d1 with ../shared beside it, 2026-12-21 |
| whole CI before the model (`.ci/run`: install, 136 tests, layout, extraction, `signoff run` on signoff/babrix.toml and signoff/babrix_core.toml with their planted faults) | 6 min 0 s user, 16 s system | 2 min 33 s on 8 cores | `time env HOME=$(mktemp -d) bash .ci/run` in a fresh clone of commit 2adb313 with ../shared beside it, 2026-12-21 |

The plan budgeted 30 s for one whole-amplifier run. The merged extraction keeps 16 device parts
and 55 capacitors in the core, so a run stays near 5 s, while Magic's RC netlist takes about an hour. The sign-off of signoff/babrix.toml makes 81 whole-amplifier runs (40 of them for the 20
mismatch samples of the null and 4 in the model bench) and 6 more for the two planted faults. The
model bench adds, at each corner, the .ac run of the network, the core bench, seven drain runs, 20
mismatch runs of the drains and the noise deck. signoff/babrix_core.toml adds DRC, LVS, extraction,
six runs of the core bench and the layout fault.

CI takes about a ninth of its 30-minute aim. In the run of commit 93ae3d1 the whole-amplifier
configuration's spec check took 93 s of wall time, its faults 18 s, and the drawn core's DRC,
extraction, LVS, core bench and layout fault about 80 s.
