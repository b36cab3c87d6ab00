# Drain excursion beyond the rails

During the dead time of the split driver neither output device of a branch conducts, and the branch
current moves the drain on its own. Where that current flows against the coming edge, the drain
swings beyond the rail it is leaving before the other device turns on, and the extra voltage adds to
the drain-source stress of the output devices, whose models the kit documents only to 1.95 V. The
peak and phic benches print the largest swing of either drain above vddpa or below vss as
excursion_v, and the project rows excursion_peak and excursion_phic bound it at 0.1 V at every
corner.

At phi = 90 degrees branch B sees a capacitive load (the susceptance of the C_B path is 1/X against
a conductance of 1/R_OUT), so its current leads its voltage by about 22 degrees and works against
both of its edges. At phi_c both branch loads are real, but branch A's lag and the harmonic currents
leave a residual current at the edge, and the dead time is longest at ss_cold, where the thresholds
are highest against the 1.62 V supply. The first design reached 0.158 V at peak (ss_hot) and 0.193 V
at phi_c (ss_cold) on the schematic.

The crossing ss_lowrc (slow devices with low R and C at -40 C and 1.62 V) gives 0.157 V at peak,
above the row, for the same reason. A shorter dead time cuts the swing but lets the output devices conduct together, which costs drain
efficiency at phi_c at the fast corners, and de_phic is a binding row. The present design takes the
pmos turn-on earlier (xpgn at half of xpgp) and the nmos turn-on later (xngp no wider than xngn),
which cuts the excursion and gains efficiency margin at the same time:

| design | excursion at peak, worst (V) | excursion at phi_c, worst (V) | de_phic, worst of the sign-off corners and ff_hot_162_lowrc (%) |
|---|---|---|---|
| first design, schematic (commit 9029bbe) | 0.158 (ss_hot) | 0.193 (ss_cold) | 37.0 (ss_hot, crossings not run) |
| first drawn core | 0.080 (ss_hot) | 0.113 (ss_cold) | 36.5 (ff_hot_162_lowrc) |
| redrawn core | 0.083 (ss_hot) | 0.118 (ss_cold) | 36.35 (ff_hot_162_lowrc) |

With the later nmos turn-on the worst case moved to the other edge: at phi_c and ss_cold branch B's
drain rises 0.118 V above vddpa after its pmos turns off and before its nmos turns on, and at peak and
ss_hot the same edge gives 0.083 V on the redrawn core. excursion_peak is met at the sign-off corners.
excursion_phic stays on the pending list at 0.118 V, because the four recorded
attempts (Drain excursion: shorter dead time on both edges; earlier pmos turn-on only; faster split
driver; dead time set again on the extracted core) reach 0.1 V at ss_cold only by giving up the
efficiency row at phi_c. The figures of the drawn cores are from `make crossings` on their extracted
core (Corner crossings; commit b50f9e5 on 2026-12-21 and commit 95811ba on 2026-12-22), and those of
the first design from `signoff sim signoff/babrix.toml peak phic` on the design of commit 9029bbe on
2026-12-21.

On the merged netlist with each switch's strap resistance lumped in series, the output strap carries
the load current while the drain swings, and the excursion read at the output ports rose by up to
24 mV, to 0.105 V at peak and ff_cold (layout of commit 13dd96d). An earlier nmos turn-on there cut
it by 1 mV only (Lumped straps: earlier nmos turn-on). Read at the output devices' own drain and
supply nodes, behind the straps, as the benches now read any netlist that names them, the lumped
netlist with its drive and input nets gives 0.057 V at peak (ss_hot) and 0.089 V at phi_c (ss_cold),
under both rows, while the C-only netlist, whose devices sit on the ports, gives 0.083 and 0.119 V
(`make lumped` and the sign-off run of commit 9c5ad82; RC extraction of the core). The row stays
judged on the C-only netlist that the sign-off simulates.

A package model on the supply pins changes the picture: the bond wire in vss carries the load's
return current, which no decoupling bypasses, and it adds to the swing (Supply pins through a package).
