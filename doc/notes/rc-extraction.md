# RC extraction of the core

CI simulates the drawn core from its C-only extraction, which leaves out the resistance of the
straps from the devices to out_a, out_b, vddpa and vss. The architecture budgets those straps at
0.1 ohm per branch, and finding 3 of the design review showed that the null and the output power
feel them. `make rc` extracts the core with Magic's resistance extraction (extra/core_rc.toml adds
`parasitics = "rc"` to the core's configuration), computes each switch's strap resistance from it
(scripts/strap_resistance.py), and runs the peak, null and phic benches at tt on Magic's RC netlist,
one device per finger with 65,884 resistors.

## Strap resistance

For each output switch, 1 A is drawn evenly from the terminals of its fingers on one net and
returned at that net's port, and the mean voltage of those terminals is the resistance that the
switch sees in series. The ports are the mid-height points of the spines where the labels sit, so
a connection along a whole spine would see less.

| switch | output strap (ohm) | supply strap (ohm) | total (ohm) | device on-resistance, C-only (ohm) |
|---|---|---|---|---|
| branch A pull-up | 0.481 | 0.448 | 0.929 | 1.38 |
| branch A pull-down | 0.587 | 0.586 | 1.172 | 0.86 |
| branch B pull-up | 0.497 | 0.448 | 0.944 | 1.38 |
| branch B pull-down | 0.624 | 0.586 | 1.210 | 0.86 |

The straps are about ten times the 0.1 ohm budget. The largest parts are the met5 output fingers,
2.5 um wide and as long as the array, and the supply spines, which carry the whole supply current to
the mid-height port. The access through the li of each finger's half-strip without met1 adds about
15 ohm a finger, 2 to 10 % of its on-resistance. Two wider layouts were measured: a vss bar over the
driver wells with 16 um supply spines cut the pull-down to 1.06 ohm for 32 fF more on each output,
and output fingers over all six rows cut the pull-up to 0.84 ohm for 128 fF more. Because the
wiring capacitance already exceeds its budget and costs efficiency at phi_c, neither was taken.
Both budgets stand on the pending list.

## Runs on the RC netlist

`make rc` runs the peak, phic and null benches at tt on Magic's RC netlist through extra/rc.toml,
which raises signoff's time-out. Each run settles for 15 cycles instead of 30 (the load fundamental
settles to 0.01 % within 15 cycles at tt, and the settling check of the post script still applied),
and still took about 52 minutes of CPU time. The null bench's deck runs phi = 0 and then phi = 90
degrees, so it was stopped after its phi = 0 run, and its ratio was taken by the post script from
that run and the peak bench's phi = 90 run, which is the same circuit, source and time step.

| figure at tt | C-only extraction | RC extraction | change |
|---|---|---|---|
| output power at 90 deg (dBm) | 17.71 | 17.02 | -0.69 dB |
| drain efficiency at 90 deg (%) | 68.9 | 62.9 | -6.0 points |
| total supply power at peak (mW) | 133.8 | 127.1 | |
| PAE at peak (%) | 44.1 | 39.6 | |
| drain efficiency at phi_c (%) | 41.2 | 41.2 | none |
| output power at phi_c (dBm) | 10.26 | 10.44 | |
| null, 90 deg over 0 deg (dB) | 47.0 | 28.9 | -18.1 dB |
| A to B skew at phi = 0 (ps) | 15.0 | 3.1 | -11.9 ps |
| drain excursion at 90 deg, at the ports (V) | 0.064 | 0.019 | |
| H2, H3, H5 at 90 deg (dBc) | -28.6, -16.0, -22.3 | -21.8, -17.1, -26.4 | |
| H2, H3, H5 at phi_c (dBc) | -21.8, -8.6, -14.7 | -11.8, -11.1, -22.4 | |

Every row at tt still holds on the RC netlist: output power, both efficiencies, total supply power,
the null at tt (null_typ, 25 dB) and the drain excursion. The strap resistance costs 0.7 dB of output
power and 6 points of drain efficiency at peak, and nothing at phi_c, where the currents are smaller.
The straps slow both branches' edges and take 12 ps off the A to B skew, so the lag that gives the
deepest null on the C-only extraction leaves 28.9 dB here. The excursion is read at out_a and out_b,
the ports, which the straps separate from the drains, so the drains themselves swing further than
this figure shows. The second harmonic rises at phi_c, because the straps make each branch's two
edges less alike.

The runs were `signoff sim extra/rc.toml peak null phic --corner tt --samples 0 --at settle_cycles=15
-D core_netlist=build/rc/babrix_core.spice` on the layout of commit 9b36a6a (the same as every later
commit), 2026-12-21, with the null ratio taken as above.

## Lumped estimate

A quick estimate puts the strap resistances of the table in series with the merged switches of the
C-only extraction, one resistor for each switch's output and one for its supply:

| figure | C-only, tt | with straps, tt | C-only, ss_hot | with straps, ss_hot | C-only, ff_cold | with straps, ff_cold |
|---|---|---|---|---|---|---|
| output power at 90 deg (dBm) | 17.71 | 17.21 | 16.06 | 15.62 | 18.16 | 17.71 |
| drain efficiency at 90 deg (%) | 68.9 | 64.3 | 65.9 | 61.9 | 67.5 | 63.3 |
| drain efficiency at phi_c (%) | 41.2 | 41.2 | 36.6 | 36.8 | 39.2 | 39.7 |
| null (dB) | 47.0 | 31.7 | 23.35 | 23.03 | 23.50 | 22.73 |
| A to B skew at phi = 0 (ps) | 15.0 | 6.4 | 17.1 | 9.0 | 13.2 | 5.1 |
| drain excursion at 90 deg (V) | 0.064 | 0.076 | 0.080 | 0.084 | 0.079 | 0.111 |

At tt the estimate gives about two thirds of the changes of the RC netlist (0.50 against 0.69 dB of
power, 8.6 against 11.9 ps of skew). Every binding row that the C-only extraction meets still holds
in it. The straps slow both branches' edges and take 8 to 9 ps off the A to B skew, so the lag that gives the deepest null on the C-only
extraction is short by that much here: null_typ holds at 31.7 dB, but the floors of ss_hot (23.2 dB)
and ff_cold (23.0 dB) are missed by 0.2 and 0.3 dB, and excursion_peak by 11 mV at ff_cold. With a
lag load 1.3 times the present one the estimate gives 48.5 dB at tt, 23.14 dB at ss_hot, 22.83 dB at
ss_cold and 23.41 dB at ff_cold, so the lag would have to be set on the RC extraction, with C_B
centred again, once the straps are final.

`make rc` writes the lumped netlist (scripts/strap_resistance.py with --lump) and runs it with
`signoff sim signoff/babrix.toml peak phic null --corner tt,ss_hot,ff_cold --samples 0 -D
core_netlist=build/rc/lumped.spice`. The figures above are from that run on the layout of commit
9b36a6a, 2026-12-21, and the lag of 1.3 times from the same run on a copy with the larger lag load.
The lumped model is an estimate, not a sign-off netlist.
