.subckt puf_pchdrv PCH_EN PCH VDDP VSS

* PREDRIVER
xp1 pchb pch_en vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output stage in about 1 ns
xn1 pchb pch_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output stage in about 1 ns

* OUTPUT
xp2 pch pchb vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of 5, drop under 10 mV at 26 uA
xp3 pch pchb vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of 5, drop under 10 mV at 26 uA
xp4 pch pchb vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of 5, drop under 10 mV at 26 uA
xp5 pch pchb vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of 5, drop under 10 mV at 26 uA
xp6 pch pchb vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of 5, drop under 10 mV at 26 uA
xn2 pch pchb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of 2, empties PCH within a few ns
xn3 pch pchb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of 2, empties PCH within a few ns
.ends
