* babrix_core: split final drivers and output inverters of both branches
* each branch is four unit slices, placed as a common-centroid array (ABBA over BAAB)

* one slice of one branch
.subckt babrix_core_unit in out pg ng vdd vddpa vss

* pmos-gate driver
* strong pull-up turns the output pmos off first
xpgp pg in vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
* weaker pull-down delays the pmos turn-on; 200 um a branch trades drain excursion against shoot-through
xpgn pg in vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* nmos-gate driver
* strong pull-down turns the output nmos off first
xngn ng in vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* weak pull-up delays the nmos turn-on
xngp ng in vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* output inverter, a quarter of the branch
* 3.4 mm and 1.26 mm a branch, at wp/wn near 2.7 for the least drain capacitance at 0.8 ohm
xmp out pg vddpa vddpa sky130_fd_pr__pfet_01v8 w=850 l=0.15 nf=170 ad=123.2 as=124.7 pd=899.3 ps=909.9
xmn out ng vss vss sky130_fd_pr__nfet_01v8 w=315 l=0.15 nf=63 ad=46.4 as=46.4 pd=338.6 ps=338.6
.ends babrix_core_unit

.subckt babrix_core in_a in_b out_a out_b vdd vddpa vss

* branch a
xunit_a1 in_a out_a pg_a ng_a vdd vddpa vss babrix_core_unit
xunit_a2 in_a out_a pg_a ng_a vdd vddpa vss babrix_core_unit
xunit_a3 in_a out_a pg_a ng_a vdd vddpa vss babrix_core_unit
xunit_a4 in_a out_a pg_a ng_a vdd vddpa vss babrix_core_unit

* branch b
xunit_b1 in_b out_b pg_b ng_b vdd vddpa vss babrix_core_unit
xunit_b2 in_b out_b pg_b ng_b vdd vddpa vss babrix_core_unit
xunit_b3 in_b out_b pg_b ng_b vdd vddpa vss babrix_core_unit
xunit_b4 in_b out_b pg_b ng_b vdd vddpa vss babrix_core_unit

* estimated wire loads, removed once the core is drawn
cw_out_a out_a vss 0.3p
cw_out_b out_b vss 0.3p
cw_pg_a pg_a vss 0.15p
cw_pg_b pg_b vss 0.15p
cw_ng_a ng_a vss 0.1p
cw_ng_b ng_b vss 0.1p
cw_in_a in_a vss 0.05p
cw_in_b in_b vss 0.05p
.ends babrix_core
