* Leesteer power-down supply current

.param vdd=1.32
.include harness.inc
.include macro_gates.inc

* reference off, its 2 Mohm and 1 pF kept
* The reference sits on its own meter so the bench buffers can be told from it.
vrefsense vdd ref_top 0
iref ref_top iref 0
rref ref_top iref 2Meg
cref ref_top iref 1p

* clock stopped low, pd high, code 0
vclk clk_src 0 0
vpd pd_src 0 {vdd}
vcode0 code_src0 0 0
vcode1 code_src1 0 0
vcode2 code_src2 0 0
vcode3 code_src3 0 0
vcode4 code_src4 0 0
vcode5 code_src5 0 0
vcode6 code_src6 0 0
vcode7 code_src7 0 0

* Take the current from a transient, because a failed operating point falls back to one
* silently and can leave latches metastable.
.options method=gear reltol=1e-4
.save i(vsupply) i(vrefsense) i(vmeter_logic) i(vmeter_drv) i(vmeter_bias) i(vmeter_pd) i(vsensep) i(vsensen)
.control
tran 0.5n 400n

* average each share over the last 200 ns
meas tran logic_avg avg i(vmeter_logic) from=200n to=400n
meas tran drivers_avg avg i(vmeter_drv) from=200n to=400n
meas tran bias_avg avg i(vmeter_bias) from=200n to=400n
meas tran pd_avg avg i(vmeter_pd) from=200n to=400n
meas tran outp_avg avg i(vsensep) from=200n to=400n
meas tran outn_avg avg i(vsensen) from=200n to=400n
meas tran supply_avg avg i(vsupply) from=200n to=400n
meas tran ref_avg avg i(vrefsense) from=200n to=400n

* print the macro's shares and total
let logic_ua = 1e6*logic_avg
let drivers_ua = 1e6*drivers_avg
let bias_ua = 1e6*bias_avg
let power_down_ua = 1e6*pd_avg
let outputs_ua = 1e6*(outp_avg + outn_avg)
let idd_ua = logic_ua + drivers_ua + bias_ua + power_down_ua + outputs_ua
print logic_ua drivers_ua bias_ua power_down_ua outputs_ua
print idd_ua

* The input buffers and the reference resistor are the bench's, so they stay out of idd_ua.
let reference_ua = 1e6*ref_avg
let bench_buffers_ua = -1e6*supply_avg - idd_ua - reference_ua
print reference_ua bench_buffers_ua
rusage time
.endc
.end
