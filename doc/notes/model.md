# The behavioural model

The model of Babrix (babrix/model.py) predicts what the transistor benches can't run in CI time:
output power, drain efficiency, AM-AM and AM-PM at every phi, the effect of branch imbalance, and a
16-QAM signal through lookup-table predistortion. It takes every parameter from block simulations
that its command bench (`model` in signoff/babrix.toml, babrix/model_bench.py) makes at the corner
being signed off, and one whole-amplifier run at phi_c holds it to the transistors.

## Equations

Each branch is a switched source V_k behind its switch resistance R_sw, at each harmonic k of f0 up
to the ninth. Each path of the combiner is a series impedance Z_A(k) or Z_B(k) into the common node,
which carries the 50 ohm load R_L, so the output is

    V_out(k) = (V_A(k) / (R_swA + Z_A(k)) + V_B(k) / (R_swB + Z_B(k))) / (1 / (R_swA + Z_A(k)) + 1 / (R_swB + Z_B(k)) + 1 / R_L)

and the branch currents out of the drains follow from V_out. Branch A is advanced by phi / (360 f0)
and branch B delayed by the same, and an imbalance delays and scales branch A.

The source of a branch is the drain waveform measured with the drain open, averaged over ten cycles
and kept as two pulses of dv/dt, one around each edge. A current out of the drain at an edge moves
that edge, because it charges the drain during the dead time, so the source is rebuilt with each
pulse shifted by its own edge shift:

    V(k) = (R(k) exp(-j k omega (delay + shift_rise)) + F(k) exp(-j k omega (delay + shift_fall))) / (j k omega)

The shifts come from tables of edge shift against a dc load current, measured on the same drains.
The model reads the branch current at each edge from the solution, looks up the shifts, and repeats
until the shifts move by less than 1e-16 s, with half of each step taken. It converges in 10 to 20
passes at every phi, and a run that has not converged after 200 passes fails.

Supply power is the power that the switched sources deliver, summed over harmonics, plus the vddpa
power that the two output stages draw with their drains open (their own capacitance and crossover
current). Drain efficiency is the fundamental load power over that sum, as the benches take it.

## Parameters

| parameter | deck | what is read |
|---|---|---|
| Z_A(k), Z_B(k) | benches/net.sp, .ac of babrix_net at the nine harmonics | each path driven alone, with the other end and the output grounded, so the corner's MIM values count |
| R_sw of each branch | benches/core.sp, the core bench of signoff/babrix_core.toml, and benches/model_rail.sp | mean of the pull-up and pull-down resistance at 900 MHz from the extracted core, with the lag buffers in place, and half of S_hi's resistance, which is in series with the pull-up |
| open-circuit drains and switching power | benches/drains.sp | both chains (receiver, taper, lag with its load) from one 0 dBm source into the extracted core with its outputs open, 10 cycles after 10 of settling |
| edge shifts | benches/drains.sp | the same with dc loads of -80 to 80 mA on both drains, seven runs |
| imbalance | benches/drains.sp with loaded_runs = 0 | open-circuit drains with the kit's mismatch on, seeds 1 to 20 as in signoff's mismatch samples, against the nominal run |
| noise | benches/noise.sp | each stage's own noise from .noise, referred to the core input through the edge slopes of a transient |

In the drain deck's open-circuit run at tt branch A lags by 33.6 ps, against the 15.0 ps that the
null bench measures between the drains at phi = 0 with the network in place. The difference is the
edge shift. At phi = 0 the branch currents are in quadrature with the drains, so branch A's current
aids both of its edges and branch B's current opposes its edges, and the model's solved shifts at tt
move branch A's edges 3 to 6 ps early and branch B's 2.5 to 5.5 ps late. The same model with its
shift tables set to zero, on the same block runs at tt, puts the null at 31 dB against the
transistors' 47 dB and the output at phi = 6.6 degrees 1.4 dB low, while it agrees within 0.03 dB at
phi_c, where the branch loads are real and the currents at the edges small. With the shift tables
the null comes out at 45.1 dB.

## Agreement with the transistors

The figures below are from the sign-off of commit 55adc9b on 2026-12-22, whose `signoff run
signoff/babrix.toml` ran the model bench and the transistor benches at every corner with the redrawn
core. The table is an excerpt of what `scripts/datasheet_plots.py --table` prints from that run's
folders.

| corner | phi (deg) | output power, transistors (dBm) | model (dBm) | drain efficiency, transistors (%) | model (%) | AM-PM, transistors (deg) | model (deg) |
|---|---|---|---|---|---|---|---|
| tt | 0 | -29.85 | -27.96 | 0.0 | 0.0 |  |  |
| tt | 6.565 | -1.91 | -1.70 | 3.6 | 3.6 | 2.58 | 2.42 |
| tt | 16.565 | 6.24 | 6.35 | 20.9 | 20.1 | 1.02 | 1.07 |
| tt | 26.565 | 10.26 | 10.33 | 40.9 | 38.6 | 0.82 | 0.76 |
| tt | 45 | 14.40 | 14.46 | 61.7 | 59.7 | 0.50 | 0.35 |
| tt | 90 | 17.71 | 17.75 | 68.8 | 67.6 | -0.00 | 0.00 |
| ss_hot | 0 | -7.28 | -7.28 | 1.2 | 1.2 |  |  |
| ss_hot | 26.565 | 8.31 | 8.44 | 36.4 | 33.2 | -7.71 | -7.33 |
| ss_hot | 90 | 16.06 | 16.12 | 65.7 | 65.2 | -0.00 | 0.00 |
| ss_cold | 0 | -5.85 | -6.27 | 1.7 | 1.5 |  |  |
| ss_cold | 26.565 | 9.07 | 9.28 | 42.6 | 38.4 | 7.48 | 9.15 |
| ss_cold | 90 | 16.84 | 16.96 | 71.2 | 67.0 | -0.00 | 0.00 |
| ff_cold | 0 | -5.34 | -5.41 | 1.3 | 1.2 |  |  |
| ff_cold | 26.565 | 11.14 | 11.16 | 39.1 | 37.6 | -7.25 | -7.43 |
| ff_cold | 90 | 18.16 | 18.17 | 67.4 | 67.4 | -0.00 | -0.00 |

Output power agrees within 0.26 dB from phi_c to 90 degrees at every corner, which meets the
specification's 0.5 dB at phi_c, and the null within 1.9 dB at tt and 0.4 dB elsewhere. The worst of
the 20 mismatch samples gives a null of 30.2 dB in the model at tt, against 30.5 dB for the worst
sample of the transistors' null_mismatch row. Drain efficiency comes out 1 to 5 points low, most at
ss_cold, because the switching power is taken with the drains open at every phi, while the load
current at the edges recovers part of the drain charge. The model's efficiency is therefore a lower
bound and binds nothing. On the first drawn core (`.ci/run` of commit 93ae3d1, 2026-12-21) the same
comparison gave agreement within 0.23 dB and a worst mismatch null of 30.1 dB.

## Supply switching mode

At tt the model bench also models the supply switching mode (`--mode-corners tt`), whose transistor
design is shown at typical only. Each branch is modelled on each rail level from its own block runs,
and an amplifier is formed for each of the four level combinations (hi/hi, lo/lo, hi/lo and lo/hi,
branch A first). Hi/hi is plain outphasing. At every corner the plain model now counts S_hi in
series with each pull-up, and model_phic reads 0.07, 0.12, 0.20 and 0.02 dB at tt, ss_hot, ss_cold
and ff_cold (`signoff sim signoff/babrix.toml model` at each corner, commit 6adc842 at tt and
0a8b7d6, which changes only a comment of the model, at the others).

### Equations

A branch on rail level l takes its source and edge shifts from the open-circuit drains at that rail,
its output stage's switching power from its own rail's ammeter in the same run, and the switch
resistance

    R_sw(l) = (R_up(l) + R_rail(l) + R_down) / 2

where R_rail is the on-resistance of S_hi or S_lo, in series with the pull-up only. A combination's
supply power is the sum of each branch's delivered and switching power on its own level.

Each combination c has its own table G_c(phi) and its own lookup table, built as in plain outphasing
but against hi/hi's output at 90 degrees, so that the four tables share one amplitude and phase
reference (the AMO paper's predistortion with one measured curve per combination, Godoy et al.,
section IV). A wanted amplitude A = |s| / peak is made by lo/lo below the low threshold r_1, by the
mixed combination below the high threshold r_2, and by hi/hi above. The thresholds and the order of
the mixed combination are chosen as the AMO paper chooses its levels (section II-B, eq. 3 to 5), by
exhaustive search for the least mean supply power over the signal's amplitude distribution p(A),
with the model's supply power in place of r_k^2 / eta_pa(r_k):

    <P_DC> = sum over regions of the integral of p(A) P_DC,c(A) dA

The search runs on an 80-step grid of each threshold and in both orders.

The signal is carried on a 1.28 GHz grid (16 times the baseband rate). The logic holds a combination
for one 25 ns clock, so each clock takes the combination that reaches the largest amplitude within the
clock and a margin on each side that covers the rail's move and the residual misalignment. Because
unequal rails can't cancel, a clock whose envelope dips under the mixed combination's least output
takes hi/hi. The phases of every sample follow its clock's combination, and each rail moves as the
rail deck measured it, centred on the clock edge plus the residual misalignment delta. With L_a and
L_b the fraction of each rail's way toward vddpa_lo (outside 0 to 1 while the rail floats in the
break before make), the output and the supply power are the bilinear blend of the four combinations
at the commanded drive d and phase correction psi:

    y = sum over c of W_c(L_a, L_b) G_c(d) exp(j (angle(s) + psi)),  W_(lo,lo) = L_a L_b, W_(hi,lo) = (1 - L_a) L_b, ...

The envelope and phase steps of a move are therefore the model's own solutions of the two
combinations, joined along the rail's measured ramp. An amo_step run of the whole amplifier is too
long for the model bench, so the output's own settling after a move is not in the model.

Every rail move costs the energy

    E = C_rail (vddpa - vddpa_lo) vddpa + Q_gate vdd

with C_rail the rail's capacitance with the arriving switch on. The move to vddpa_lo returns no charge
(the load drains the rail while it floats), so counting C_rail there as well is an upper bound. The
average drain efficiency is

    eta_avg = <|y|^2 / (2 R_L)> / (<P_DC> + N E / T)

with N moves over the signal's length T. The drivers' charge comes from vdd, and it is counted in
eta_avg although drain efficiency otherwise takes vddpa and vddpa_lo power alone.

The select-to-rail delay spans 1.73 to 6.01 ns over the corners with the drawn rail switches
(amo_step's rail_delay_lo_ns at ff_cold and rail_delay_hi_ns at ss_cold in the sign-off run of
commit 62d5193). The baseband aligns the phases with the middle of that span, so the model runs the
signal with delta = +2.14 ns and -2.14 ns and prints the worse EVM. EVM and ACPR are taken after the signal returns to the 80 MHz grid through a Kaiser
(beta 10) resampling filter. Before predistortion means the AMO paper's decomposition (section II-A,
eq. 1) with ideal sources on levels 1 and vddpa_lo / vddpa.

### Parameters

| parameter | deck | what is read |
|---|---|---|
| R_up at vddpa_lo | benches/core.sp with the rail at vddpa_lo | the pull-up's resistance with the output pmos's source at vddpa_lo |
| open-circuit drains at vddpa_lo | benches/drains.sp with the rail at vddpa_lo | as at vddpa, with each branch's rail through its own ammeter |
| R_rail of S_hi and S_lo | benches/model_rail.sp | 1 / Re(Y) of the rail at 900 MHz less the load's conductance, babrix_rail alone with the core static on its rail and 24 mA of load |
| the rail's move and Q_gate | benches/model_rail.sp | a transient of the same deck with the select to vddpa_lo at 20 ns and back at 100 ns; vdd's charge over each 80 ns beyond its current before the edge |
| C_rail | benches/rail.sp | the rail bench of the sign-off, with each switch on |

At tt (`signoff sim signoff/babrix.toml model --corner tt` on the tree of commit 4739426, with the
drawn rail switches from their C-only extraction) R_rail is 0.164 ohm for S_hi and 0.499 ohm for
S_lo, R_up rises from 1.38 ohm at vddpa to 2.94 ohm at vddpa_lo, C_rail is 44.4 and 35.3 pF and
Q_gate 47.5 pC to vddpa_lo and 17.2 pC back, so a move costs 124 pJ to vddpa_lo and 79 pJ back. The
rail deck puts the rail's midpoint 1.32 and 3.96 ns after the select edge, against amo_step's 1.97
and 4.35 ns from the clock edge. The C-only extraction leaves out the switches' straps, which the
rail switch's own rows judge (0.299 and 0.673 ohm at tt with them, the note The drawn rail switch).

### Agreement with the transistors

The model bench runs amo_levels and the peak bench on the whole amplifier at the corner, and with its
phi_c run compares all four combinations. Run of `signoff sim signoff/babrix.toml model --corner tt`
on commit 6ed26f2, with the rail switches as schematics; the run on the tree of commit 4739426, with
the drawn switches, gives the same transistor figures and the same model power within 0.01 dB:

| combination | phi | output power, transistors (dBm) | model (dBm) | drain efficiency, transistors (%) | model (%) |
|---|---|---|---|---|---|
| hi/hi | 90 | 17.67 | 17.71 | 68.5 | 67.3 |
| hi/hi | phi_c | 10.15 | 10.22 | 40.4 | 37.9 |
| lo/lo | 90 | 13.61 | 13.83 | 65.2 | 61.9 |
| lo/lo | phi_c | 6.65 | 6.81 | 42.1 | 36.4 |
| hi/lo | 90 | 15.76 | 15.92 | 66.9 | 63.9 |
| hi/lo | phi_c | 9.75 | 9.87 | 50.1 | 42.7 |
| lo/hi | 90 | 15.78 | 15.94 | 64.5 | 64.5 |
| lo/hi | phi_c | 8.52 | 8.68 | 35.1 | 35.7 |

Output power agrees within 0.22 dB (levels_error_db, held to 0.5 dB as at phi_c in plain outphasing).
The model's efficiency is up to 7.4 points low on a rail at vddpa_lo, more than at vddpa, so its
average efficiency in the mode is a lower bound as in plain outphasing.

On the 16-QAM signal (the run on the tree of commit 4739426):

| figure | plain outphasing | supply switching mode |
|---|---|---|
| average drain efficiency (%) | 43.9 | 55.4 |
| the same without the rail moves' energy (%) | | 56.1 |
| thresholds r_1, r_2 (of hi/hi's peak amplitude) | | 0.638, 0.813, branch A high in the mixed combination |
| rail moves, both branches (per us), and their power (mW) | | 3.13, 0.32 |
| EVM after predistortion (%) | 0.0007 | 0.30 |
| ACPR after predistortion (dBc) | -51.9 | -46.1 |
| EVM, ACPR before predistortion (%, dBc) | 0.94, -44.2 | 2.66, -35.2 |

The thresholds land at the tops of lo/lo and hi/lo, where each combination reaches phi = 90 degrees.
The mode's EVM comes from the rails' moves and the 2.14 ns of misalignment, since plain outphasing
through the same fine grid gives 0.0002 %. The datasheet's curves are in model.json under
"amo": efficiency against output power in both modes, the amplitude distribution, each combination's
AM-AM, AM-PM and efficiency, and the spectra before and after predistortion.

### Burst on transistors

The amo_burst bench (babrix/burst.py) builds the same model at the corner and then runs the whole
amplifier with the logic acting through d_cosim, as the step benches do, once in plain outphasing and
once in the mode. The 16 points of 16-QAM are sent once each, in a seeded order, one a 25 ns clock,
scaled so that the corner points sit at 0.9 of hi/hi's peak amplitude. The inner points then take
lo/lo, the edge points hi/lo and the corners hi/hi. Each branch is driven from 50 ohm by a carrier
whose phase steps between points over 1 ns, with the phases from the model's tables of the same run.
The levels enter level_a and level_b one clock ahead of the clock edge that selects them, and each
point starts at that edge plus the logic's clock to output and the rail deck's mean select-to-rail
delay (2.44 ns at tt). Each point is measured over 10 whole cycles in the middle of its clock, and
the drain efficiency over the whole cycles of the 16 clocks from the one-cycle output phasor and the
vddpa and vddpa_lo power. The model's figures for the same points hold each point for one clock and
count its rail moves.

Run of `signoff sim signoff/babrix.toml amo_burst --corner tt` on commit 6ed26f2 (16 min of CPU):

| figure | plain outphasing | supply switching mode |
|---|---|---|
| EVM of the 16 points, transistors (%) | 0.21 | 0.98 |
| EVM, model (%) | 0.0001 | 0.0001 |
| transistors against the model, rms after one complex gain (%) | 0.21 | 0.98 |
| drain efficiency over the burst, transistors (%) | 58.9 | 66.0 |
| the same, model (%) | 57.8 | 59.4 |

The model's own EVM at the points' middles is that of its tables alone, so the difference from the
transistors is the whole of the burst's EVM. Its efficiency is 1.1 points low in plain outphasing and
6.7 points low in the mode, as at the level combinations above.

## Planted fault

The fault tests/faults/resonator_a_slip.patch enters path A's resonator inductor as 5 nH instead of
0.5 nH. The model reads it through the .ac run of babrix_net, and the fault's row, de_phic, catches it
on the transistors. Runs of `signoff sim signoff/babrix.toml model` and `phic` on a copy with the
patch applied (commit af61656 for the model, 7cedc8a for ss_cold's phic run, the same circuits):

| corner | model output power at phi_c, without and with the fault (dBm) | model null with the fault (dB) | transistor drain efficiency at phi_c with the fault (%) |
|---|---|---|---|
| tt | 10.33, 9.12 | 12.2 | 33.7 |
| ss_hot | 8.44, 7.08 | 14.9 | 28.2 |
| ss_cold | not run | not run | 36.2 |
| ff_cold | 11.16, 9.65 | 14.9 | 30.9 |

The model still agrees with the transistors within 0.15 dB at phi_c with the fault in place, because
both see the same network, so model_phic does not catch it, and de_phic does at three corners.

The fault tests/faults/rail_b_on_sel_a.patch wires branch B's rail switch to sel_a in the top cell,
as when branch A's line is copied and its select is not renamed. Both rails then follow branch A's
select, so the transistor runs of hi/lo and lo/hi put both rails on one level while the model solves
the combination asked for, and levels_error_db rises beyond the 0.5 dB of amo_model_levels
(2.33 dB at tt, `signoff sim signoff/babrix.toml model --corner tt` on a copy of the tree of commit
4739426 with the patch applied). Plain outphasing is unchanged.

An earlier fault entered S_lo a tenth as wide in the schematic of babrix_rail, and amo_de_avg caught
it (55.5 % falling to 52.8 % on the schematic switches, commit f440795). Once the rail switch was
drawn, the patched schematic no longer matched its extraction, so that fault could not run, and a
drawn S_lo a tenth as wide does not fit the block's drivers; the wiring slip above replaced it.

## What the model leaves out

- Memory. The resonators' bandwidth (f0 / Q, about 64 MHz) is far wider than the 6.4 MHz signal, so
  the model is quasi-static.
- The switching power's dependence on the edge currents, as above.
- Mismatch of the switch resistance. The imbalance comes from the open-circuit drains only.
- Noise of the output switches and supplies, and any noise in the EVM. The noise floor is a separate
  estimate.
- Branch B's own jitter. The noise deck runs branch A's chain, and the floor takes branch B as equal.
- The rail's float and ramp come from babrix_rail alone with a resistive load, not from the whole
  amplifier, and the supplies are ideal, so the ringing of the package through a transition is not
  in the mode's EVM.
- A large rail switch resistance. The rail switch is taken as a series resistance of the pull-up,
  which holds at 0.5 ohm but leaves the output 1.2 dB high at 5 ohm (the planted fault).
- The mode at the corners other than tt. The model bench models it at tt only, where its transistor
  design is shown.
- The logic's hold. The thresholds come from the amplitude distribution of the samples, while each
  clock takes the largest amplitude within it.
