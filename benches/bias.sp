* Bias block bench: supply and pin currents in the bias, on and off states

* SUPPLIES
* vdd feeds the block alone; the bias current comes through a PMOS mirror on its
* own supply, so the pin's current in each state is measured on vref.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 {vdd}
iref ibias_ref 0 {ibias}
vpin ibias_m ibias 0                      $ pin current meter
xmref ibias_ref ibias_ref vref vref sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout ibias_m ibias_ref vref vref sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STATES
* bias from 0.1 us to 2 us, on from 2 us to 3 us, off from 3 us to 5 us.
vbias_s bias_en_s 0 pwl(0 0 0.1u 0 0.1002u {vdd} 2u {vdd} 2.0002u 0)
vfoot_s foot_on_s 0 pwl(0 0 2u 0 2.0002u {vdd} 3u {vdd} 3.0002u 0)
xbb bias_en_s 0 0 vddl vddl bias_en sky130_fd_sc_hd__buf_2
xbf foot_on_s 0 0 vddl vddl foot_on sky130_fd_sc_hd__buf_2

* BLOCK AND ITS LOAD
* 256 footer gates and the FTG wire, as in the array. Only FTG of the two wire
* blocks is used; their other lines are grounded at both ends.
xbias ibias bias_en foot_on ftg vdd 0 puf_bias
.include benches/include/footer_load.spi
.include benches/include/wire_loads.spi
xwa 0 ftg 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 puf_array_wires
xwp 0 ftg 0 0 0 0 0 0 0 0 0 0 0 puf_periphery_wires

.tran 5n 5u

.control
set noaskquit
save i(vdd) i(vpin) i(vfoot_drain) v(ftg)
run
meas tran i_vdd_bias avg i(vdd) from=1.5u to=2u
meas tran i_vdd_on avg i(vdd) from=2.5u to=3u
meas tran i_vdd_off avg i(vdd) from=4.5u to=5u
meas tran i_pin_off avg i(vpin) from=4.5u to=5u
meas tran i_pin_on avg i(vpin) from=2.5u to=3u
meas tran ftg_bias find v(ftg) at=2u
meas tran i_foot_bias avg i(vfoot_drain) from=1.5u to=2u
meas tran ftg_on find v(ftg) at=3u
meas tran ftg_off find v(ftg) at=5u
let bias_state_na = -1e9 * i_vdd_bias
let on_state_na = -1e9 * i_vdd_on
let off_state_na = -1e9 * i_vdd_off
let off_pin_na = 1e9 * i_pin_off
let on_pin_na = 1e9 * i_pin_on
let footer_na = -1e9 * i_foot_bias / 256
echo "bias_state_na = $&bias_state_na"
echo "on_state_na = $&on_state_na"
echo "off_state_na = $&off_state_na"
echo "off_pin_na = $&off_pin_na"
echo "on_pin_na = $&on_pin_na"
echo "ftg_bias_v = $&ftg_bias"
echo "footer_na = $&footer_na"
echo "ftg_on_v = $&ftg_on"
echo "ftg_off_v = $&ftg_off"
.endc
.end
