# RC extraction of the core

CI simulates the drawn core from its C-only extraction, which leaves out the resistance of the
straps from the devices to out_a, out_b, vddpa_a, vddpa_b and vss. Finding 3 of the design review
showed that the null and the output power feel them, and the architecture budgets them at 0.1 ohm
per branch. `make extract` therefore also extracts the core with Magic's resistance extraction
(signoff/babrix_core_rc.toml, which includes the core's configuration and sets `parasitics = "rc"`),
computes each switch's strap resistance from it (scripts/strap_resistance.py), and writes a copy of
the merged C-only netlist with each switch's two strap resistances lumped in series with its ends
(build/merged/babrix_core_lumped.spice). The breakdown of the strap resistance by segment is in the
note The drawn core.

Three sets of runs use the RC extraction:

| runs | command | in CI |
|---|---|---|
| the core bench and core_ron on Magic's RC netlist, at tt, ss_hot and ff_cold | `signoff run signoff/babrix_core_rc.toml` | yes |
| every whole-amplifier bench on the lumped netlist, at the four corners, and the null in 20 mismatch samples | `make lumped` | no |
| peak, null and phic on Magic's RC netlist, one device per finger with its resistor network, at tt | `make rc` | no |

## The lumped netlist

The lumped netlist puts 0.67 to 0.83 ohm in series with each switch (the figures of the drawn-core
note), of which 0.53 to 0.62 ohm is the access through the fingers' diffusion and contacts. It leaves
out how the resistance spreads along the straps and the fingers, so on the first drawn core it gave
about two thirds of the RC netlist's changes at tt.

LUMPED_TABLE

## Runs on the RC netlist

RC_TABLE

## The first drawn core

On the first drawn core the straps measured 0.93 to 1.21 ohm per switch, and Magic's RC netlist at tt
gave 17.02 dBm and 62.9 % at 90 degrees (0.69 dB and 6.0 points below its C-only extraction), 41.2 %
at phi_c (unchanged) and a null of 28.9 dB (from 47.0 dB), with the A to B skew at phi = 0 down from
15.0 to 3.1 ps (`make rc` on the layout of commit 9b36a6a, 2026-12-21). That null combined the null
deck's phi = 0 run with the peak deck's phi = 90 run, because the null run was stopped after phi = 0.
Its lumped netlist gave 15.62 dBm and 61.9 % at ss_hot and missed the three null floors (21.8 dB at
ss_cold) and excursion_peak at ff_cold (0.111 V).
