* Leesteer I/Q image rejection, cosine on I and sine on Q near 5 MHz, two's complement

.param vdd=1.2
.include iq_harness.inc
.include iq_logic_cosim.sp

vddpin vdd vddm 0
vsspin vssm 0 0

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock, power-down low, two's complement, 7 cycles in 64 updates (5.47 MHz)
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 0
vtwos twos_src 0 {vdd}
.include iq_cos_7.inc
.include iq_sin_7.inc

* The record runs from 250 ns to 1530 ns; its last 8 updates are played first so it starts in steady state.
.options method=trap reltol=1e-3 chgtol=1e-13
.save i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q)
.control
tran 0.5n 1530.5n 0 2n
set wr_singlescale
set wr_vecnames
wrdata iq_image.dat i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q)
rusage time
.endc
.end
