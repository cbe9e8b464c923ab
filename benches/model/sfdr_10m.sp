* Leesteer model agreement record near 10 MHz, 51 cycles in 256 updates at 50 MS/s

.include ../harness.inc
.include ../macro_rtl.inc

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock, power-down low, sine codes
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 0
.include ../sine_10m.inc

* The record runs from 250 ns to 5370 ns; its last 8 updates are played first so it starts in steady state.
.options method=trap reltol=1e-3 chgtol=1e-13
.save i(vsensep) i(vsensen)
.control
set num_threads=1
tran 0.5n 5370.5n 0 2n
* print the supply, which the model bench holds to the corner's
let supply = @vsupply[dc]
echo "supply_v = $&supply"
set wr_singlescale
set wr_vecnames
wrdata sfdr_10m.dat i(vsensep) i(vsensen)
rusage time
.endc
.end
