* Leesteer bench harness

* The macro itself comes from macro_rtl.inc or macro_gates.inc.

* supply and loads
vsupply vdd 0 {vdd}
vsensep vdd loadp 0
vsensen vdd loadn 0
xloadp loadp outp 0 rsil w=2u l=13.1u $ 50 ohm
xloadn loadn outn 0 rsil w=2u l=13.1u $ 50 ohm
xfiltp outp 0 cap_cmim w=36.5u l=36.5u $ 2 pF filter input
xfiltn outn 0 cap_cmim w=36.5u l=36.5u $ 2 pF filter input

* input buffers, real edges into the macro pins
rclk clk_src clk_in 100
xbclk clk clk_in vdd 0 sg13g2_buf_4
rpd pd_src pd_in 100
xbpd pd pd_in vdd 0 sg13g2_buf_1
rcode0 code_src0 code_in0 100
xbcode0 code0 code_in0 vdd 0 sg13g2_buf_1
rcode1 code_src1 code_in1 100
xbcode1 code1 code_in1 vdd 0 sg13g2_buf_1
rcode2 code_src2 code_in2 100
xbcode2 code2 code_in2 vdd 0 sg13g2_buf_1
rcode3 code_src3 code_in3 100
xbcode3 code3 code_in3 vdd 0 sg13g2_buf_1
rcode4 code_src4 code_in4 100
xbcode4 code4 code_in4 vdd 0 sg13g2_buf_1
rcode5 code_src5 code_in5 100
xbcode5 code5 code_in5 vdd 0 sg13g2_buf_1
rcode6 code_src6 code_in6 100
xbcode6 code6 code_in6 vdd 0 sg13g2_buf_1
rcode7 code_src7 code_in7 100
xbcode7 code7 code_in7 vdd 0 sg13g2_buf_1
