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

Every whole-amplifier row on both netlists, at tt, ss_hot, ss_cold and ff_cold:

| figure | row | C-only (signed off) | lumped straps |
|---|---|---|---|
| output power at 90 deg (dBm) | at least 15 | 17.71, 16.06, 16.85, 18.16 | 17.35, 15.75, 16.46, 17.84 |
| drain efficiency at 90 deg (%) | at least 45 | 68.8, 65.7, 71.3, 67.3 | 65.5, 62.9, 67.7, 64.4 |
| drain efficiency at phi_c (%) | at least 35 | 40.9, 36.4, 42.6, 39.1 | 41.0, 36.5, 42.6, 39.5 |
| null (dB) | 25; out of reach | 47.6, 23.34, 22.69, 23.50 | 34.5, 23.20, 22.05, 23.04 |
| null floors at ss_hot, ss_cold, ff_cold (dB) | 23.2, 22.6, 23.0 | met | ss_cold missed |
| null in 20 mismatch samples at tt (dB) | at least 25 | 30.5 to 51.4 | 28.3 to 49.6 |
| A to B skew at phi = 0 (ps) | | 14.8, 16.8, 10.6, 13.1 | 8.6, 10.9, 4.6, 7.2 |
| law error at tt (dB) | at most 1 | 0.17 | 0.07 |
| total supply power at peak, tt (mW) | at most 250 | 134.4 | 131.4 |
| efficiency maximum from phi_c, tt (deg) | 10; out of reach | 20 | 20 |
| power at 45 deg over 90 deg (dB) | -4 to -2 | -3.31, -3.55, -3.70, -3.07 | -3.14, -3.38, -3.50, -2.92 |
| PAE at peak (%), stretch | at least 35 | 43.9, 40.2, 46.3, 41.7 | 41.3, 38.1, 43.5, 39.5 |
| model against transistors at phi_c (dB) | at most 0.5 | 0.07, 0.13, 0.21, 0.03 | 0.08, 0.14, 0.22, 0.03 |
| model EVM after predistortion (%), stretch | at most 3 | 0.001, 0.11, 0.33, 0.31 | 0.02, 0.34, 0.41, 0.34 |
| drain excursion at 90 deg (V) | at most 0.1 | 0.065, 0.083, 0.021, 0.081 | 0.074, 0.085, 0.025, 0.105 |
| drain excursion at phi_c (V) | at most 0.1 | 0.055, 0.063, 0.118, 0.056 | 0.067, 0.070, 0.122, 0.076 |
| output power at 90 deg through the package (dBm) | at least 15 | 17.53, 15.94, 16.75, 17.96 | 17.21, 15.62, 16.34, 17.68 |
| null at tt through the package (dB) | at least 25 | 46.9 | 33.0 |
| largest drain-source voltage through the package (V) | at most 2.08 | 1.861, 1.727, 1.714, 2.079 | 1.867, 1.729, 1.705, 2.088 |
| largest gate-source voltage through the package (V) | at most 2.08 | 1.824, 1.645, 1.650, 2.007 | 1.820, 1.641, 1.650, 2.005 |

The straps cost 0.3 to 0.4 dB of output power and about 3 points of drain efficiency at 90 degrees,
and nothing at phi_c, where the currents are smaller. They slow both branches' edges and take 5 to
6 ps off the A to B skew, so the C-only design's lag leaves 34.5 dB at tt and misses the ss_cold floor.
The output strap carries the load current during the dead time, so the excursion read at the output
ports rises by up to 24 mV, and with it the drain-source voltage through the package at ff_cold. The
rows met on the C-only netlist and missed on the lumped one are the ss_cold null floor, excursion_peak
at ff_cold and package_vds at ff_cold. Setting the lag and C_B again, an earlier nmos turn-on and a
smaller pmos with a longer lag each trade one of these rows for another or for drain efficiency at
phi_c (the three records titled Lumped straps in doc/attempts), so the C-only netlist stays the
signed-off one.

The C-only figures are the sign-off of commit 55adc9b, and the lumped ones `make lumped` on the same
tree, 2026-12-22 (17 min of wall time, 49 min of CPU time, with other runs on the machine).

## Runs on the RC netlist

`make rc` runs the peak, phic and null benches at tt on Magic's RC netlist of the core, 1,732
fingers (84 of them dummies) with 45,827 resistors, through extra/rc.toml, which raises signoff's time-out. Each
run settles for 15 cycles instead of 30 (the load fundamental settles to 0.01 % within 15 cycles at
tt, and the settling check of the post script still applied). The null deck ran both its phi = 0 and
phi = 90 runs.

| figure at tt | C-only (signed off) | lumped straps | RC netlist | RC against C-only |
|---|---|---|---|---|
| output power at 90 deg (dBm) | 17.71 | 17.35 | 17.30 | -0.41 dB |
| drain efficiency at 90 deg (%) | 68.8 | 65.5 | 65.2 | -3.6 points |
| total supply power at peak (mW) | 134.4 | 131.4 | 130.6 | |
| PAE at peak (%) | 43.9 | 41.3 | 41.1 | |
| drain efficiency at phi_c (%) | 40.9 | 41.0 | 42.2 | +1.3 points |
| output power at phi_c (dBm) | 10.26 | 10.25 | 10.45 | |
| null, 90 deg over 0 deg (dB) | 47.6 | 34.5 | 27.5 | |
| A to B skew at phi = 0 (ps) | 14.8 | 8.6 | 1.1 | |
| drain excursion at 90 deg, at the ports (V) | 0.065 | 0.074 | 0.036 | |
| drain excursion at phi_c, at the ports (V) | 0.055 | 0.067 | 0.035 | |
| largest drain-source voltage (V) | 1.865 | 1.874 | 1.836 | |
| H2, H3, H5 at 90 deg (dBc) | -28.3, -16.1, -22.4 | -28.1, -15.8, -22.1 | -26.5, -16.1, -23.1 | |
| H2, H3, H5 at phi_c (dBc) | -21.3, -8.6, -14.7 | -21.2, -8.7, -14.9 | -19.3, -9.1, -15.8 | |

Every row at tt holds on the RC netlist, null_typ (25 dB) among them at 27.5 dB, against 28.9 dB on
the first drawn core's RC netlist. The straps cost 0.41 dB of output power and 3.6 points of drain
efficiency at 90 degrees, against 0.69 dB and 6.0 points on the first drawn core, which misses the
goal of drain efficiency at 90 degrees within 2 points of the C-only figure. Most of the loss is the
access through the fingers' diffusion and contacts, which the redrawn straps can't shorten. The RC
netlist spreads the strap resistance along the fingers and over both edges of each switch, so it
slows the edges more than the lumped netlist does and takes 14 ps off the A to B skew, so branch A
would need about 13 ps more lag for the deepest null at tt, as on the lumped netlist. The excursion is read at out_a and
out_b, the ports, which the straps separate from the drains, so the drains themselves swing further
than this figure shows.

The runs were `make rc` on the layout of commit 13dd96d (the layout of every later commit), on a copy
of that tree, 2026-12-22. The peak and phic runs took 49 min each and the null run 108 min, on one
core each, with other runs on the machine.

## The first drawn core

On the first drawn core the straps measured 0.93 to 1.21 ohm per switch, and Magic's RC netlist at tt
gave 17.02 dBm and 62.9 % at 90 degrees (0.69 dB and 6.0 points below its C-only extraction), 41.2 %
at phi_c (unchanged) and a null of 28.9 dB (from 47.0 dB), with the A to B skew at phi = 0 down from
15.0 to 3.1 ps (`make rc` on the layout of commit 9b36a6a, 2026-12-21). That null combined the null
deck's phi = 0 run with the peak deck's phi = 90 run, because the null run was stopped after phi = 0.
Its lumped netlist gave 15.62 dBm and 61.9 % at ss_hot and missed the three null floors (21.8 dB at
ss_cold) and excursion_peak at ff_cold (0.111 V).
