* Leesteer I/Q wake-up after power-down and after a pd pulse

.param vdd=1.2
.include iq_harness.inc
.include iq_logic_cosim.sp

vddpin vdd vddm 0
vsspin vssm 0 0

* reference, on through power-down
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock running, two's complement, 0x00 (mid-scale) held on both channels
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vtwos twos_src 0 {vdd}
vcode_i0 code_i_src0 0 0
vcode_i1 code_i_src1 0 0
vcode_i2 code_i_src2 0 0
vcode_i3 code_i_src3 0 0
vcode_i4 code_i_src4 0 0
vcode_i5 code_i_src5 0 0
vcode_i6 code_i_src6 0 0
vcode_i7 code_i_src7 0 0
vcode_q0 code_q_src0 0 0
vcode_q1 code_q_src1 0 0
vcode_q2 code_q_src2 0 0
vcode_q3 code_q_src3 0 0
vcode_q4 code_q_src4 0 0
vcode_q5 code_q_src5 0 0
vcode_q6 code_q_src6 0 0
vcode_q7 code_q_src7 0 0

* release pd at 101 ns, pulse it for 40 ns from 541 ns as for the single channel, then for 15 ns
* from 885.3 ns
* The 15 ns pulse leaves vb1 and pgate part-way to their power-down levels, and is released 0.3 ns
* after a rising clk edge.
vpd pd_src 0 pwl(0 {vdd} 101.0n {vdd} 101.1n 0 541.0n 0 541.1n {vdd} 581.0n {vdd} 581.1n 0 885.3n 0 885.4n {vdd} 900.3n {vdd} 900.4n 0)

* At typ and slow reltol = 2e-3 read the wake-up times within 1.0 ns and the SFDR within 0.04 dB of
* 1e-3, with 9 to 18 % fewer time points
* (doc/simulator_settings.rst, section Clocked records at reltol 2e-3).
.options method=trap reltol=2e-3
.save i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q) v(xiq.xcore.pgate) v(xiq.xcore.pren) v(xiq.xcore.vb1)
.control
tran 0.5n 1201.0n 0 2n

* print pgate and vb1 where the first precharge pulse ends
let half = @vsupply[dc] / 2
meas tran pulse_end when v(xiq.xcore.pren)=$&half rise=1 from=101n
meas tran pgate_pulse_end_v find v(xiq.xcore.pgate) when v(xiq.xcore.pren)=$&half rise=1 from=101n
meas tran vb1_pulse_end_v find v(xiq.xcore.vb1) when v(xiq.xcore.pren)=$&half rise=1 from=101n
meas tran pgate_run_v find v(xiq.xcore.pgate) at=535n
meas tran vb1_run_v find v(xiq.xcore.vb1) at=535n
let pulse_ns = pulse_end * 1e9 - 101
print pulse_ns pgate_pulse_end_v pgate_run_v vb1_pulse_end_v vb1_run_v

set wr_singlescale
set wr_vecnames
wrdata iq_wakeup.dat i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q)
rusage time
.endc
.end
