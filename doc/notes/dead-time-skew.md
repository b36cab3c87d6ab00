# Dead time, branch skew and the lag

The plan set branch A's lag to (R_A + R_B) / X, about 21 ps at tt. The first whole amplifier with that
lag gave a null of 21.2 dB at tt (signoff sim null, tt), with branch A leading by 14.9 ps at the core
outputs.

The cause is the dead time of the split driver. At phi = 0 branch A drives the inductive L_M path and
branch B the capacitive C_B path, so during the dead time the load current pulls A's output towards its
next level early and holds B's back. A's fundamental leads by 13 to 20 ps before any lag, depending on the driver sizes. The null is
deepest with A lagging by 12 to 15 ps at the core outputs, so the drive lag must cover both terms.

Every ps of drive lag also lowers the effective outphasing angle of all other phi by half as much, which
costs efficiency at phi_c and pushes p45_rel_db towards -4 dB at the slow corners. With weak driver
devices (100 and 130 um) and six lag loads on the buffer output, the null at tt was 44 dB but
p45_rel_db reached -4.24 dB at ss_cold.

The fix, found by trials at tt and then checked at the corners:

| change | reason |
|---|---|
| weak driver devices 150 um (pmos-gate pull-down) and 200 um (nmos-gate pull-up) | shorter dead time, less load-dependent edge shift |
| lag buffer doubled to 160/400 um, taper output stage to 44/140 um | sharper core input edges |
| lag load (110/275 um of gate) on the lag buffer's input instead of its output | both branches see the same edge at the core input |

With these branch A's drive lags by 25.7 ps at tt. Without the lag load A leads by 12.8 ps at the core
outputs and the null is 21.9 dB, and with it the null is 45.2 dB at a skew of 12.6 ps, efficiency at phi_c is 41.2 % and
p45_rel_db is -3.24 dB (signoff sim null, phic and am at tt). The worst p45_rel_db over the corners is
-3.58 dB (ss_cold), and the worst efficiency at phi_c is 37.0 % (ss_hot).

The drawn core changed the split driver (xngp turns the output nmos on later) and loads the outputs
with its wiring, so the lag was set again on the extracted core: the lag load is now 140 um and 345 um
of gate, and branch A lags by 15.0 ps at the core outputs at tt with a null of 47.0 dB (the note Null
at the capacitance corners).
