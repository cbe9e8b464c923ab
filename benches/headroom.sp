* Leesteer headroom of one unary cell

.param vdd=1.2
vsupply vdd 0 {vdd}

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* bias generator awake, servo loop closed
vpd pd 0 0
xbias pd pdb pren iref vb1 vb2 vhi pgate vpass v2r v2r vdd 0 bias_gen
xpd pd iref vb1 vb2 pgate pdb pren vdd 0 power_down

* load vhi with the drivers' average current
* 170 uA stands for a full-scale square wave at 25 MHz, every cell toggling each period, which
* the drawn macro draws at up to 146.8 uA (ss, 1.08 V, 85 C, vhi_toggle). A 5 MHz sine draws about a third.
iload vhi 0 170u

* one unary cell, switch on
xsource v3 vb1 0 0 sg13_lv_nmos w=3u l=4u m=8 $ 8 unit sources, as in source_matrix
xcascode v2 vb2 v3 0 sg13_lv_nmos w=8u l=0.5u $ unary cascode, as in steering_cells
xswitch out vhi v2 0 sg13_lv_nmos w=64u l=0.3u $ unary switch, as in steering_cells

* output at full scale
* The other 247 units of the array are a load source, so the cell sees the full-scale drop on its own
* 50 ohm rsil at each corner.
xload vdd out 0 rsil w=2u l=13.1u $ 50 ohm, as in the bench harness
irest out 0 1.9297m

.control
echo "headroom: operating point"
op

let v2_v = v(v2)
let v3_v = v(v3)
let vb1_v = v(vb1)
let vb2_v = v(vb2)
let vhi_v = v(vhi)
let v2r_v = v(v2r)
let v2t_v = v(xbias.v2t)
let out_v = v(out)
print v2_v v3_v vb1_v vb2_v vhi_v v2r_v v2t_v out_v

* report the servo error and the margins, vds - vdsat of each device
let servo_error_mv = (v(v2r) - v(xbias.v2t)) * 1e3
let source_margin_mv = (@n.xsource.nsg13_lv_nmos[vds] - @n.xsource.nsg13_lv_nmos[vdss]) * 1e3
let cascode_margin_mv = (@n.xcascode.nsg13_lv_nmos[vds] - @n.xcascode.nsg13_lv_nmos[vdss]) * 1e3
let switch_margin_mv = (@n.xswitch.nsg13_lv_nmos[vds] - @n.xswitch.nsg13_lv_nmos[vdss]) * 1e3
let vhi_headroom_mv = (v(vdd) - v(vhi)) * 1e3
let pass_dropout_margin_mv = (@n.xbias.xservo.xa5.nsg13_lv_pmos[vds] - @n.xbias.xservo.xa5.nsg13_lv_pmos[vdss]) * 1e3
let cell_current_ua = @n.xsource.nsg13_lv_nmos[ids] * 1e6
print servo_error_mv source_margin_mv cascode_margin_mv switch_margin_mv vhi_headroom_mv pass_dropout_margin_mv cell_current_ua
rusage time
.endc
.end
