* babrix_rail: one branch's supply switch, vddpa or vddpa_lo onto the branch rail
* sel = 0 selects vddpa (plain outphasing), sel = 1 selects vddpa_lo
.subckt babrix_rail sel rail vddpa vddpa_lo vdd vss

* driver reservoir
* the gate charge of a step (30 to 40 pC) comes from here, so vdd sees only the slow refill; about 54 ohm
xres vdd drv vss sky130_fd_pr__res_high_po w=11.5 l=0.6
* drawn as 40 of the decoupling array's units (12 fingers under one MIM unit each), about 195 pF
xres_mos vss drv vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=3.033 as=0 pd=21.97 ps=0 m=480
xres_mim drv vss sky130_fd_pr__cap_mim_m3_1 w=25.05 l=20.56 m=40

* select buffer
xsel_n1 seln sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_p1 seln sel drv drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel_n2 selp seln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_p2 selp seln drv drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off sensing of each switch gate
* a narrow long nmos puts the first trip point near 1.0 V, where the departing switch stops conducting;
* the arriving gate then takes about 1 ns to reach its own switch's threshold
xsense_hn1 hoff_n g_hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense_hp1 hoff_n g_hi drv drv sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_hn2 hoff hoff_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_hp2 hoff hoff_n drv drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_ln1 loff_n g_lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense_lp1 loff_n g_lo drv drv sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_ln2 loff loff_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_lp2 loff loff_n drv drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* s_hi gate: on only while sel is low and s_lo is off
xnand_hn1 nand_h seln nand_hm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnand_hn2 nand_hm loff vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnand_hp1 nand_h seln drv drv sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnand_hp2 nand_h loff drv drv sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpre_hn on_hi nand_h vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpre_hp on_hi nand_h drv drv sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* strong pull-up turns s_hi off in about 0.3 ns
xgate_hp g_hi on_hi drv drv sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=56 as=61 pd=422.4 ps=464.4
* weak pull-down ramps the gate over about 5 ns, so the rail's charge is drawn gently
xgate_hn g_hi on_hi vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* s_lo gate: on only while sel is high and s_hi is off
xnand_ln1 nand_l selp nand_lm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnand_ln2 nand_lm hoff vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnand_lp1 nand_l selp drv drv sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnand_lp2 nand_l hoff drv drv sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpre_ln on_lo nand_l vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpre_lp on_lo nand_l drv drv sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xgate_lp g_lo on_lo drv drv sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=56 as=61 pd=422.4 ps=464.4
xgate_ln g_lo on_lo vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* switches, 5 um fingers with shared drains
* s_hi: 20 mm, about 0.17 ohm of channel at tt; the rail bumps by the load current through it, which
* adds to the output nmos's drain voltage through the package at ff_cold
xs_hi rail g_hi vddpa vddpa sky130_fd_pr__pfet_01v8 w=20000 l=0.15 nf=4000 ad=2800 as=2805 pd=21120 ps=21162
* s_lo: its n-well on the rail, so that it blocks while the rail is at vddpa
* 14 mm with only vddpa_lo of gate drive gives about 0.5 ohm
xs_lo rail g_lo vddpa_lo rail sky130_fd_pr__pfet_01v8 w=14000 l=0.15 nf=2800 ad=1960 as=1965 pd=14784 ps=14826

.ends babrix_rail
