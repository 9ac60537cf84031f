.subckt puf_macro CLK WAKE BIAS_EN EQ HOLD_BL HOLD_BLB PCH_EN STEP0 STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 FOOT_ON RD_EN A0 A1 A2 A3 STANDBY IBIAS WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7 WORD8 WORD9 WORD10 WORD11 WORD12 WORD13 WORD14 WORD15 VDD VSS

* ARRAY
* First in the netlist: ngspice draws mismatch in netlist order, so no periphery
* change moves a cell's draw.
xarr pch ftg vddc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 VDD VSS puf_array

* SUPPLY, BIAS, PRECHARGE AND TILT
xhdr WAKE STEP0 STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7 vddc vddp VDD VSS puf_header
xbias IBIAS BIAS_EN FOOT_ON ftg VDD VSS puf_bias
xpch PCH_EN pch vddp VSS puf_pchdrv
xtilt HOLD_BL HOLD_BLB ftg pch wll vddp VDD VSS puf_tilt

* READ PATH
xdec A0 A1 A2 A3 RD_EN wclk EQ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wll vddp VSS puf_decoder
xpre CLK RD_EN EQ HOLD_BL HOLD_BLB bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vddp VSS puf_blpre
xsclk CLK RD_EN EQ HOLD_BL HOLD_BLB sae wclk vddp VSS puf_senseclk
xsa0 bl0 blb0 sae STANDBY WORD0 vddp VSS puf_sense
xsa1 bl1 blb1 sae STANDBY WORD1 vddp VSS puf_sense
xsa2 bl2 blb2 sae STANDBY WORD2 vddp VSS puf_sense
xsa3 bl3 blb3 sae STANDBY WORD3 vddp VSS puf_sense
xsa4 bl4 blb4 sae STANDBY WORD4 vddp VSS puf_sense
xsa5 bl5 blb5 sae STANDBY WORD5 vddp VSS puf_sense
xsa6 bl6 blb6 sae STANDBY WORD6 vddp VSS puf_sense
xsa7 bl7 blb7 sae STANDBY WORD7 vddp VSS puf_sense
xsa8 bl8 blb8 sae STANDBY WORD8 vddp VSS puf_sense
xsa9 bl9 blb9 sae STANDBY WORD9 vddp VSS puf_sense
xsa10 bl10 blb10 sae STANDBY WORD10 vddp VSS puf_sense
xsa11 bl11 blb11 sae STANDBY WORD11 vddp VSS puf_sense
xsa12 bl12 blb12 sae STANDBY WORD12 vddp VSS puf_sense
xsa13 bl13 blb13 sae STANDBY WORD13 vddp VSS puf_sense
xsa14 bl14 blb14 sae STANDBY WORD14 vddp VSS puf_sense
xsa15 bl15 blb15 sae STANDBY WORD15 vddp VSS puf_sense
.ends
