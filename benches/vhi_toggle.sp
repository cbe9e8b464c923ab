* Leesteer vhi load of a full-scale square wave

.param vdd=1.2
.include harness.inc
.include macro_rtl.inc

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock, power-down low, code 0 up to 130 ns, then 255 and 0 in turn every period
* Every cell then toggles at each falling clk edge from 150 ns on, the heaviest load vhi can see.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 0
vcode0 code_src0 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 190.0n {1*vdd} 190.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 290.0n {0*vdd} 290.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd})
vcode1 code_src1 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 190.0n {1*vdd} 190.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 290.0n {0*vdd} 290.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd})
vcode2 code_src2 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 190.0n {1*vdd} 190.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 290.0n {0*vdd} 290.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd})
vcode3 code_src3 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 190.0n {1*vdd} 190.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 290.0n {0*vdd} 290.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd})
vcode4 code_src4 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 190.0n {1*vdd} 190.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 290.0n {0*vdd} 290.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd})
vcode5 code_src5 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 190.0n {1*vdd} 190.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 290.0n {0*vdd} 290.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd})
vcode6 code_src6 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 190.0n {1*vdd} 190.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 290.0n {0*vdd} 290.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd})
vcode7 code_src7 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 190.0n {1*vdd} 190.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 290.0n {0*vdd} 290.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd})

.options method=trap reltol=1e-3
.save v(xcore.vhi) @n.xcore.xbias.xservo.xa5.nsg13_lv_pmos[ids]
.control
tran 0.5n 371n 0 2n

* average the pass current with a static code and while every cell toggles
* Both windows hold whole clock periods and start 1 ns before a falling edge, where vhi has recovered.
meas tran pass_static avg @n.xcore.xbias.xservo.xa5.nsg13_lv_pmos[ids] from=100n to=140n
meas tran pass_toggle avg @n.xcore.xbias.xservo.xa5.nsg13_lv_pmos[ids] from=209n to=369n
meas tran vhi_static avg v(xcore.vhi) from=100n to=140n
meas tran vhi_toggle avg v(xcore.vhi) from=209n to=369n
meas tran vhi_start find v(xcore.vhi) at=209n
meas tran vhi_end find v(xcore.vhi) at=369n

* report the drivers' share of the pass current and the shift of vhi
* The drift of vhi over the window shows how much charge the decoupling still takes, which adds
* about 0.4 uA to the average for each mV.
let driver_load_ua = (pass_toggle - pass_static) * 1e6
let vhi_shift_mv = (vhi_toggle - vhi_static) * 1e3
let vhi_drift_mv = (vhi_end - vhi_start) * 1e3
print driver_load_ua vhi_shift_mv vhi_drift_mv
rusage time
.endc
.end
