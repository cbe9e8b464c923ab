* Leesteer I/Q isolation, full-scale sine on I, Q held at 255 and then at mid-scale

.param vdd=1.2
.include iq_harness.inc
.include iq_logic_cosim.sp

* package shared by both channels
* One bond wire and pin for vdd and one for vss, 1 nH and 100 mohm each, from an ideal board supply.
* 10 ohm across each wire stands for its loss above about 1.6 GHz, where the undamped wire rang
* against the macro's own capacitance at every clock edge. The loads return to the board supply.
lpkg_vdd vdd vdd_bond 1n
rloss_vdd vdd vdd_bond 10
rpkg_vdd vdd_bond vddm 0.1
rpkg_vss vssm vss_bond 0.1
lpkg_vss vss_bond 0 1n
rloss_vss vss_bond 0 10

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock, power-down low, offset binary, 7 cycles in 64 updates (5.47 MHz) on I
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 0
vtwos twos_src 0 0
.include iq_sine_7x3.inc

* Q at 255 until its code reaches the pins at 1550 ns, then at 128
* The first record runs from 250 to 1530 ns and the second from 1730 to 3010 ns, after Q has settled.
vcode_q0 code_q_src0 0 pwl(0 {vdd} 1550n {vdd} 1550.1n 0)
vcode_q1 code_q_src1 0 pwl(0 {vdd} 1550n {vdd} 1550.1n 0)
vcode_q2 code_q_src2 0 pwl(0 {vdd} 1550n {vdd} 1550.1n 0)
vcode_q3 code_q_src3 0 pwl(0 {vdd} 1550n {vdd} 1550.1n 0)
vcode_q4 code_q_src4 0 pwl(0 {vdd} 1550n {vdd} 1550.1n 0)
vcode_q5 code_q_src5 0 pwl(0 {vdd} 1550n {vdd} 1550.1n 0)
vcode_q6 code_q_src6 0 pwl(0 {vdd} 1550n {vdd} 1550.1n 0)
vcode_q7 code_q_src7 0 {vdd}

.options method=trap reltol=1e-3 chgtol=1e-13
.save i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q)
.control
tran 0.5n 3010.5n 0 2n
set wr_singlescale
set wr_vecnames
wrdata iq_isolation.dat i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q)
rusage time
.endc
.end
