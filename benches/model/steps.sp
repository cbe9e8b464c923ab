* Leesteer model characterisation, full-scale steps

.include ../harness.inc
.include ../macro_rtl.inc

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock, power-down low, one full-scale rise and fall
* Code 255 reaches the outputs at the clock fall at 150 ns and code 0 at 250 ns. Each is held
* for 100 ns, so vhi's ring settles before the next edge.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 0
vcode0 code_src0 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd})
vcode1 code_src1 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd})
vcode2 code_src2 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd})
vcode3 code_src3 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd})
vcode4 code_src4 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd})
vcode5 code_src5 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd})
vcode6 code_src6 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd})
vcode7 code_src7 0 pwl(0 0 130.0n {0*vdd} 130.1n {1*vdd} 230.0n {1*vdd} 230.1n {0*vdd})

.options method=trap reltol=1e-3
.save i(vsensep) i(vsensen) v(xcore.vhi) v(clk)
.control
set num_threads=1
tran 0.5n 349.5n 0 2n
set wr_singlescale
set wr_vecnames
wrdata steps.dat i(vsensep) i(vsensen) v(xcore.vhi) v(clk)
rusage time
.endc
.end
