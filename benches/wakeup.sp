* Leesteer wake-up after power-down and after a pd pulse

.param vdd=1.2
.include harness.inc
.include macro_rtl.inc

* reference, on through power-down
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock running, code 128 held
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vcode0 code_src0 0 0
vcode1 code_src1 0 0
vcode2 code_src2 0 0
vcode3 code_src3 0 0
vcode4 code_src4 0 0
vcode5 code_src5 0 0
vcode6 code_src6 0 0
vcode7 code_src7 0 {vdd}

* release pd at 101 ns, then pulse it for 40 ns from 541 ns
* Each release lands just after a rising edge (100 and 580 ns), so the reset synchroniser waits
* the longest, and each wake-up counts from the start of the pd_src edge. The running level is
* averaged over the four periods before the pulse (460 to 540 ns). Both windows leave room to
* time a wake-up well past 200 ns.
vpd pd_src 0 pwl(0 {vdd} 101.0n {vdd} 101.1n 0 541.0n 0 541.1n {vdd} 581.0n {vdd} 581.1n 0)

* At typ and slow reltol = 2e-3 read the wake-up times within 1.0 ns and the SFDR within 0.04 dB of
* 1e-3, with 9 to 18 % fewer time points
* (doc/simulator_settings.rst, section Clocked records at reltol 2e-3).
.options method=trap reltol=2e-3
.save i(vsensep) i(vsensen) v(iref)
.meas tran iref_pd_v find v(iref) at=95n
.meas tran iref_run_v find v(iref) at=535n
.control
tran 0.5n 881.0n 0 2n
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat i(vsensep) i(vsensen)
rusage time
.endc
.end
