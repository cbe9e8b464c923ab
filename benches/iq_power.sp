* Leesteer I/Q supply power, full-scale cosine and sine

.param vdd=1.2
.include iq_harness.inc
.include iq_logic_gates.sp

* macro supply on its own meter, so the bench buffers and the reference stay out of power_mw
vmeter_macro vdd vddm 0
vsspin vssm 0 0

* reference, 62.5 uA with 2 Mohm and 1 pF across it
vrefsense vdd ref_top 0
iref ref_top iref 62.5u
rref ref_top iref 2Meg
cref ref_top iref 1p

* clock, power-down low, offset binary
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 0
vtwos twos_src 0 0

* I: code = round(127.5 + 127.5 cos(2 pi 3 n / 32)), Q: the same with sin (4.6875 MHz)
* Sample n is held around the rising edge at 20n ns and the record repeats from n = 32.
vcode_i0 code_i_src0 0 pwl(0 {1*vdd} 10.0n {1*vdd} 10.1n {0*vdd} 50.0n {0*vdd} 50.1n {1*vdd} 90.0n {1*vdd} 90.1n {0*vdd} 130.0n {0*vdd} 130.1n {1*vdd} 170.0n {1*vdd} 170.1n {0*vdd} 190.0n {0*vdd} 190.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd} 270.0n {0*vdd} 270.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 370.0n {1*vdd} 370.1n {0*vdd} 410.0n {0*vdd} 410.1n {1*vdd} 450.0n {1*vdd} 450.1n {0*vdd} 490.0n {0*vdd} 490.1n {1*vdd} 510.0n {1*vdd} 510.1n {0*vdd} 550.0n {0*vdd} 550.1n {1*vdd} 590.0n {1*vdd} 590.1n {0*vdd} 630.0n {0*vdd} 630.1n {1*vdd} 650.0n {1*vdd} 650.1n {0*vdd} 690.0n {0*vdd} 690.1n {1*vdd} 730.0n {1*vdd} 730.1n {0*vdd})
vcode_i1 code_i_src1 0 pwl(0 {1*vdd} 30.0n {1*vdd} 30.1n {0*vdd} 50.0n {0*vdd} 50.1n {1*vdd} 70.0n {1*vdd} 70.1n {0*vdd} 90.0n {0*vdd} 90.1n {1*vdd} 130.0n {1*vdd} 130.1n {0*vdd} 150.0n {0*vdd} 150.1n {1*vdd} 190.0n {1*vdd} 190.1n {0*vdd} 230.0n {0*vdd} 230.1n {1*vdd} 250.0n {1*vdd} 250.1n {0*vdd} 270.0n {0*vdd} 270.1n {1*vdd} 290.0n {1*vdd} 290.1n {0*vdd} 350.0n {0*vdd} 350.1n {1*vdd} 370.0n {1*vdd} 370.1n {0*vdd} 390.0n {0*vdd} 390.1n {1*vdd} 410.0n {1*vdd} 410.1n {0*vdd} 450.0n {0*vdd} 450.1n {1*vdd} 470.0n {1*vdd} 470.1n {0*vdd} 510.0n {0*vdd} 510.1n {1*vdd} 550.0n {1*vdd} 550.1n {0*vdd} 570.0n {0*vdd} 570.1n {1*vdd} 590.0n {1*vdd} 590.1n {0*vdd} 610.0n {0*vdd} 610.1n {1*vdd} 670.0n {1*vdd} 670.1n {0*vdd} 690.0n {0*vdd} 690.1n {1*vdd} 710.0n {1*vdd} 710.1n {0*vdd} 730.0n {0*vdd} 730.1n {1*vdd})
vcode_i2 code_i_src2 0 pwl(0 {1*vdd} 10.0n {1*vdd} 10.1n {0*vdd} 50.0n {0*vdd} 50.1n {1*vdd} 90.0n {1*vdd} 90.1n {0*vdd} 150.0n {0*vdd} 150.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd} 270.0n {0*vdd} 270.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 370.0n {1*vdd} 370.1n {0*vdd} 410.0n {0*vdd} 410.1n {1*vdd} 470.0n {1*vdd} 470.1n {0*vdd} 550.0n {0*vdd} 550.1n {1*vdd} 590.0n {1*vdd} 590.1n {0*vdd} 630.0n {0*vdd} 630.1n {1*vdd} 650.0n {1*vdd} 650.1n {0*vdd} 690.0n {0*vdd} 690.1n {1*vdd} 730.0n {1*vdd} 730.1n {0*vdd})
vcode_i3 code_i_src3 0 pwl(0 {1*vdd} 30.0n {1*vdd} 30.1n {0*vdd} 110.0n {0*vdd} 110.1n {1*vdd} 170.0n {1*vdd} 170.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 290.0n {1*vdd} 290.1n {0*vdd} 350.0n {0*vdd} 350.1n {1*vdd} 430.0n {1*vdd} 430.1n {0*vdd} 490.0n {0*vdd} 490.1n {1*vdd} 530.0n {1*vdd} 530.1n {0*vdd} 610.0n {0*vdd} 610.1n {1*vdd} 670.0n {1*vdd} 670.1n {0*vdd})
vcode_i4 code_i_src4 0 pwl(0 {1*vdd} 10.0n {1*vdd} 10.1n {0*vdd} 30.0n {0*vdd} 30.1n {1*vdd} 50.0n {1*vdd} 50.1n {0*vdd} 130.0n {0*vdd} 130.1n {1*vdd} 170.0n {1*vdd} 170.1n {0*vdd} 190.0n {0*vdd} 190.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 290.0n {0*vdd} 290.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd} 370.0n {0*vdd} 370.1n {1*vdd} 450.0n {1*vdd} 450.1n {0*vdd} 490.0n {0*vdd} 490.1n {1*vdd} 510.0n {1*vdd} 510.1n {0*vdd} 590.0n {0*vdd} 590.1n {1*vdd} 610.0n {1*vdd} 610.1n {0*vdd} 630.0n {0*vdd} 630.1n {1*vdd} 650.0n {1*vdd} 650.1n {0*vdd} 670.0n {0*vdd} 670.1n {1*vdd} 690.0n {1*vdd} 690.1n {0*vdd})
vcode_i5 code_i_src5 0 pwl(0 {1*vdd} 90.0n {1*vdd} 90.1n {0*vdd} 130.0n {0*vdd} 130.1n {1*vdd} 170.0n {1*vdd} 170.1n {0*vdd} 190.0n {0*vdd} 190.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd} 410.0n {0*vdd} 410.1n {1*vdd} 450.0n {1*vdd} 450.1n {0*vdd} 490.0n {0*vdd} 490.1n {1*vdd} 510.0n {1*vdd} 510.1n {0*vdd} 550.0n {0*vdd} 550.1n {1*vdd} 730.0n {1*vdd} 730.1n {0*vdd})
vcode_i6 code_i_src6 0 pwl(0 {1*vdd} 30.0n {1*vdd} 30.1n {0*vdd} 50.0n {0*vdd} 50.1n {1*vdd} 70.0n {1*vdd} 70.1n {0*vdd} 150.0n {0*vdd} 150.1n {1*vdd} 250.0n {1*vdd} 250.1n {0*vdd} 270.0n {0*vdd} 270.1n {1*vdd} 290.0n {1*vdd} 290.1n {0*vdd} 350.0n {0*vdd} 350.1n {1*vdd} 370.0n {1*vdd} 370.1n {0*vdd} 390.0n {0*vdd} 390.1n {1*vdd} 470.0n {1*vdd} 470.1n {0*vdd} 570.0n {0*vdd} 570.1n {1*vdd} 590.0n {1*vdd} 590.1n {0*vdd} 610.0n {0*vdd} 610.1n {1*vdd} 670.0n {1*vdd} 670.1n {0*vdd} 690.0n {0*vdd} 690.1n {1*vdd} 710.0n {1*vdd} 710.1n {0*vdd})
vcode_i7 code_i_src7 0 pwl(0 {1*vdd} 50.0n {1*vdd} 50.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 370.0n {0*vdd} 370.1n {1*vdd} 490.0n {1*vdd} 490.1n {0*vdd} 590.0n {0*vdd} 590.1n {1*vdd} 690.0n {1*vdd} 690.1n {0*vdd})
vcode_q0 code_q_src0 0 pwl(0 {0*vdd} 30.0n {0*vdd} 30.1n {1*vdd} 70.0n {1*vdd} 70.1n {0*vdd} 110.0n {0*vdd} 110.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 210.0n {1*vdd} 210.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 290.0n {1*vdd} 290.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd} 390.0n {0*vdd} 390.1n {1*vdd} 430.0n {1*vdd} 430.1n {0*vdd} 470.0n {0*vdd} 470.1n {1*vdd} 490.0n {1*vdd} 490.1n {0*vdd} 530.0n {0*vdd} 530.1n {1*vdd} 570.0n {1*vdd} 570.1n {0*vdd} 610.0n {0*vdd} 610.1n {1*vdd} 630.0n {1*vdd} 630.1n {0*vdd} 670.0n {0*vdd} 670.1n {1*vdd} 710.0n {1*vdd} 710.1n {0*vdd})
vcode_q1 code_q_src1 0 pwl(0 {0*vdd} 10.0n {0*vdd} 10.1n {1*vdd} 30.0n {1*vdd} 30.1n {0*vdd} 70.0n {0*vdd} 70.1n {1*vdd} 90.0n {1*vdd} 90.1n {0*vdd} 110.0n {0*vdd} 110.1n {1*vdd} 130.0n {1*vdd} 130.1n {0*vdd} 190.0n {0*vdd} 190.1n {1*vdd} 210.0n {1*vdd} 210.1n {0*vdd} 230.0n {0*vdd} 230.1n {1*vdd} 250.0n {1*vdd} 250.1n {0*vdd} 290.0n {0*vdd} 290.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 350.0n {0*vdd} 350.1n {1*vdd} 390.0n {1*vdd} 390.1n {0*vdd} 410.0n {0*vdd} 410.1n {1*vdd} 430.0n {1*vdd} 430.1n {0*vdd} 450.0n {0*vdd} 450.1n {1*vdd} 510.0n {1*vdd} 510.1n {0*vdd} 530.0n {0*vdd} 530.1n {1*vdd} 550.0n {1*vdd} 550.1n {0*vdd} 570.0n {0*vdd} 570.1n {1*vdd} 610.0n {1*vdd} 610.1n {0*vdd} 650.0n {0*vdd} 650.1n {1*vdd} 670.0n {1*vdd} 670.1n {0*vdd} 710.0n {0*vdd} 710.1n {1*vdd} 730.0n {1*vdd} 730.1n {0*vdd})
vcode_q2 code_q_src2 0 pwl(0 {0*vdd} 10.0n {0*vdd} 10.1n {1*vdd} 70.0n {1*vdd} 70.1n {0*vdd} 110.0n {0*vdd} 110.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 210.0n {1*vdd} 210.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 390.0n {0*vdd} 390.1n {1*vdd} 430.0n {1*vdd} 430.1n {0*vdd} 470.0n {0*vdd} 470.1n {1*vdd} 490.0n {1*vdd} 490.1n {0*vdd} 530.0n {0*vdd} 530.1n {1*vdd} 570.0n {1*vdd} 570.1n {0*vdd} 650.0n {0*vdd} 650.1n {1*vdd} 710.0n {1*vdd} 710.1n {0*vdd})
vcode_q3 code_q_src3 0 pwl(0 {0*vdd} 50.0n {0*vdd} 50.1n {1*vdd} 130.0n {1*vdd} 130.1n {0*vdd} 190.0n {0*vdd} 190.1n {1*vdd} 270.0n {1*vdd} 270.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 370.0n {1*vdd} 370.1n {0*vdd} 450.0n {0*vdd} 450.1n {1*vdd} 510.0n {1*vdd} 510.1n {0*vdd} 590.0n {0*vdd} 590.1n {1*vdd} 630.0n {1*vdd} 630.1n {0*vdd} 690.0n {0*vdd} 690.1n {1*vdd})
vcode_q4 code_q_src4 0 pwl(0 {0*vdd} 30.0n {0*vdd} 30.1n {1*vdd} 110.0n {1*vdd} 110.1n {0*vdd} 130.0n {0*vdd} 130.1n {1*vdd} 150.0n {1*vdd} 150.1n {0*vdd} 170.0n {0*vdd} 170.1n {1*vdd} 190.0n {1*vdd} 190.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 290.0n {1*vdd} 290.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd} 430.0n {0*vdd} 430.1n {1*vdd} 450.0n {1*vdd} 450.1n {0*vdd} 470.0n {0*vdd} 470.1n {1*vdd} 490.0n {1*vdd} 490.1n {0*vdd} 510.0n {0*vdd} 510.1n {1*vdd} 530.0n {1*vdd} 530.1n {0*vdd} 610.0n {0*vdd} 610.1n {1*vdd} 630.0n {1*vdd} 630.1n {0*vdd} 670.0n {0*vdd} 670.1n {1*vdd})
vcode_q5 code_q_src5 0 pwl(0 {0*vdd} 30.0n {0*vdd} 30.1n {1*vdd} 70.0n {1*vdd} 70.1n {0*vdd} 250.0n {0*vdd} 250.1n {1*vdd} 290.0n {1*vdd} 290.1n {0*vdd} 330.0n {0*vdd} 330.1n {1*vdd} 350.0n {1*vdd} 350.1n {0*vdd} 390.0n {0*vdd} 390.1n {1*vdd} 570.0n {1*vdd} 570.1n {0*vdd} 610.0n {0*vdd} 610.1n {1*vdd} 630.0n {1*vdd} 630.1n {0*vdd} 670.0n {0*vdd} 670.1n {1*vdd} 710.0n {1*vdd} 710.1n {0*vdd})
vcode_q6 code_q_src6 0 pwl(0 {0*vdd} 10.0n {0*vdd} 10.1n {1*vdd} 90.0n {1*vdd} 90.1n {0*vdd} 110.0n {0*vdd} 110.1n {1*vdd} 130.0n {1*vdd} 130.1n {0*vdd} 190.0n {0*vdd} 190.1n {1*vdd} 210.0n {1*vdd} 210.1n {0*vdd} 230.0n {0*vdd} 230.1n {1*vdd} 310.0n {1*vdd} 310.1n {0*vdd} 410.0n {0*vdd} 410.1n {1*vdd} 430.0n {1*vdd} 430.1n {0*vdd} 450.0n {0*vdd} 450.1n {1*vdd} 510.0n {1*vdd} 510.1n {0*vdd} 530.0n {0*vdd} 530.1n {1*vdd} 550.0n {1*vdd} 550.1n {0*vdd} 650.0n {0*vdd} 650.1n {1*vdd} 730.0n {1*vdd} 730.1n {0*vdd})
vcode_q7 code_q_src7 0 pwl(0 {1*vdd} 110.0n {1*vdd} 110.1n {0*vdd} 210.0n {0*vdd} 210.1n {1*vdd} 330.0n {1*vdd} 330.1n {0*vdd} 430.0n {0*vdd} 430.1n {1*vdd} 530.0n {1*vdd} 530.1n {0*vdd} 630.0n {0*vdd} 630.1n {1*vdd})

* The logic starts from an operating point, so the first 110 ns are a lead-in in which the
* reset synchroniser and the registers reach their running state.
.options method=trap reltol=1e-3
.save v(vdd) i(vmeter_macro) i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q)
.control
tran 0.5n 750n 0 2n

* average over the 32 periods of one record
meas tran macro_avg avg i(vmeter_macro) from=110n to=750n
meas tran outp_i_avg avg i(vsensep_i) from=110n to=750n
meas tran outn_i_avg avg i(vsensen_i) from=110n to=750n
meas tran outp_q_avg avg i(vsensep_q) from=110n to=750n
meas tran outn_q_avg avg i(vsensen_q) from=110n to=750n
meas tran supply_v avg v(vdd) from=110n to=750n
meas tran outp_i_pp pp i(vsensep_i) from=110n to=750n
meas tran outp_q_pp pp i(vsensep_q) from=110n to=750n

* print the macro's own power, the outputs' and the total
let macro_mw = 1e3*supply_v*macro_avg
let outputs_mw = 1e3*supply_v*(outp_i_avg + outn_i_avg + outp_q_avg + outn_q_avg)
let power_mw = macro_mw + outputs_mw
print macro_mw outputs_mw
print power_mw

* check that both sines reach the outputs
let swing_i_ma = 1e3*outp_i_pp
let swing_q_ma = 1e3*outp_q_pp
print swing_i_ma swing_q_ma
rusage time
.endc
.end
