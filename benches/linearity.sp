* Leesteer linearity, ramp over 256 codes at 50 MS/s

.param vdd=1.2
.include harness.inc
.include macro_rtl.inc

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock, power-down low, binary ramp from 70 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 0
vcode0 code_src0 0 pulse(0 {vdd} 90.0n 100p 100p 19.9n 40n)
vcode1 code_src1 0 pulse(0 {vdd} 110.0n 100p 100p 39.9n 80n)
vcode2 code_src2 0 pulse(0 {vdd} 150.0n 100p 100p 79.9n 160n)
vcode3 code_src3 0 pulse(0 {vdd} 230.0n 100p 100p 159.9n 320n)
vcode4 code_src4 0 pulse(0 {vdd} 390.0n 100p 100p 319.9n 640n)
vcode5 code_src5 0 pulse(0 {vdd} 710.0n 100p 100p 639.9n 1280n)
vcode6 code_src6 0 pulse(0 {vdd} 1350.0n 100p 100p 1279.9n 2560n)
vcode7 code_src7 0 pulse(0 {vdd} 2630.0n 100p 100p 2559.9n 5120n)

* Code k is sampled by the drivers at (k + 4.5) T, so its output is read just before (k + 5.5) T.
.options method=trap reltol=1e-3 chgtol=1e-13
.save i(vsensep) i(vsensen)
.control
tran 0.5n 5210.5n 0 2n
set wr_singlescale
set wr_vecnames
wrdata linearity.dat i(vsensep) i(vsensen)
rusage time
.endc
.end
