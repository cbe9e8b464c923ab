* Leesteer supply power, full-scale sine

.param vdd=1.2
.include harness.inc
.include macro_gates.inc

* reference, 62.5 uA with 2 Mohm and 1 pF across it
* The reference sits on its own meter so the bench buffers can be told from it.
vrefsense vdd ref_top 0
iref ref_top iref 62.5u
rref ref_top iref 2Meg
cref ref_top iref 1p

* clock, power-down low
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 0

* sine codes, 3 cycles in 32 samples (4.6875 MHz), code = round(127.5 + 127.5 sin(2 pi 3 n / 32))
* Sample n is held around the rising edge at 20n ns and the record repeats from n = 32.
vcode0 code_src0 0 pwl(0 {0*vdd} 30.0n {0*vdd} 30.1n {1*vdd} 70.0n {1*vdd} 70.1n {0*vdd} 110.0n {0*vdd} 110.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 210.0n {1*vdd} 210.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 290.0n {1*vdd} 290.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd} 390.0n {0*vdd} 390.1n {1*vdd} 430.0n {1*vdd} 430.1n {0*vdd} 470.0n {0*vdd} 470.1n {1*vdd} 490.0n {1*vdd} 490.1n {0*vdd} 530.0n {0*vdd} 530.1n {1*vdd} 570.0n {1*vdd} 570.1n {0*vdd} 610.0n {0*vdd} 610.1n {1*vdd} 630.0n {1*vdd} 630.1n {0*vdd} 670.0n {0*vdd} 670.1n {1*vdd} 710.0n {1*vdd} 710.1n {0*vdd})
vcode1 code_src1 0 pwl(0 {0*vdd} 10.0n {0*vdd} 10.1n {1*vdd} 30.0n {1*vdd} 30.1n {0*vdd} 70.0n {0*vdd} 70.1n {1*vdd} 90.0n {1*vdd} 90.1n {0*vdd} 110.0n {0*vdd} 110.1n {1*vdd} 130.0n {1*vdd} 130.1n {0*vdd} 190.0n {0*vdd} 190.1n {1*vdd} 210.0n {1*vdd} 210.1n {0*vdd} 230.0n {0*vdd} 230.1n {1*vdd} 250.0n {1*vdd} 250.1n {0*vdd} 290.0n {0*vdd} 290.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 350.0n {0*vdd} 350.1n {1*vdd} 390.0n {1*vdd} 390.1n {0*vdd} 410.0n {0*vdd} 410.1n {1*vdd} 430.0n {1*vdd} 430.1n {0*vdd} 450.0n {0*vdd} 450.1n {1*vdd} 510.0n {1*vdd} 510.1n {0*vdd} 530.0n {0*vdd} 530.1n {1*vdd} 550.0n {1*vdd} 550.1n {0*vdd} 570.0n {0*vdd} 570.1n {1*vdd} 610.0n {1*vdd} 610.1n {0*vdd} 650.0n {0*vdd} 650.1n {1*vdd} 670.0n {1*vdd} 670.1n {0*vdd} 710.0n {0*vdd} 710.1n {1*vdd} 730.0n {1*vdd} 730.1n {0*vdd})
vcode2 code_src2 0 pwl(0 {0*vdd} 10.0n {0*vdd} 10.1n {1*vdd} 70.0n {1*vdd} 70.1n {0*vdd} 110.0n {0*vdd} 110.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 210.0n {1*vdd} 210.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 390.0n {0*vdd} 390.1n {1*vdd} 430.0n {1*vdd} 430.1n {0*vdd} 470.0n {0*vdd} 470.1n {1*vdd} 490.0n {1*vdd} 490.1n {0*vdd} 530.0n {0*vdd} 530.1n {1*vdd} 570.0n {1*vdd} 570.1n {0*vdd} 650.0n {0*vdd} 650.1n {1*vdd} 710.0n {1*vdd} 710.1n {0*vdd})
vcode3 code_src3 0 pwl(0 {0*vdd} 50.0n {0*vdd} 50.1n {1*vdd} 130.0n {1*vdd} 130.1n {0*vdd} 190.0n {0*vdd} 190.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 370.0n {1*vdd} 370.1n {0*vdd} 450.0n {0*vdd} 450.1n {1*vdd} 510.0n {1*vdd} 510.1n {0*vdd} 590.0n {0*vdd} 590.1n {1*vdd} 630.0n {1*vdd} 630.1n {0*vdd} 690.0n {0*vdd} 690.1n {1*vdd})
vcode4 code_src4 0 pwl(0 {0*vdd} 30.0n {0*vdd} 30.1n {1*vdd} 110.0n {1*vdd} 110.1n {0*vdd} 130.0n {0*vdd} 130.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 190.0n {1*vdd} 190.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 290.0n {1*vdd} 290.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd} 430.0n {0*vdd} 430.1n {1*vdd} 450.0n {1*vdd} 450.1n {0*vdd} 470.0n {0*vdd} 470.1n {1*vdd} 490.0n {1*vdd} 490.1n {0*vdd} 510.0n {0*vdd} 510.1n {1*vdd} 530.0n {1*vdd} 530.1n {0*vdd} 610.0n {0*vdd} 610.1n {1*vdd} 630.0n {1*vdd} 630.1n {0*vdd} 670.0n {0*vdd} 670.1n {1*vdd})
vcode5 code_src5 0 pwl(0 {0*vdd} 30.0n {0*vdd} 30.1n {1*vdd} 70.0n {1*vdd} 70.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 290.0n {1*vdd} 290.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd} 390.0n {0*vdd} 390.1n {1*vdd} 570.0n {1*vdd} 570.1n {0*vdd} 610.0n {0*vdd} 610.1n {1*vdd} 630.0n {1*vdd} 630.1n {0*vdd} 670.0n {0*vdd} 670.1n {1*vdd} 710.0n {1*vdd} 710.1n {0*vdd})
vcode6 code_src6 0 pwl(0 {0*vdd} 10.0n {0*vdd} 10.1n {1*vdd} 90.0n {1*vdd} 90.1n {0*vdd} 110.0n {0*vdd} 110.1n {1*vdd} 130.0n {1*vdd} 130.1n {0*vdd} 190.0n {0*vdd} 190.1n {1*vdd} 210.0n {1*vdd} 210.1n {0*vdd} 230.0n {0*vdd} 230.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 410.0n {0*vdd} 410.1n {1*vdd} 430.0n {1*vdd} 430.1n {0*vdd} 450.0n {0*vdd} 450.1n {1*vdd} 510.0n {1*vdd} 510.1n {0*vdd} 530.0n {0*vdd} 530.1n {1*vdd} 550.0n {1*vdd} 550.1n {0*vdd} 650.0n {0*vdd} 650.1n {1*vdd} 730.0n {1*vdd} 730.1n {0*vdd})
vcode7 code_src7 0 pwl(0 {1*vdd} 110.0n {1*vdd} 110.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 330.0n {1*vdd} 330.1n {0*vdd} 430.0n {0*vdd} 430.1n {1*vdd} 530.0n {1*vdd} 530.1n {0*vdd} 630.0n {0*vdd} 630.1n {1*vdd})

* The logic starts from an operating point, so the first 110 ns are a lead-in in which the
* reset synchroniser and the registers reach their running state.
* Trapezoidal steps stopped at 220 ns (timestep too small at outp) once power_down took its
* release timer, so this deck integrates with gear.
.options method=gear reltol=1e-3
.save v(vdd) i(vsupply) i(vrefsense) i(vmeter_logic) i(vmeter_drv) i(vmeter_bias) i(vmeter_pd) i(vsensep) i(vsensen)
.control
tran 0.5n 750n 0 2n

* average over the 32 periods of one record
meas tran logic_avg avg i(vmeter_logic) from=110n to=750n
meas tran drivers_avg avg i(vmeter_drv) from=110n to=750n
meas tran bias_avg avg i(vmeter_bias) from=110n to=750n
meas tran pd_avg avg i(vmeter_pd) from=110n to=750n
meas tran outp_avg avg i(vsensep) from=110n to=750n
meas tran outn_avg avg i(vsensen) from=110n to=750n
meas tran supply_avg avg i(vsupply) from=110n to=750n
meas tran ref_avg avg i(vrefsense) from=110n to=750n
meas tran supply_v avg v(vdd) from=110n to=750n
meas tran outp_pp pp i(vsensep) from=110n to=750n

* print each block's power and the total
let logic_mw = 1e3*supply_v*logic_avg
let drivers_mw = 1e3*supply_v*drivers_avg
let bias_mw = 1e3*supply_v*bias_avg
let power_down_mw = 1e3*supply_v*pd_avg
let outputs_mw = 1e3*supply_v*(outp_avg + outn_avg)
let power_mw = logic_mw + drivers_mw + bias_mw + power_down_mw + outputs_mw
print logic_mw drivers_mw bias_mw power_down_mw outputs_mw
print power_mw

* check that the sine reaches the output
let swing_ma = 1e3*outp_pp
print swing_ma

* The input buffers and the reference are the bench's, so they stay out of power_mw.
let reference_mw = 1e3*supply_v*ref_avg
let bench_buffers_mw = -1e3*supply_v*supply_avg - power_mw - reference_mw
print reference_mw bench_buffers_mw
rusage time
.endc
.end
