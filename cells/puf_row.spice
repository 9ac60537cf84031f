.subckt puf_row PCH FTG VDDC WL BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS

* CELLS
xc0 PCH FTG VDDC WL BL0 BLB0 VDD VSS puf_cell
xc1 PCH FTG VDDC WL BL1 BLB1 VDD VSS puf_cell
xc2 PCH FTG VDDC WL BL2 BLB2 VDD VSS puf_cell
xc3 PCH FTG VDDC WL BL3 BLB3 VDD VSS puf_cell
xc4 PCH FTG VDDC WL BL4 BLB4 VDD VSS puf_cell
xc5 PCH FTG VDDC WL BL5 BLB5 VDD VSS puf_cell
xc6 PCH FTG VDDC WL BL6 BLB6 VDD VSS puf_cell
xc7 PCH FTG VDDC WL BL7 BLB7 VDD VSS puf_cell
xc8 PCH FTG VDDC WL BL8 BLB8 VDD VSS puf_cell
xc9 PCH FTG VDDC WL BL9 BLB9 VDD VSS puf_cell
xc10 PCH FTG VDDC WL BL10 BLB10 VDD VSS puf_cell
xc11 PCH FTG VDDC WL BL11 BLB11 VDD VSS puf_cell
xc12 PCH FTG VDDC WL BL12 BLB12 VDD VSS puf_cell
xc13 PCH FTG VDDC WL BL13 BLB13 VDD VSS puf_cell
xc14 PCH FTG VDDC WL BL14 BLB14 VDD VSS puf_cell
xc15 PCH FTG VDDC WL BL15 BLB15 VDD VSS puf_cell
.ends
