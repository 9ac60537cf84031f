.subckt puf_cell PCH FTG VDDC WL BL BLB VDD VSS

* PRECHARGE PAIR
* Minimum size, so their threshold mismatch sets the split (Pelgrom).
xp3 q q PCH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ diode from PCH to Q
xp4 qb qb PCH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ diode from PCH to QB

* CROSS-COUPLED PAIR
* Four times the precharge device's area, so the latch adds little mismatch of its own.
xn1 q qb g VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 qb q g VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 q qb VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 qb q VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FOOTER
* One tenth of the bias replica: 100 nA at the mirrored bias, the read current at FTG = VDD.
xn3 g FTG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ACCESS
* Long channel keeps the access weaker than N1 in series with N3, so a read never flips the cell.
xa1 BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2 BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NODE CAPACITANCE
* About 18 fF on each node keeps the precharge noise well under the mismatch split;
* the plates sit on metal 3 and 4 over the devices.
xcq q VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcqb qb VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
