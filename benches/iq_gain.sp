* Leesteer I/Q gain match, codes 0 and 255 held with the clock stopped

.param vdd=1.2
.include ../ip/leesteer_iq_core.sp
.include ../ip/current_array.sp

* supply and loads
vsupply vdd 0 {vdd}
vsensep_i vdd loadp_i 0
vsensen_i vdd loadn_i 0
xloadp_i loadp_i outp_i 0 rsil w=2u l=13.1u $ 50 ohm
xloadn_i loadn_i outn_i 0 rsil w=2u l=13.1u $ 50 ohm
xfiltp_i outp_i 0 cap_cmim w=36.5u l=36.5u $ 2 pF filter input
xfiltn_i outn_i 0 cap_cmim w=36.5u l=36.5u $ 2 pF filter input
vsensep_q vdd loadp_q 0
vsensen_q vdd loadn_q 0
xloadp_q loadp_q outp_q 0 rsil w=2u l=13.1u $ 50 ohm
xloadn_q loadn_q outn_q 0 rsil w=2u l=13.1u $ 50 ohm
xfiltp_q outp_q 0 cap_cmim w=36.5u l=36.5u $ 2 pF filter input
xfiltn_q outn_q 0 cap_cmim w=36.5u l=36.5u $ 2 pF filter input

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock held low and pd low, so every driver latch stays open and follows its select
vclk clk 0 0
vpd pd 0 0

* offset binary: every select low (code 0) until 150 ns, then every select high (code 255)
* Both channels take their selects from one source through the kit buffer that drives each
* select in the whole macro.
vdec dec 0 pwl(0 0 150n 0 150.1n {vdd})
rdec_i0 dec dec_i0 100
xbsel_i0 sel_i0 dec_i0 vdd 0 sg13g2_buf_1
rdec_i1 dec dec_i1 100
xbsel_i1 sel_i1 dec_i1 vdd 0 sg13g2_buf_1
rdec_i2 dec dec_i2 100
xbsel_i2 sel_i2 dec_i2 vdd 0 sg13g2_buf_1
rdec_i3 dec dec_i3 100
xbsel_i3 sel_i3 dec_i3 vdd 0 sg13g2_buf_1
rdec_i4 dec dec_i4 100
xbsel_i4 sel_i4 dec_i4 vdd 0 sg13g2_buf_1
rdec_i5 dec dec_i5 100
xbsel_i5 sel_i5 dec_i5 vdd 0 sg13g2_buf_1
rdec_i6 dec dec_i6 100
xbsel_i6 sel_i6 dec_i6 vdd 0 sg13g2_buf_1
rdec_i7 dec dec_i7 100
xbsel_i7 sel_i7 dec_i7 vdd 0 sg13g2_buf_1
rdec_i8 dec dec_i8 100
xbsel_i8 sel_i8 dec_i8 vdd 0 sg13g2_buf_1
rdec_i9 dec dec_i9 100
xbsel_i9 sel_i9 dec_i9 vdd 0 sg13g2_buf_1
rdec_i10 dec dec_i10 100
xbsel_i10 sel_i10 dec_i10 vdd 0 sg13g2_buf_1
rdec_i11 dec dec_i11 100
xbsel_i11 sel_i11 dec_i11 vdd 0 sg13g2_buf_1
rdec_i12 dec dec_i12 100
xbsel_i12 sel_i12 dec_i12 vdd 0 sg13g2_buf_1
rdec_i13 dec dec_i13 100
xbsel_i13 sel_i13 dec_i13 vdd 0 sg13g2_buf_1
rdec_i14 dec dec_i14 100
xbsel_i14 sel_i14 dec_i14 vdd 0 sg13g2_buf_1
rdec_i15 dec dec_i15 100
xbsel_i15 sel_i15 dec_i15 vdd 0 sg13g2_buf_1
rdec_i16 dec dec_i16 100
xbsel_i16 sel_i16 dec_i16 vdd 0 sg13g2_buf_1
rdec_i17 dec dec_i17 100
xbsel_i17 sel_i17 dec_i17 vdd 0 sg13g2_buf_1
rdec_i18 dec dec_i18 100
xbsel_i18 sel_i18 dec_i18 vdd 0 sg13g2_buf_1
rdec_i19 dec dec_i19 100
xbsel_i19 sel_i19 dec_i19 vdd 0 sg13g2_buf_1
rdec_i20 dec dec_i20 100
xbsel_i20 sel_i20 dec_i20 vdd 0 sg13g2_buf_1
rdec_i21 dec dec_i21 100
xbsel_i21 sel_i21 dec_i21 vdd 0 sg13g2_buf_1
rdec_i22 dec dec_i22 100
xbsel_i22 sel_i22 dec_i22 vdd 0 sg13g2_buf_1
rdec_i23 dec dec_i23 100
xbsel_i23 sel_i23 dec_i23 vdd 0 sg13g2_buf_1
rdec_i24 dec dec_i24 100
xbsel_i24 sel_i24 dec_i24 vdd 0 sg13g2_buf_1
rdec_i25 dec dec_i25 100
xbsel_i25 sel_i25 dec_i25 vdd 0 sg13g2_buf_1
rdec_i26 dec dec_i26 100
xbsel_i26 sel_i26 dec_i26 vdd 0 sg13g2_buf_1
rdec_i27 dec dec_i27 100
xbsel_i27 sel_i27 dec_i27 vdd 0 sg13g2_buf_1
rdec_i28 dec dec_i28 100
xbsel_i28 sel_i28 dec_i28 vdd 0 sg13g2_buf_1
rdec_i29 dec dec_i29 100
xbsel_i29 sel_i29 dec_i29 vdd 0 sg13g2_buf_1
rdec_i30 dec dec_i30 100
xbsel_i30 sel_i30 dec_i30 vdd 0 sg13g2_buf_1
rdec_i31 dec dec_i31 100
xbsel_i31 sel_i31 dec_i31 vdd 0 sg13g2_buf_1
rdec_i32 dec dec_i32 100
xbsel_i32 sel_i32 dec_i32 vdd 0 sg13g2_buf_1
rdec_i33 dec dec_i33 100
xbsel_i33 sel_i33 dec_i33 vdd 0 sg13g2_buf_1
rdec_q0 dec dec_q0 100
xbsel_q0 sel_q0 dec_q0 vdd 0 sg13g2_buf_1
rdec_q1 dec dec_q1 100
xbsel_q1 sel_q1 dec_q1 vdd 0 sg13g2_buf_1
rdec_q2 dec dec_q2 100
xbsel_q2 sel_q2 dec_q2 vdd 0 sg13g2_buf_1
rdec_q3 dec dec_q3 100
xbsel_q3 sel_q3 dec_q3 vdd 0 sg13g2_buf_1
rdec_q4 dec dec_q4 100
xbsel_q4 sel_q4 dec_q4 vdd 0 sg13g2_buf_1
rdec_q5 dec dec_q5 100
xbsel_q5 sel_q5 dec_q5 vdd 0 sg13g2_buf_1
rdec_q6 dec dec_q6 100
xbsel_q6 sel_q6 dec_q6 vdd 0 sg13g2_buf_1
rdec_q7 dec dec_q7 100
xbsel_q7 sel_q7 dec_q7 vdd 0 sg13g2_buf_1
rdec_q8 dec dec_q8 100
xbsel_q8 sel_q8 dec_q8 vdd 0 sg13g2_buf_1
rdec_q9 dec dec_q9 100
xbsel_q9 sel_q9 dec_q9 vdd 0 sg13g2_buf_1
rdec_q10 dec dec_q10 100
xbsel_q10 sel_q10 dec_q10 vdd 0 sg13g2_buf_1
rdec_q11 dec dec_q11 100
xbsel_q11 sel_q11 dec_q11 vdd 0 sg13g2_buf_1
rdec_q12 dec dec_q12 100
xbsel_q12 sel_q12 dec_q12 vdd 0 sg13g2_buf_1
rdec_q13 dec dec_q13 100
xbsel_q13 sel_q13 dec_q13 vdd 0 sg13g2_buf_1
rdec_q14 dec dec_q14 100
xbsel_q14 sel_q14 dec_q14 vdd 0 sg13g2_buf_1
rdec_q15 dec dec_q15 100
xbsel_q15 sel_q15 dec_q15 vdd 0 sg13g2_buf_1
rdec_q16 dec dec_q16 100
xbsel_q16 sel_q16 dec_q16 vdd 0 sg13g2_buf_1
rdec_q17 dec dec_q17 100
xbsel_q17 sel_q17 dec_q17 vdd 0 sg13g2_buf_1
rdec_q18 dec dec_q18 100
xbsel_q18 sel_q18 dec_q18 vdd 0 sg13g2_buf_1
rdec_q19 dec dec_q19 100
xbsel_q19 sel_q19 dec_q19 vdd 0 sg13g2_buf_1
rdec_q20 dec dec_q20 100
xbsel_q20 sel_q20 dec_q20 vdd 0 sg13g2_buf_1
rdec_q21 dec dec_q21 100
xbsel_q21 sel_q21 dec_q21 vdd 0 sg13g2_buf_1
rdec_q22 dec dec_q22 100
xbsel_q22 sel_q22 dec_q22 vdd 0 sg13g2_buf_1
rdec_q23 dec dec_q23 100
xbsel_q23 sel_q23 dec_q23 vdd 0 sg13g2_buf_1
rdec_q24 dec dec_q24 100
xbsel_q24 sel_q24 dec_q24 vdd 0 sg13g2_buf_1
rdec_q25 dec dec_q25 100
xbsel_q25 sel_q25 dec_q25 vdd 0 sg13g2_buf_1
rdec_q26 dec dec_q26 100
xbsel_q26 sel_q26 dec_q26 vdd 0 sg13g2_buf_1
rdec_q27 dec dec_q27 100
xbsel_q27 sel_q27 dec_q27 vdd 0 sg13g2_buf_1
rdec_q28 dec dec_q28 100
xbsel_q28 sel_q28 dec_q28 vdd 0 sg13g2_buf_1
rdec_q29 dec dec_q29 100
xbsel_q29 sel_q29 dec_q29 vdd 0 sg13g2_buf_1
rdec_q30 dec dec_q30 100
xbsel_q30 sel_q30 dec_q30 vdd 0 sg13g2_buf_1
rdec_q31 dec dec_q31 100
xbsel_q31 sel_q31 dec_q31 vdd 0 sg13g2_buf_1
rdec_q32 dec dec_q32 100
xbsel_q32 sel_q32 dec_q32 vdd 0 sg13g2_buf_1
rdec_q33 dec dec_q33 100
xbsel_q33 sel_q33 dec_q33 vdd 0 sg13g2_buf_1

* the pair's analog core
xcore sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_i8 sel_i9 sel_i10 sel_i11 sel_i12 sel_i13 sel_i14 sel_i15 sel_i16 sel_i17 sel_i18 sel_i19 sel_i20 sel_i21 sel_i22 sel_i23 sel_i24 sel_i25 sel_i26 sel_i27 sel_i28 sel_i29 sel_i30 sel_i31 sel_i32 sel_i33 sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7 sel_q8 sel_q9 sel_q10 sel_q11 sel_q12 sel_q13 sel_q14 sel_q15 sel_q16 sel_q17 sel_q18 sel_q19 sel_q20 sel_q21 sel_q22 sel_q23 sel_q24 sel_q25 sel_q26 sel_q27 sel_q28 sel_q29 sel_q30 sel_q31 sel_q32 sel_q33 clk pd iref outp_i outn_i outp_q outn_q vdd 0 leesteer_iq_core

.options method=gear reltol=1e-4
.save i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q)
.control
tran 0.5n 300n 0 2n
set wr_singlescale
set wr_vecnames
wrdata iq_gain.dat i(vsensep_i) i(vsensen_i) i(vsensep_q) i(vsensen_q)
rusage time
.endc
.end
