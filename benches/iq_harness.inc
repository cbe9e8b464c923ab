* Leesteer I/Q pair bench harness

* The deck joins the macro's supply pins vddm and vssm to the bench supply, directly or through a
* package, and includes the logic view (iq_logic_cosim.sp or iq_logic_gates.sp).
.include ../ip/leesteer_iq.sp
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

* input buffers, real edges into the macro pins
rclk clk_src clk_in 100
xbclk clk clk_in vdd 0 sg13g2_buf_4
rpd pd_src pd_in 100
xbpd pd pd_in vdd 0 sg13g2_buf_1
rtwos twos_src twos_in 100
xbtwos twos twos_in vdd 0 sg13g2_buf_1
rcode_i0 code_i_src0 code_i_in0 100
xbcode_i0 code_i0 code_i_in0 vdd 0 sg13g2_buf_1
rcode_i1 code_i_src1 code_i_in1 100
xbcode_i1 code_i1 code_i_in1 vdd 0 sg13g2_buf_1
rcode_i2 code_i_src2 code_i_in2 100
xbcode_i2 code_i2 code_i_in2 vdd 0 sg13g2_buf_1
rcode_i3 code_i_src3 code_i_in3 100
xbcode_i3 code_i3 code_i_in3 vdd 0 sg13g2_buf_1
rcode_i4 code_i_src4 code_i_in4 100
xbcode_i4 code_i4 code_i_in4 vdd 0 sg13g2_buf_1
rcode_i5 code_i_src5 code_i_in5 100
xbcode_i5 code_i5 code_i_in5 vdd 0 sg13g2_buf_1
rcode_i6 code_i_src6 code_i_in6 100
xbcode_i6 code_i6 code_i_in6 vdd 0 sg13g2_buf_1
rcode_i7 code_i_src7 code_i_in7 100
xbcode_i7 code_i7 code_i_in7 vdd 0 sg13g2_buf_1
rcode_q0 code_q_src0 code_q_in0 100
xbcode_q0 code_q0 code_q_in0 vdd 0 sg13g2_buf_1
rcode_q1 code_q_src1 code_q_in1 100
xbcode_q1 code_q1 code_q_in1 vdd 0 sg13g2_buf_1
rcode_q2 code_q_src2 code_q_in2 100
xbcode_q2 code_q2 code_q_in2 vdd 0 sg13g2_buf_1
rcode_q3 code_q_src3 code_q_in3 100
xbcode_q3 code_q3 code_q_in3 vdd 0 sg13g2_buf_1
rcode_q4 code_q_src4 code_q_in4 100
xbcode_q4 code_q4 code_q_in4 vdd 0 sg13g2_buf_1
rcode_q5 code_q_src5 code_q_in5 100
xbcode_q5 code_q5 code_q_in5 vdd 0 sg13g2_buf_1
rcode_q6 code_q_src6 code_q_in6 100
xbcode_q6 code_q6 code_q_in6 vdd 0 sg13g2_buf_1
rcode_q7 code_q_src7 code_q_in7 100
xbcode_q7 code_q7 code_q_in7 vdd 0 sg13g2_buf_1

* the pair
xiq code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6 code_i7 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 code_q7 clk pd twos iref outp_i outn_i outp_q outn_q vddm vssm leesteer_iq
