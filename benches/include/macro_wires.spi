* Estimated wire loads of the macro's long nets, at 0.1 fF/um of metal.
* The array is about 80 um wide and 64 um tall: a word line 8 fF, a bitline 6.4 fF,
* PCH, FTG and VDDC 16 rows plus a spine, 135 fF. Hierarchical names reach into xm.
cw_pch xm.pch 0 135f
cw_ftg xm.ftg 0 135f
cw_vddc xm.vddc 0 135f
cw_vddp xm.vddp 0 200f
cw_wl0 xm.wl0 0 8f
cw_wl1 xm.wl1 0 8f
cw_wl2 xm.wl2 0 8f
cw_wl3 xm.wl3 0 8f
cw_wl4 xm.wl4 0 8f
cw_wl5 xm.wl5 0 8f
cw_wl6 xm.wl6 0 8f
cw_wl7 xm.wl7 0 8f
cw_wl8 xm.wl8 0 8f
cw_wl9 xm.wl9 0 8f
cw_wl10 xm.wl10 0 8f
cw_wl11 xm.wl11 0 8f
cw_wl12 xm.wl12 0 8f
cw_wl13 xm.wl13 0 8f
cw_wl14 xm.wl14 0 8f
cw_wl15 xm.wl15 0 8f
cw_bl0 xm.bl0 0 6.4f
cw_blb0 xm.blb0 0 6.4f
cw_bl1 xm.bl1 0 6.4f
cw_blb1 xm.blb1 0 6.4f
cw_bl2 xm.bl2 0 6.4f
cw_blb2 xm.blb2 0 6.4f
cw_bl3 xm.bl3 0 6.4f
cw_blb3 xm.blb3 0 6.4f
cw_bl4 xm.bl4 0 6.4f
cw_blb4 xm.blb4 0 6.4f
cw_bl5 xm.bl5 0 6.4f
cw_blb5 xm.blb5 0 6.4f
cw_bl6 xm.bl6 0 6.4f
cw_blb6 xm.blb6 0 6.4f
cw_bl7 xm.bl7 0 6.4f
cw_blb7 xm.blb7 0 6.4f
cw_bl8 xm.bl8 0 6.4f
cw_blb8 xm.blb8 0 6.4f
cw_bl9 xm.bl9 0 6.4f
cw_blb9 xm.blb9 0 6.4f
cw_bl10 xm.bl10 0 6.4f
cw_blb10 xm.blb10 0 6.4f
cw_bl11 xm.bl11 0 6.4f
cw_blb11 xm.blb11 0 6.4f
cw_bl12 xm.bl12 0 6.4f
cw_blb12 xm.blb12 0 6.4f
cw_bl13 xm.bl13 0 6.4f
cw_blb13 xm.blb13 0 6.4f
cw_bl14 xm.bl14 0 6.4f
cw_blb14 xm.blb14 0 6.4f
cw_bl15 xm.bl15 0 6.4f
cw_blb15 xm.blb15 0 6.4f
cw_sae xm.sae 0 80f
