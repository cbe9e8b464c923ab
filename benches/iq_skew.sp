* Leesteer I/Q skew, common full-scale steps in two's complement

.param vdd=1.2
.include iq_harness.inc
.include iq_logic_cosim.sp

vddpin vdd vddm 0
vsspin vssm 0 0

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock, power-down low, two's complement
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 0
vtwos twos_src 0 {vdd}

* both channels step together from 0x80 (-128) to 0x7f (+127) at 150 ns and back at 210 ns
* Each code switches the outputs at the clock fall 20 ns after it reaches the pins.
vcode_i0 code_i_src0 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_i1 code_i_src1 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_i2 code_i_src2 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_i3 code_i_src3 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_i4 code_i_src4 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_i5 code_i_src5 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_i6 code_i_src6 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_i7 code_i_src7 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 210n 0 210.1n {vdd})
vcode_q0 code_q_src0 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_q1 code_q_src1 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_q2 code_q_src2 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_q3 code_q_src3 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_q4 code_q_src4 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_q5 code_q_src5 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_q6 code_q_src6 0 pwl(0 0 150n 0 150.1n {vdd} 210n {vdd} 210.1n 0)
vcode_q7 code_q_src7 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 210n 0 210.1n {vdd})

.options method=trap reltol=1e-3
.save i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q)
.control
tran 0.5n 270n 0 2n
set wr_singlescale
set wr_vecnames
wrdata iq_skew.dat i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q)
rusage time
.endc
.end
