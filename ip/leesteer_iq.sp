* Leesteer I/Q pair

* The logic view comes from the bench: iq_logic in RTL co-simulation or as kit cells.
.subckt leesteer_iq code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6 code_i7 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 code_q7 clk pd twos iref outp_i outn_i outp_q outn_q vdd vss
xlogic clk pd twos code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6 code_i7 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 code_q7 sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_i8 sel_i9 sel_i10 sel_i11 sel_i12 sel_i13 sel_i14 sel_i15 sel_i16 sel_i17 sel_i18 sel_i19 sel_i20 sel_i21 sel_i22 sel_i23 sel_i24 sel_i25 sel_i26 sel_i27 sel_i28 sel_i29 sel_i30 sel_i31 sel_i32 sel_i33 sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7 sel_q8 sel_q9 sel_q10 sel_q11 sel_q12 sel_q13 sel_q14 sel_q15 sel_q16 sel_q17 sel_q18 sel_q19 sel_q20 sel_q21 sel_q22 sel_q23 sel_q24 sel_q25 sel_q26 sel_q27 sel_q28 sel_q29 sel_q30 sel_q31 sel_q32 sel_q33 vdd vss iq_logic
xcore sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_i8 sel_i9 sel_i10 sel_i11 sel_i12 sel_i13 sel_i14 sel_i15 sel_i16 sel_i17 sel_i18 sel_i19 sel_i20 sel_i21 sel_i22 sel_i23 sel_i24 sel_i25 sel_i26 sel_i27 sel_i28 sel_i29 sel_i30 sel_i31 sel_i32 sel_i33 sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7 sel_q8 sel_q9 sel_q10 sel_q11 sel_q12 sel_q13 sel_q14 sel_q15 sel_q16 sel_q17 sel_q18 sel_q19 sel_q20 sel_q21 sel_q22 sel_q23 sel_q24 sel_q25 sel_q26 sel_q27 sel_q28 sel_q29 sel_q30 sel_q31 sel_q32 sel_q33 clk pd iref outp_i outn_i outp_q outn_q vdd vss leesteer_iq_core
.ends leesteer_iq
