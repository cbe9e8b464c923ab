* Leesteer I/Q power-down supply current

.param vdd=1.32
.include iq_harness.inc
.include iq_logic_gates.sp

* macro supply on its own meter, so the bench buffers and the reference stay out of idd_ua
vmeter_macro vdd vddm 0
vsspin vssm 0 0

* reference off, its 2 Mohm and 1 pF kept
vrefsense vdd ref_top 0
iref ref_top iref 0
rref ref_top iref 2Meg
cref ref_top iref 1p

* clock stopped low, pd high, offset binary, code 0 on both channels
vclk clk_src 0 0
vpd pd_src 0 {vdd}
vtwos twos_src 0 0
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

* Take the current from a transient, because a failed operating point falls back to one
* silently and can leave latches metastable.
.options method=gear reltol=1e-4
.save i(vmeter_macro) i(vrefsense) i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q)
.control
tran 0.5n 400n

* average over the last 200 ns
meas tran macro_avg avg i(vmeter_macro) from=200n to=400n
meas tran outp_i_avg avg i(vsensep_i) from=200n to=400n
meas tran outn_i_avg avg i(vsensen_i) from=200n to=400n
meas tran outp_q_avg avg i(vsensep_q) from=200n to=400n
meas tran outn_q_avg avg i(vsensen_q) from=200n to=400n
meas tran ref_avg avg i(vrefsense) from=200n to=400n

* print the macro's share, the outputs' and the total
let macro_ua = 1e6*macro_avg
let outputs_ua = 1e6*(outp_i_avg + outn_i_avg + outp_q_avg + outn_q_avg)
let idd_ua = macro_ua + outputs_ua
print macro_ua outputs_ua
print idd_ua
let reference_ua = 1e6*ref_avg
print reference_ua
rusage time
.endc
.end
