.subckt puf_senseclk CLK RD_EN EQ HOLD_BL HOLD_BLB SAE WCLK VDDP VSS

* GATE
* d0 = NOT(CLK AND RD_EN OR EQ OR HOLD_BL OR HOLD_BLB). SAE also stays high while EQ empties
* the cells and while a tilt holds a bitline at VSS, so the isolation devices are off and no
* sense latch pulls on a cleared bitline.
xpge pe1 eq vddp vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series with the pair below, d0 rises only as a read ends
xpgh pe2 hold_bl pe1 vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series with xpge
xpghb pe hold_blb pe2 vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series with xpge
xpg d0 clk pe vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, light load
xpgr d0 rd_en pe vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, light load
xng d0 clk ng vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, light load
xngr ng rd_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, light load
xnge d0 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xngh d0 hold_bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xnghb d0 hold_blb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed

* DELAY
* Stages that fall as SAE rises have long NMOS, so the delay tracks the cell's read current.
xpd1 d1 d0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, light load
xnd1 d1 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, light load
xpd2 d2 d1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, light load
xnd2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the word-line pulse and so the bitline split, 230 mV or more
xpd3 d3 d2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, light load
xnd3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, light load
xpd4 d4 d3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, light load
xnd4 d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay on the rising SAE edge
xpd5 sae d4 vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 16 sense amplifiers and the SAE wire
xnd5 sae d4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 16 sense amplifiers and the SAE wire

* WORD-LINE CLOCK
* WCLK = NOR(d0, d3) is high from the clock edge until d3 rises, one stage ahead of SAE, so the
* word line ends as the sense amplifiers fire and the bitlines keep only the split they need.
xpw3 nw d3 vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series drive the decoder's clock gate
xpw0 wclk d0 nw vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ next to the output, switches on the clock edge
xnw0 wclk d0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds WCLK low between reads
xnw3 wclk d3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the word line
.ends
