* Leesteer I/Q pair analog core

* The pair shares one reference and one power-down. Each channel has its own vhi servo with its
* decoupling, driver bank, steering cells and source matrix, so that one channel's gate-charge droop
* never reaches the other's switch gates.
.subckt leesteer_iq_core sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_i8 sel_i9 sel_i10 sel_i11 sel_i12 sel_i13 sel_i14 sel_i15 sel_i16 sel_i17 sel_i18 sel_i19 sel_i20 sel_i21 sel_i22 sel_i23 sel_i24 sel_i25 sel_i26 sel_i27 sel_i28 sel_i29 sel_i30 sel_i31 sel_i32 sel_i33 sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7 sel_q8 sel_q9 sel_q10 sel_q11 sel_q12 sel_q13 sel_q14 sel_q15 sel_q16 sel_q17 sel_q18 sel_q19 sel_q20 sel_q21 sel_q22 sel_q23 sel_q24 sel_q25 sel_q26 sel_q27 sel_q28 sel_q29 sel_q30 sel_q31 sel_q32 sel_q33 clk pd iref outp_i outn_i outp_q outn_q vdd vss

* shared reference, vb1 diode and feed doubled for two arrays
* pgate carries twice the single channel's mirror units, so the boost and the vb1 precharge are
* doubled too (one iref, 20 units).
xref iref vb1 vb2 v2t pgate vdd vss reference units=80
xpd pd iref vb1 vb2 pgate pdb pren vdd vss power_down units=80 boost=4 precharge=20
cwire_vb1 vb1 vss 400f $ bias route to both matrices, estimate
cwire_vb2 vb2 vss 200f $ cascode gate route to both arrays, estimate

* clock routes
* The pin feeds both driver banks' spines from one point, on routes drawn alike.
rclk_i clk clk_i 50 $ route to I's spine, estimate
cclk_i clk_i vss 30f $ route to I's spine, estimate
rclk_q clk clk_q 50 $ same route to Q's spine
cclk_q clk_q vss 30f $ same route to Q's spine

* channel I
xdrivers_i sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_i8 sel_i9 sel_i10 sel_i11 sel_i12 sel_i13 sel_i14 sel_i15 sel_i16 sel_i17 sel_i18 sel_i19 sel_i20 sel_i21 sel_i22 sel_i23 sel_i24 sel_i25 sel_i26 sel_i27 sel_i28 sel_i29 sel_i30 sel_i31 sel_i32 sel_i33 clk_i pd vhi_i vdd vss swp_i0 swp_i1 swp_i2 swp_i3 swp_i4 swp_i5 swp_i6 swp_i7 swp_i8 swp_i9 swp_i10 swp_i11 swp_i12 swp_i13 swp_i14 swp_i15 swp_i16 swp_i17 swp_i18 swp_i19 swp_i20 swp_i21 swp_i22 swp_i23 swp_i24 swp_i25 swp_i26 swp_i27 swp_i28 swp_i29 swp_i30 swp_i31 swp_i32 swp_i33 swn_i0 swn_i1 swn_i2 swn_i3 swn_i4 swn_i5 swn_i6 swn_i7 swn_i8 swn_i9 swn_i10 swn_i11 swn_i12 swn_i13 swn_i14 swn_i15 swn_i16 swn_i17 swn_i18 swn_i19 swn_i20 swn_i21 swn_i22 swn_i23 swn_i24 swn_i25 swn_i26 swn_i27 swn_i28 swn_i29 swn_i30 swn_i31 swn_i32 swn_i33 driver_bank
xarray_i swp_i0 swp_i1 swp_i2 swp_i3 swp_i4 swp_i5 swp_i6 swp_i7 swp_i8 swp_i9 swp_i10 swp_i11 swp_i12 swp_i13 swp_i14 swp_i15 swp_i16 swp_i17 swp_i18 swp_i19 swp_i20 swp_i21 swp_i22 swp_i23 swp_i24 swp_i25 swp_i26 swp_i27 swp_i28 swp_i29 swp_i30 swp_i31 swp_i32 swp_i33 swn_i0 swn_i1 swn_i2 swn_i3 swn_i4 swn_i5 swn_i6 swn_i7 swn_i8 swn_i9 swn_i10 swn_i11 swn_i12 swn_i13 swn_i14 swn_i15 swn_i16 swn_i17 swn_i18 swn_i19 swn_i20 swn_i21 swn_i22 swn_i23 swn_i24 swn_i25 swn_i26 swn_i27 swn_i28 swn_i29 swn_i30 swn_i31 swn_i32 swn_i33 vb1 vb2 outp_i outn_i vss_i current_array
xservo_i pd pdb pren vb1 vb2 v2t pgate vhi_i vpass_i v2r_i v2r_i vdd vss vhi_servo
cwire_vhi_i vhi_i vss 150f $ vhi route along the driver row, estimate

* channel Q
xdrivers_q sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7 sel_q8 sel_q9 sel_q10 sel_q11 sel_q12 sel_q13 sel_q14 sel_q15 sel_q16 sel_q17 sel_q18 sel_q19 sel_q20 sel_q21 sel_q22 sel_q23 sel_q24 sel_q25 sel_q26 sel_q27 sel_q28 sel_q29 sel_q30 sel_q31 sel_q32 sel_q33 clk_q pd vhi_q vdd vss swp_q0 swp_q1 swp_q2 swp_q3 swp_q4 swp_q5 swp_q6 swp_q7 swp_q8 swp_q9 swp_q10 swp_q11 swp_q12 swp_q13 swp_q14 swp_q15 swp_q16 swp_q17 swp_q18 swp_q19 swp_q20 swp_q21 swp_q22 swp_q23 swp_q24 swp_q25 swp_q26 swp_q27 swp_q28 swp_q29 swp_q30 swp_q31 swp_q32 swp_q33 swn_q0 swn_q1 swn_q2 swn_q3 swn_q4 swn_q5 swn_q6 swn_q7 swn_q8 swn_q9 swn_q10 swn_q11 swn_q12 swn_q13 swn_q14 swn_q15 swn_q16 swn_q17 swn_q18 swn_q19 swn_q20 swn_q21 swn_q22 swn_q23 swn_q24 swn_q25 swn_q26 swn_q27 swn_q28 swn_q29 swn_q30 swn_q31 swn_q32 swn_q33 driver_bank
xarray_q swp_q0 swp_q1 swp_q2 swp_q3 swp_q4 swp_q5 swp_q6 swp_q7 swp_q8 swp_q9 swp_q10 swp_q11 swp_q12 swp_q13 swp_q14 swp_q15 swp_q16 swp_q17 swp_q18 swp_q19 swp_q20 swp_q21 swp_q22 swp_q23 swp_q24 swp_q25 swp_q26 swp_q27 swp_q28 swp_q29 swp_q30 swp_q31 swp_q32 swp_q33 swn_q0 swn_q1 swn_q2 swn_q3 swn_q4 swn_q5 swn_q6 swn_q7 swn_q8 swn_q9 swn_q10 swn_q11 swn_q12 swn_q13 swn_q14 swn_q15 swn_q16 swn_q17 swn_q18 swn_q19 swn_q20 swn_q21 swn_q22 swn_q23 swn_q24 swn_q25 swn_q26 swn_q27 swn_q28 swn_q29 swn_q30 swn_q31 swn_q32 swn_q33 vb1 vb2 outp_q outn_q vss_q current_array
xservo_q pd pdb pren vb1 vb2 v2t pgate vhi_q vpass_q v2r_q v2r_q vdd vss vhi_servo
cwire_vhi_q vhi_q vss 150f $ vhi route along the driver row, estimate

* array returns
* Each array's vss runs to the point where the vb1 diode's source sits, on straps drawn alike,
* because 1 mV between the two returns is about 0.8 % of gain between the channels.
rret_i vss_i vss 0.1 $ wide top-metal strap, estimate
rret_q vss_q vss 0.1 $ same strap as I's
.ends leesteer_iq_core
