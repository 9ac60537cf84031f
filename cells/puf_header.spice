.subckt puf_header WAKE STEP0 STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 VDDC VDDP VDD VSS

* STEP AND WAKE INVERTERS ON VDD
* Long channel on the always-on supply: a minimum-length device leaks nA at ff and 85 C.
* The PMOS are 0.6 um long because the kit's ss bin of w=0.42, l=0.4 to 0.5 leaks 0.5 to
* 1.5 uA when off, where tt and ff leak a few pA.
xis0p s0b STEP0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ gate driver, off-state leakage
xis0n s0b STEP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis1p s1b STEP1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis1n s1b STEP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis2p s2b STEP2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis2n s2b STEP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis3p s3b STEP3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis3n s3b STEP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis4p s4b STEP4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis4n s4b STEP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis5p s5b STEP5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis5n s5b STEP5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis6p s6b STEP6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis6n s6b STEP6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis7p s7b STEP7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis7n s7b STEP7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiwp wakeb WAKE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiwn wakeb WAKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CELL SUPPLY SEGMENTS
* The first steps are weak, so VDDC climbs slowly as each latch takes up its state;
* the wide last steps hold the latched array at full rail.
xs0 VDDC s0b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ weak first step, about 150 kOhm
xs1 VDDC s1b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 VDDC s2b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3 VDDC s3b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs4 VDDC s4b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xs5 VDDC s5b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3     $ with xs6, xs7: the latched array's supply
xs6 VDDC s6b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xs7 VDDC s7b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* CLAMPS
* VDDC stays at VSS until the first step, so P1 and P2 take no part in precharge.
xcc VDDC s0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ discharges the array supply in tens of ns
xcp VDDP wakeb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ collapses VDDP and its decoupling in standby

* PERIPHERY SWITCH
* Eight parallel devices of 5 um recharge the bitlines after a read within a
* nanosecond, so VDDP needs no decoupling of its own.
xp0 VDDP wakeb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1 VDDP wakeb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2 VDDP wakeb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp3 VDDP wakeb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp4 VDDP wakeb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp5 VDDP wakeb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp6 VDDP wakeb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp7 VDDP wakeb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends
