.subckt puf_bias IBIAS BIAS_EN FOOT_ON FTG VDD VSS

* STATE DECODE ON VDD
* The PMOS are 0.6 um long because the kit's ss bin of w=0.42, l=0.4 to 0.5 leaks 0.5 to
* 1.5 uA when off, where tt and ff leak a few pA.
xibp enb BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibn enb BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xifp onb FOOT_ON VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xifn onb FOOT_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off = NOR(BIAS_EN, FOOT_ON)
xnrp1 nr1 BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrp2 off FOOT_ON nr1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrn1 off BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrn2 off FOOT_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SERIES SWITCH
* Open in the off and on states, so the pin rises to the source's compliance and
* the bench current never reaches VSS in standby.
xsw IBIAS BIAS_EN rep VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REPLICA, TEN FOOTER UNITS
* Each cell footer mirrors 100 nA of the 1 uA bench current.
xr0 rep rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same size as the cell footer
xr1 rep rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 rep rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3 rep rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4 rep rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr5 rep rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr6 rep rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr7 rep rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr8 rep rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr9 rep rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FTG SWITCHES
xpass rep BIAS_EN FTG VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ joins the replica to FTG in the bias state only
xup FTG onb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ FTG to VDD for latch and read, 1 pF line in a few ns
xdn FTG off VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ FTG to VSS in standby
.ends
