# Null at the capacitance corners

The null row (at least 25 dB at every corner) is unmet at the three corners that move the MIM
capacitors. Figures on the schematic, from `signoff sim signoff/babrix.toml null --corner
tt,ss_hot,ss_cold,ff_cold --samples 0` on 2026-12-21:

| corner | ratio_db | skew_ps |
|---|---|---|
| tt | 45.23 | 12.6 |
| ss_hot (cap low) | 23.23 | 14.0 |
| ss_cold (cap high) | 22.61 | 9.9 |
| ff_cold (cap low) | 23.04 | 11.3 |

The mismatch run at tt (20 samples) gave 31.9 to 58.6 dB.

## Analysis

At phi = 0 the output is the sum of two terms. The loss term, (R_A + R_B) / X, is real and is cancelled
by branch A's lag. The detuning term comes from the capacitors of both paths. C_B and C_ra move by
+11.5 % and -11 % at the capacitance corners while the inductors do not, and every capacitor's
reactance changes the loop reactance in the same direction, so no passive arrangement cancels it. It
is in quadrature with the loss term, so the lag can't reach it. With no resonator reactance at all the
bound is 24.9 dB.

## Attempts

Each attempt is recorded on its own under doc/attempts (Null: C_B centred between the capacitance
corners; Null: branch A's lag at ss_cold; Null: doubled C_ra), with what was changed, the figures and
the run. None lifts the worst capacitance corner to 25 dB, and the row is recorded as out of reach in
the locked limits.

## With the drawn core

The drawn core changed the output stage and its wiring, so branch A's lag load (now 140 um and 345 um
of gate) and the C_B units (now 22.64 um square, 0.6 % over nominal) were set again on the extracted
core. A larger C_B raises the null at the low capacitance corners and lowers it at the high one, and
this size balances the three floors. `signoff run signoff/babrix.toml` on commit 1d174e2 gives:

| corner | ratio_db | floor | skew_ps |
|---|---|---|---|
| tt | 46.98 | 25 (null_typ) | 15.0 |
| ss_hot (cap low) | 23.35 | 23.2 | 17.1 |
| ss_cold (cap high) | 22.69 | 22.6 | 11.3 |
| ff_cold (cap low) | 23.50 | 23.0 | 13.2 |

The 20 mismatch samples at tt give 30.4 to 50.6 dB. The project's rows null_typ and the three floors
gate the null meanwhile.

## Behind the rail switches

The rail switches of the supply switching mode took about 1 ps of branch A's lag at every corner,
and the null at ss_cold fell to 22.54 dB, under its floor. Branch A's lag load was set again, to 150
um and 365 um of gate, which balances the ss_hot and ss_cold floors (signoff run of commit 4313a04):

| corner | ratio_db | floor | skew_ps |
|---|---|---|---|
| tt | 44.05 | 25 (null_typ) | 16.0 |
| ss_hot (cap low) | 23.27 | 23.2 | 18.3 |
| ss_cold (cap high) | 22.70 | 22.6 | 11.9 |
| ff_cold (cap low) | 23.52 | 23.0 | 14.0 |

The 20 mismatch samples at tt give 29.4 to 49.9 dB.
