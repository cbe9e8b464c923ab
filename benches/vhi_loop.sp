* Leesteer vhi regulator loop gain

.param vdd=1.2
.include harness.inc
.include core_split.inc
.include ../ip/current_array.sp

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* hold the clock low, power-down low, the unused code pins low, every select high
* With the clock low every latch is open and follows its select, so one output of every
* driver sits at vhi.
vclk clk_src 0 0
vpd pd_src 0 0
vcode0 code_src0 0 0
vcode1 code_src1 0 0
vcode2 code_src2 0 0
vcode3 code_src3 0 0
vcode4 code_src4 0 0
vcode5 code_src5 0 0
vcode6 code_src6 0 0
vcode7 code_src7 0 0
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3 0 {vdd}
vsel4 sel4 0 {vdd}
vsel5 sel5 0 {vdd}
vsel6 sel6 0 {vdd}
vsel7 sel7 0 {vdd}
vsel8 sel8 0 {vdd}
vsel9 sel9 0 {vdd}
vsel10 sel10 0 {vdd}
vsel11 sel11 0 {vdd}
vsel12 sel12 0 {vdd}
vsel13 sel13 0 {vdd}
vsel14 sel14 0 {vdd}
vsel15 sel15 0 {vdd}
vsel16 sel16 0 {vdd}
vsel17 sel17 0 {vdd}
vsel18 sel18 0 {vdd}
vsel19 sel19 0 {vdd}
vsel20 sel20 0 {vdd}
vsel21 sel21 0 {vdd}
vsel22 sel22 0 {vdd}
vsel23 sel23 0 {vdd}
vsel24 sel24 0 {vdd}
vsel25 sel25 0 {vdd}
vsel26 sel26 0 {vdd}
vsel27 sel27 0 {vdd}
vsel28 sel28 0 {vdd}
vsel29 sel29 0 {vdd}
vsel30 sel30 0 {vdd}
vsel31 sel31 0 {vdd}
vsel32 sel32 0 {vdd}
vsel33 sel33 0 {vdd}

* place the core with the servo input brought out
xcore sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 clk pd iref outp outn vdd vdd vdd 0 v2r v2sense leesteer_core_split

* break the loop at the amplifier gate
* A series source between v2r and the bare gate of xa1 injects the test signal and keeps the DC
* path closed. The gate draws no current, so -v(v2r)/v(v2sense) is the whole loop gain.
vinject v2sense v2r dc 0 ac 1

* load vhi with the drivers' average current in the second pass
* 170 uA stands for a full-scale square wave at 25 MHz, every cell toggling each period, which
* the drawn macro draws at up to 146.8 uA (ss, 1.08 V, 85 C, vhi_toggle). A 5 MHz sine draws about a third.
iload xcore.vhi 0 dc 0

.options method=gear reltol=1e-4
.save v(v2r) v(v2sense) v(xcore.vhi) v(xcore.xbias.v2t) v(xcore.swp3) v(xcore.swn3)
.control
echo "vhi_loop: operating point, bleed only"
op
let vhi_v = v(xcore.vhi)
let servo_error_mv = (v(v2r) - v(xcore.xbias.v2t)) * 1e3
let pass_dropout_margin_mv = (@n.xcore.xbias.xservo.xa5.nsg13_lv_pmos[vds] - @n.xcore.xbias.xservo.xa5.nsg13_lv_pmos[vdss]) * 1e3
let gate_swing_v = abs(v(xcore.swp3) - v(xcore.swn3))
print vhi_v servo_error_mv pass_dropout_margin_mv gate_swing_v

echo "vhi_loop: loop gain, bleed only"
ac dec 40 1 10g
let loop_db = db(-v(v2r)/v(v2sense))
let loop_deg = cph(-v(v2r)/v(v2sense)) * 180 / pi
meas ac loop_gain_bleed_db find loop_db at=1

* skip the phase when the gain never reaches 0 dB
* The phase runs on from 0 at DC. A phase above 0 at the crossover is the same angle as one a whole
* circle lower, which is the one that gives the margin, so a loop that lost its decoupling reads as
* unstable.
* A regulator in dropout or at its rail has no crossover, so its phase margin stays unmeasured.
let ugf_bleed = 0
meas ac ugf_bleed when loop_db=0 fall=last
if ugf_bleed > 0
  meas ac phase_bleed find loop_deg at=ugf_bleed
  if phase_bleed > 0
    let phase_bleed = phase_bleed - 360
  end
  let phase_margin_bleed_deg = 180 + phase_bleed
  let ugf_bleed_mhz = ugf_bleed / 1e6
  print phase_margin_bleed_deg ugf_bleed_mhz
  set margin_bleed = "$&phase_margin_bleed_deg"
else
  echo "vhi_loop: no crossover with the bleed only"
end

echo "vhi_loop: operating point, drivers' average current added"
alter iload dc = 170u
op
let vhi_load_v = v(xcore.vhi)
let servo_error_load_mv = (v(v2r) - v(xcore.xbias.v2t)) * 1e3
let pass_dropout_load_mv = (@n.xcore.xbias.xservo.xa5.nsg13_lv_pmos[vds] - @n.xcore.xbias.xservo.xa5.nsg13_lv_pmos[vdss]) * 1e3
print vhi_load_v servo_error_load_mv pass_dropout_load_mv

echo "vhi_loop: loop gain, drivers' average current added"
ac dec 40 1 10g
let loop_db = db(-v(v2r)/v(v2sense))
let loop_deg = cph(-v(v2r)/v(v2sense)) * 180 / pi
meas ac loop_gain_load_db find loop_db at=1
let ugf_load = 0
meas ac ugf_load when loop_db=0 fall=last
if ugf_load > 0
  meas ac phase_load find loop_deg at=ugf_load
  if phase_load > 0
    let phase_load = phase_load - 360
  end
  let phase_margin_load_deg = 180 + phase_load
  let ugf_load_mhz = ugf_load / 1e6
  print phase_margin_load_deg ugf_load_mhz
  set margin_load = "$&phase_margin_load_deg"
else
  echo "vhi_loop: no crossover with the drivers' current"
end

* report the lower margin of the two loads
if $?margin_bleed & $?margin_load
  let phase_margin_deg = $margin_load
  if $margin_bleed < $margin_load
    let phase_margin_deg = $margin_bleed
  end
  print phase_margin_deg
end
rusage time
.endc
.end
