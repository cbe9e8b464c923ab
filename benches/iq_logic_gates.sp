* Leesteer I/Q logic, synthesised kit cells

* Netlist from make iq-logic-netlist
.include "$ROOT/build/logic/leesteer_iq_logic_gates.sp"

.subckt iq_logic clk pd twos code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6 code_i7 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 code_q7
+ sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_i8 sel_i9 sel_i10 sel_i11 sel_i12 sel_i13 sel_i14 sel_i15 sel_i16 sel_i17 sel_i18 sel_i19 sel_i20 sel_i21 sel_i22 sel_i23 sel_i24 sel_i25 sel_i26 sel_i27 sel_i28 sel_i29 sel_i30 sel_i31 sel_i32 sel_i33
+ sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7 sel_q8 sel_q9 sel_q10 sel_q11 sel_q12 sel_q13 sel_q14 sel_q15 sel_q16 sel_q17 sel_q18 sel_q19 sel_q20 sel_q21 sel_q22 sel_q23 sel_q24 sel_q25 sel_q26 sel_q27 sel_q28 sel_q29 sel_q30 sel_q31 sel_q32 sel_q33
+ vdd vss

* Decoders, registers and shared reset synchroniser
xcore clk pd twos code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6 code_i7 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 code_q7
+ rsel_i0 rsel_i1 rsel_i2 rsel_i3 rsel_i4 rsel_i5 rsel_i6 rsel_i7 rsel_i8 rsel_i9 rsel_i10 rsel_i11 rsel_i12 rsel_i13 rsel_i14 rsel_i15 rsel_i16 rsel_i17 rsel_i18 rsel_i19 rsel_i20 rsel_i21 rsel_i22 rsel_i23 rsel_i24 rsel_i25 rsel_i26 rsel_i27 rsel_i28 rsel_i29 rsel_i30 rsel_i31 rsel_i32 rsel_i33
+ rsel_q0 rsel_q1 rsel_q2 rsel_q3 rsel_q4 rsel_q5 rsel_q6 rsel_q7 rsel_q8 rsel_q9 rsel_q10 rsel_q11 rsel_q12 rsel_q13 rsel_q14 rsel_q15 rsel_q16 rsel_q17 rsel_q18 rsel_q19 rsel_q20 rsel_q21 rsel_q22 rsel_q23 rsel_q24 rsel_q25 rsel_q26 rsel_q27 rsel_q28 rsel_q29 rsel_q30 rsel_q31 rsel_q32 rsel_q33
+ vdd vss leesteer_iq_logic_gates

* Select buffers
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
