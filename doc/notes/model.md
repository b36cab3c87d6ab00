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
| R_sw of each branch | benches/core.sp, the core bench of signoff/babrix_core.toml | mean of the pull-up and pull-down resistance at 900 MHz from the extracted core, with the lag buffers in place |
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

## What the model leaves out

- Memory. The resonators' bandwidth (f0 / Q, about 64 MHz) is far wider than the 6.4 MHz signal, so
  the model is quasi-static.
- The switching power's dependence on the edge currents, as above.
- Mismatch of the switch resistance. The imbalance comes from the open-circuit drains only.
- Noise of the output switches and supplies, and any noise in the EVM. The noise floor is a separate
  estimate.
- Branch B's own jitter. The noise deck runs branch A's chain, and the floor takes branch B as equal.
