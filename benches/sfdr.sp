* Leesteer SFDR near 5 MHz, 25 cycles in 256 updates at 50 MS/s

.include harness.inc
.include macro_rtl.inc

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock, power-down low, sine codes
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 0
.include sine_5m.inc

* The record runs from 250 ns to 5370 ns; its last 8 updates are played first so it starts in steady state.
* At typ and slow reltol = 2e-3 read the wake-up times within 1.0 ns and the SFDR within 0.04 dB of
* 1e-3, with 9 to 18 % fewer time points
* (doc/simulator_settings.rst, section Clocked records at reltol 2e-3).
.options method=trap reltol=2e-3 chgtol=1e-13
.save i(vsensep) i(vsensen)
.control
tran 0.5n 5370.5n 0 2n
* print the supply, which the model bench holds to the corner's
let supply = @vsupply[dc]
echo "supply_v = $&supply"
set wr_singlescale
set wr_vecnames
wrdata sfdr.dat i(vsensep) i(vsensen)
rusage time
.endc
.end
