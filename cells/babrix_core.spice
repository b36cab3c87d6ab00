* babrix_core: split final drivers and output inverters of both branches
* each branch is four unit slices of 5 um fingers, drawn as one common-centroid row (ABBAABBA)
* junction areas and perimeters are those of the drawn fingers, summed as Magic extracts them

* one slice of one branch
.subckt babrix_core_unit in out pg ng vdd vddpa vss

* pmos-gate driver
* strong pull-up turns the output pmos off first
xpgp pg in vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14 as=15.25 pd=105.6 ps=116.1
* weaker pull-down delays the pmos turn-on; half of xpgp keeps the drain excursion down
xpgn pg in vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7 as=8.25 pd=52.8 ps=63.3

* nmos-gate driver
* strong pull-down turns the output nmos off first
xngn ng in vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.2 as=5.45 pd=31.68 ps=42.18
* weak pull-up, a pmos no wider than xngn, turns the nmos on late and saves shoot-through at phi_c
xngp ng in vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.2 as=5.45 pd=31.68 ps=42.18

* output inverter, a quarter of the branch, drawn as four pmos rows of 30 fingers and two nmos rows of 22
* 2.4 mm and 0.88 mm a branch: the drawn fingers and straps add about 0.75 pF on each output, so the
* switches are 0.7 of the 0.8 ohm sizing, trading conduction loss at peak for drain efficiency at phi_c
xmp out pg vddpa vddpa sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120 ad=84 as=89 pd=633.6 ps=675.6
xmn out ng vss vss sky130_fd_pr__nfet_01v8 w=220 l=0.15 nf=44 ad=30.8 as=33.3 pd=232.32 ps=253.32
.ends babrix_core_unit

* each branch's output pmos on its own rail, so that the supply switching mode can move one branch alone
.subckt babrix_core in_a in_b out_a out_b vdd vddpa_a vddpa_b vss

* branch a
xunit_a1 in_a out_a pg_a ng_a vdd vddpa_a vss babrix_core_unit
xunit_a2 in_a out_a pg_a ng_a vdd vddpa_a vss babrix_core_unit
xunit_a3 in_a out_a pg_a ng_a vdd vddpa_a vss babrix_core_unit
xunit_a4 in_a out_a pg_a ng_a vdd vddpa_a vss babrix_core_unit

* branch b
xunit_b1 in_b out_b pg_b ng_b vdd vddpa_b vss babrix_core_unit
xunit_b2 in_b out_b pg_b ng_b vdd vddpa_b vss babrix_core_unit
xunit_b3 in_b out_b pg_b ng_b vdd vddpa_b vss babrix_core_unit
xunit_b4 in_b out_b pg_b ng_b vdd vddpa_b vss babrix_core_unit
.ends babrix_core
