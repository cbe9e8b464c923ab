* Leesteer I/Q logic, RTL co-simulation

.subckt iq_logic clk pd twos code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6 code_i7 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 code_q7
+ sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_i8 sel_i9 sel_i10 sel_i11 sel_i12 sel_i13 sel_i14 sel_i15 sel_i16 sel_i17 sel_i18 sel_i19 sel_i20 sel_i21 sel_i22 sel_i23 sel_i24 sel_i25 sel_i26 sel_i27 sel_i28 sel_i29 sel_i30 sel_i31 sel_i32 sel_i33
+ sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7 sel_q8 sel_q9 sel_q10 sel_q11 sel_q12 sel_q13 sel_q14 sel_q15 sel_q16 sel_q17 sel_q18 sel_q19 sel_q20 sel_q21 sel_q22 sel_q23 sel_q24 sel_q25 sel_q26 sel_q27 sel_q28 sel_q29 sel_q30 sel_q31 sel_q32 sel_q33
+ vdd vss

* Input bridges
* One threshold at vdd/2 so that a clock edge never passes through an unknown level, which Verilog would count as a second posedge.
ainputs [%vd(clk vss) %vd(pd vss) %vd(twos vss) %vd(code_i7 vss) %vd(code_i6 vss) %vd(code_i5 vss)
+ %vd(code_i4 vss) %vd(code_i3 vss) %vd(code_i2 vss) %vd(code_i1 vss) %vd(code_i0 vss)
+ %vd(code_q7 vss) %vd(code_q6 vss) %vd(code_q5 vss) %vd(code_q4 vss) %vd(code_q3 vss)
+ %vd(code_q2 vss) %vd(code_q1 vss) %vd(code_q0 vss)]
+ [dclk dpd dtwos dcode_i7 dcode_i6 dcode_i5 dcode_i4 dcode_i3 dcode_i2 dcode_i1 dcode_i0 dcode_q7
+ dcode_q6 dcode_q5 dcode_q4 dcode_q3 dcode_q2 dcode_q1 dcode_q0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL in Icarus
* Vectors map most significant bit first, in port order (clk, pd, twos, code_i[7:0], code_q[7:0];
* sel_i_high, sel_i_low, sel_q_high, sel_q_low).
artl [dclk dpd dtwos dcode_i7 dcode_i6 dcode_i5 dcode_i4 dcode_i3 dcode_i2 dcode_i1 dcode_i0
+ dcode_q7 dcode_q6 dcode_q5 dcode_q4 dcode_q3 dcode_q2 dcode_q1 dcode_q0]
+ [dsel_i33 dsel_i32 dsel_i31 dsel_i30 dsel_i29 dsel_i28 dsel_i27 dsel_i26 dsel_i25 dsel_i24
+ dsel_i23 dsel_i22 dsel_i21 dsel_i20 dsel_i19 dsel_i18 dsel_i17 dsel_i16 dsel_i15 dsel_i14
+ dsel_i13 dsel_i12 dsel_i11 dsel_i10 dsel_i9 dsel_i8 dsel_i7 dsel_i6 dsel_i5 dsel_i4 dsel_i3
+ dsel_i2 dsel_i1 dsel_i0 dsel_q33 dsel_q32 dsel_q31 dsel_q30 dsel_q29 dsel_q28 dsel_q27 dsel_q26
+ dsel_q25 dsel_q24 dsel_q23 dsel_q22 dsel_q21 dsel_q20 dsel_q19 dsel_q18 dsel_q17 dsel_q16
+ dsel_q15 dsel_q14 dsel_q13 dsel_q12 dsel_q11 dsel_q10 dsel_q9 dsel_q8 dsel_q7 dsel_q6 dsel_q5
+ dsel_q4 dsel_q3 dsel_q2 dsel_q1 dsel_q0] logic_rtl
* The 100 ps delay stands for the register's clock-to-output, which is about 130 ps for the
* kit-cell register at fast.
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/leesteer_iq_logic_cosim.vvp"] delay=100p

* Output bridges
aoutputs [dsel_i0 dsel_i1 dsel_i2 dsel_i3 dsel_i4 dsel_i5 dsel_i6 dsel_i7 dsel_i8 dsel_i9 dsel_i10
+ dsel_i11 dsel_i12 dsel_i13 dsel_i14 dsel_i15 dsel_i16 dsel_i17 dsel_i18 dsel_i19 dsel_i20
+ dsel_i21 dsel_i22 dsel_i23 dsel_i24 dsel_i25 dsel_i26 dsel_i27 dsel_i28 dsel_i29 dsel_i30
+ dsel_i31 dsel_i32 dsel_i33 dsel_q0 dsel_q1 dsel_q2 dsel_q3 dsel_q4 dsel_q5 dsel_q6 dsel_q7
+ dsel_q8 dsel_q9 dsel_q10 dsel_q11 dsel_q12 dsel_q13 dsel_q14 dsel_q15 dsel_q16 dsel_q17 dsel_q18
+ dsel_q19 dsel_q20 dsel_q21 dsel_q22 dsel_q23 dsel_q24 dsel_q25 dsel_q26 dsel_q27 dsel_q28
+ dsel_q29 dsel_q30 dsel_q31 dsel_q32 dsel_q33]
+ [rsel_i0 rsel_i1 rsel_i2 rsel_i3 rsel_i4 rsel_i5 rsel_i6 rsel_i7 rsel_i8 rsel_i9 rsel_i10
+ rsel_i11 rsel_i12 rsel_i13 rsel_i14 rsel_i15 rsel_i16 rsel_i17 rsel_i18 rsel_i19 rsel_i20
+ rsel_i21 rsel_i22 rsel_i23 rsel_i24 rsel_i25 rsel_i26 rsel_i27 rsel_i28 rsel_i29 rsel_i30
+ rsel_i31 rsel_i32 rsel_i33 rsel_q0 rsel_q1 rsel_q2 rsel_q3 rsel_q4 rsel_q5 rsel_q6 rsel_q7
+ rsel_q8 rsel_q9 rsel_q10 rsel_q11 rsel_q12 rsel_q13 rsel_q14 rsel_q15 rsel_q16 rsel_q17 rsel_q18
+ rsel_q19 rsel_q20 rsel_q21 rsel_q22 rsel_q23 rsel_q24 rsel_q25 rsel_q26 rsel_q27 rsel_q28
+ rsel_q29 rsel_q30 rsel_q31 rsel_q32 rsel_q33] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Select buffers
* The bridges drive against ground, so vss must be the 0 V node of the deck.
xbuf_sel_i0 sel_i0 rsel_i0 vdd vss sg13g2_buf_1
xbuf_sel_i1 sel_i1 rsel_i1 vdd vss sg13g2_buf_1
xbuf_sel_i2 sel_i2 rsel_i2 vdd vss sg13g2_buf_1
xbuf_sel_i3 sel_i3 rsel_i3 vdd vss sg13g2_buf_1
xbuf_sel_i4 sel_i4 rsel_i4 vdd vss sg13g2_buf_1
xbuf_sel_i5 sel_i5 rsel_i5 vdd vss sg13g2_buf_1
xbuf_sel_i6 sel_i6 rsel_i6 vdd vss sg13g2_buf_1
xbuf_sel_i7 sel_i7 rsel_i7 vdd vss sg13g2_buf_1
xbuf_sel_i8 sel_i8 rsel_i8 vdd vss sg13g2_buf_1
xbuf_sel_i9 sel_i9 rsel_i9 vdd vss sg13g2_buf_1
xbuf_sel_i10 sel_i10 rsel_i10 vdd vss sg13g2_buf_1
xbuf_sel_i11 sel_i11 rsel_i11 vdd vss sg13g2_buf_1
xbuf_sel_i12 sel_i12 rsel_i12 vdd vss sg13g2_buf_1
xbuf_sel_i13 sel_i13 rsel_i13 vdd vss sg13g2_buf_1
xbuf_sel_i14 sel_i14 rsel_i14 vdd vss sg13g2_buf_1
xbuf_sel_i15 sel_i15 rsel_i15 vdd vss sg13g2_buf_1
xbuf_sel_i16 sel_i16 rsel_i16 vdd vss sg13g2_buf_1
xbuf_sel_i17 sel_i17 rsel_i17 vdd vss sg13g2_buf_1
xbuf_sel_i18 sel_i18 rsel_i18 vdd vss sg13g2_buf_1
xbuf_sel_i19 sel_i19 rsel_i19 vdd vss sg13g2_buf_1
xbuf_sel_i20 sel_i20 rsel_i20 vdd vss sg13g2_buf_1
xbuf_sel_i21 sel_i21 rsel_i21 vdd vss sg13g2_buf_1
xbuf_sel_i22 sel_i22 rsel_i22 vdd vss sg13g2_buf_1
xbuf_sel_i23 sel_i23 rsel_i23 vdd vss sg13g2_buf_1
xbuf_sel_i24 sel_i24 rsel_i24 vdd vss sg13g2_buf_1
xbuf_sel_i25 sel_i25 rsel_i25 vdd vss sg13g2_buf_1
xbuf_sel_i26 sel_i26 rsel_i26 vdd vss sg13g2_buf_1
xbuf_sel_i27 sel_i27 rsel_i27 vdd vss sg13g2_buf_1
xbuf_sel_i28 sel_i28 rsel_i28 vdd vss sg13g2_buf_1
xbuf_sel_i29 sel_i29 rsel_i29 vdd vss sg13g2_buf_1
xbuf_sel_i30 sel_i30 rsel_i30 vdd vss sg13g2_buf_1
xbuf_sel_i31 sel_i31 rsel_i31 vdd vss sg13g2_buf_1
xbuf_sel_i32 sel_i32 rsel_i32 vdd vss sg13g2_buf_1
xbuf_sel_i33 sel_i33 rsel_i33 vdd vss sg13g2_buf_1
xbuf_sel_q0 sel_q0 rsel_q0 vdd vss sg13g2_buf_1
xbuf_sel_q1 sel_q1 rsel_q1 vdd vss sg13g2_buf_1
xbuf_sel_q2 sel_q2 rsel_q2 vdd vss sg13g2_buf_1
xbuf_sel_q3 sel_q3 rsel_q3 vdd vss sg13g2_buf_1
xbuf_sel_q4 sel_q4 rsel_q4 vdd vss sg13g2_buf_1
xbuf_sel_q5 sel_q5 rsel_q5 vdd vss sg13g2_buf_1
xbuf_sel_q6 sel_q6 rsel_q6 vdd vss sg13g2_buf_1
xbuf_sel_q7 sel_q7 rsel_q7 vdd vss sg13g2_buf_1
xbuf_sel_q8 sel_q8 rsel_q8 vdd vss sg13g2_buf_1
xbuf_sel_q9 sel_q9 rsel_q9 vdd vss sg13g2_buf_1
xbuf_sel_q10 sel_q10 rsel_q10 vdd vss sg13g2_buf_1
xbuf_sel_q11 sel_q11 rsel_q11 vdd vss sg13g2_buf_1
xbuf_sel_q12 sel_q12 rsel_q12 vdd vss sg13g2_buf_1
xbuf_sel_q13 sel_q13 rsel_q13 vdd vss sg13g2_buf_1
xbuf_sel_q14 sel_q14 rsel_q14 vdd vss sg13g2_buf_1
xbuf_sel_q15 sel_q15 rsel_q15 vdd vss sg13g2_buf_1
xbuf_sel_q16 sel_q16 rsel_q16 vdd vss sg13g2_buf_1
xbuf_sel_q17 sel_q17 rsel_q17 vdd vss sg13g2_buf_1
xbuf_sel_q18 sel_q18 rsel_q18 vdd vss sg13g2_buf_1
xbuf_sel_q19 sel_q19 rsel_q19 vdd vss sg13g2_buf_1
xbuf_sel_q20 sel_q20 rsel_q20 vdd vss sg13g2_buf_1
xbuf_sel_q21 sel_q21 rsel_q21 vdd vss sg13g2_buf_1
xbuf_sel_q22 sel_q22 rsel_q22 vdd vss sg13g2_buf_1
xbuf_sel_q23 sel_q23 rsel_q23 vdd vss sg13g2_buf_1
xbuf_sel_q24 sel_q24 rsel_q24 vdd vss sg13g2_buf_1
xbuf_sel_q25 sel_q25 rsel_q25 vdd vss sg13g2_buf_1
xbuf_sel_q26 sel_q26 rsel_q26 vdd vss sg13g2_buf_1
xbuf_sel_q27 sel_q27 rsel_q27 vdd vss sg13g2_buf_1
xbuf_sel_q28 sel_q28 rsel_q28 vdd vss sg13g2_buf_1
xbuf_sel_q29 sel_q29 rsel_q29 vdd vss sg13g2_buf_1
xbuf_sel_q30 sel_q30 rsel_q30 vdd vss sg13g2_buf_1
xbuf_sel_q31 sel_q31 rsel_q31 vdd vss sg13g2_buf_1
xbuf_sel_q32 sel_q32 rsel_q32 vdd vss sg13g2_buf_1
xbuf_sel_q33 sel_q33 rsel_q33 vdd vss sg13g2_buf_1

.ends iq_logic
