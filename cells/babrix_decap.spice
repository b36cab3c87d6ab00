* babrix_decap: decoupling between one supply and vss, drawn as 7 columns by 10 rows of unit cells
* each unit cell is a row of 12 gate fingers with one MIM unit above it

.subckt babrix_decap supply vss

* mos capacitance, gate on the supply, source, drain and body on vss
* l = 2 um keeps the array under a thousand fingers, and its channel adds only milliohms at 900 MHz
* source and drain are one net, so Magic gives each finger its junction as drain alone
xmos vss supply vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=3.033 as=0 pd=21.97 ps=0 m=840

* mim units over the fingers, top plate on the supply
xmim supply vss sky130_fd_pr__cap_mim_m3_1 w=25.05 l=20.56 m=70
.ends babrix_decap
