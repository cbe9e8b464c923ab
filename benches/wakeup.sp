* Leesteer wake-up from power-down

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

* release pd at 101 ns
* The release lands just after the rising edge at 100 ns, so the reset synchroniser waits
* the longest, and wake_ns counts from the start of the pd_src edge.
vpd pd_src 0 pwl(0 {vdd} 101.0n {vdd} 101.1n 0)

.options method=trap reltol=1e-3
.save i(vsensep) i(vsensen) v(iref)
.meas tran iref_pd_v find v(iref) at=95n
.meas tran iref_run_v find v(iref) at=600n
.control
tran 0.5n 601.0n 0 2n
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat i(vsensep) i(vsensen)
rusage time
.endc
.end
