.subckt puf_array PCH FTG VDDC WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS

* ACTIVE ROWS
xr0 PCH FTG VDDC WL0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr1 PCH FTG VDDC WL1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr2 PCH FTG VDDC WL2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr3 PCH FTG VDDC WL3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr4 PCH FTG VDDC WL4 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr5 PCH FTG VDDC WL5 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr6 PCH FTG VDDC WL6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr7 PCH FTG VDDC WL7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr8 PCH FTG VDDC WL8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr9 PCH FTG VDDC WL9 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr10 PCH FTG VDDC WL10 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr11 PCH FTG VDDC WL11 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr12 PCH FTG VDDC WL12 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr13 PCH FTG VDDC WL13 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr14 PCH FTG VDDC WL14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row
xr15 PCH FTG VDDC WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDD VSS puf_row

* DUMMY RING
* Bodies and wells stay on VDD, every other terminal on VSS, so the ring shares the
* active cells' n-well without joining the supplies.
xdt0 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb0 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt1 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb1 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt2 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb2 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt3 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb3 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt4 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb4 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt5 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb5 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt6 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb6 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt7 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb7 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt8 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb8 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt9 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb9 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt10 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb10 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt11 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb11 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt12 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb12 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt13 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb13 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt14 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb14 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt15 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb15 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt16 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb16 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdt17 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdb17 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl0 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr0 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl1 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr1 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl2 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr2 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl3 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr3 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl4 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr4 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl5 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr5 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl6 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr6 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl7 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr7 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl8 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr8 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl9 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr9 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl10 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr10 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl11 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr11 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl12 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr12 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl13 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr13 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl14 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr14 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdl15 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
xdr15 VSS VSS VSS VSS VSS VSS VDD VSS puf_cell
.ends
