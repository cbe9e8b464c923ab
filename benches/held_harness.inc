* Leesteer held-code harness

* core without its logic, selects from dec0 to dec33
.include ../ip/leesteer_core.sp
.include ../ip/current_array.sp

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock held low, so every driver latch stays open and follows its select
vclk clk_src 0 0
vpd pd_src 0 0
vcode0 code_src0 0 0
vcode1 code_src1 0 0
vcode2 code_src2 0 0
vcode3 code_src3 0 0
vcode4 code_src4 0 0
vcode5 code_src5 0 0
vcode6 code_src6 0 0
vcode7 code_src7 0 0

* select buffers, the kit cell that drives each select in the whole circuit
rdec0 dec0 dec_in0 100
xbsel0 sel0 dec_in0 vdd 0 sg13g2_buf_1
rdec1 dec1 dec_in1 100
xbsel1 sel1 dec_in1 vdd 0 sg13g2_buf_1
rdec2 dec2 dec_in2 100
xbsel2 sel2 dec_in2 vdd 0 sg13g2_buf_1
rdec3 dec3 dec_in3 100
xbsel3 sel3 dec_in3 vdd 0 sg13g2_buf_1
rdec4 dec4 dec_in4 100
xbsel4 sel4 dec_in4 vdd 0 sg13g2_buf_1
rdec5 dec5 dec_in5 100
xbsel5 sel5 dec_in5 vdd 0 sg13g2_buf_1
rdec6 dec6 dec_in6 100
xbsel6 sel6 dec_in6 vdd 0 sg13g2_buf_1
rdec7 dec7 dec_in7 100
xbsel7 sel7 dec_in7 vdd 0 sg13g2_buf_1
rdec8 dec8 dec_in8 100
xbsel8 sel8 dec_in8 vdd 0 sg13g2_buf_1
rdec9 dec9 dec_in9 100
xbsel9 sel9 dec_in9 vdd 0 sg13g2_buf_1
rdec10 dec10 dec_in10 100
xbsel10 sel10 dec_in10 vdd 0 sg13g2_buf_1
rdec11 dec11 dec_in11 100
xbsel11 sel11 dec_in11 vdd 0 sg13g2_buf_1
rdec12 dec12 dec_in12 100
xbsel12 sel12 dec_in12 vdd 0 sg13g2_buf_1
rdec13 dec13 dec_in13 100
xbsel13 sel13 dec_in13 vdd 0 sg13g2_buf_1
rdec14 dec14 dec_in14 100
xbsel14 sel14 dec_in14 vdd 0 sg13g2_buf_1
rdec15 dec15 dec_in15 100
xbsel15 sel15 dec_in15 vdd 0 sg13g2_buf_1
rdec16 dec16 dec_in16 100
xbsel16 sel16 dec_in16 vdd 0 sg13g2_buf_1
rdec17 dec17 dec_in17 100
xbsel17 sel17 dec_in17 vdd 0 sg13g2_buf_1
rdec18 dec18 dec_in18 100
xbsel18 sel18 dec_in18 vdd 0 sg13g2_buf_1
rdec19 dec19 dec_in19 100
xbsel19 sel19 dec_in19 vdd 0 sg13g2_buf_1
rdec20 dec20 dec_in20 100
xbsel20 sel20 dec_in20 vdd 0 sg13g2_buf_1
rdec21 dec21 dec_in21 100
xbsel21 sel21 dec_in21 vdd 0 sg13g2_buf_1
rdec22 dec22 dec_in22 100
xbsel22 sel22 dec_in22 vdd 0 sg13g2_buf_1
rdec23 dec23 dec_in23 100
xbsel23 sel23 dec_in23 vdd 0 sg13g2_buf_1
rdec24 dec24 dec_in24 100
xbsel24 sel24 dec_in24 vdd 0 sg13g2_buf_1
rdec25 dec25 dec_in25 100
xbsel25 sel25 dec_in25 vdd 0 sg13g2_buf_1
rdec26 dec26 dec_in26 100
xbsel26 sel26 dec_in26 vdd 0 sg13g2_buf_1
rdec27 dec27 dec_in27 100
xbsel27 sel27 dec_in27 vdd 0 sg13g2_buf_1
rdec28 dec28 dec_in28 100
xbsel28 sel28 dec_in28 vdd 0 sg13g2_buf_1
rdec29 dec29 dec_in29 100
xbsel29 sel29 dec_in29 vdd 0 sg13g2_buf_1
rdec30 dec30 dec_in30 100
xbsel30 sel30 dec_in30 vdd 0 sg13g2_buf_1
rdec31 dec31 dec_in31 100
xbsel31 sel31 dec_in31 vdd 0 sg13g2_buf_1
rdec32 dec32 dec_in32 100
xbsel32 sel32 dec_in32 vdd 0 sg13g2_buf_1
rdec33 dec33 dec_in33 100
xbsel33 sel33 dec_in33 vdd 0 sg13g2_buf_1

xcore sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 clk pd iref outp outn vdd 0 leesteer_core
