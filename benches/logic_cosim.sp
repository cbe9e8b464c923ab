* Leesteer logic, RTL co-simulation

.subckt logic_cosim clk pd code0 code1 code2 code3 code4 code5 code6 code7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33
+ vdd vss

* Input bridges
* One threshold at vdd/2 so that a clock edge never passes through an unknown level, which Verilog would count as a second posedge.
ainputs [%vd(clk vss) %vd(pd vss) %vd(code7 vss) %vd(code6 vss)
+ %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss)
+ %vd(code1 vss) %vd(code0 vss)]
+ [dclk dpd dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL in Icarus
* Vectors map most significant bit first, in port order (clk, pd, code[7:0]; sel_high, sel_low).
artl [dclk dpd dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dsel33 dsel32 dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22 dsel21 dsel20 dsel19 dsel18 dsel17
+ dsel16 dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] logic_rtl
* The 100 ps delay stands for the register's clock-to-output, which is about 130 ps for the
* kit-cell register at fast. With 10 ps the selects reached the drivers before their latches closed.
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/leesteer_logic_cosim.vvp"] delay=100p

* Output bridges
aoutputs [dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13 dsel14 dsel15 dsel16
+ dsel17 dsel18 dsel19 dsel20 dsel21 dsel22 dsel23 dsel24 dsel25 dsel26 dsel27 dsel28 dsel29 dsel30 dsel31 dsel32 dsel33]
+ [rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16
+ rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31 rsel32 rsel33] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Select buffers
* The bridges drive against ground, so vss must be the 0 V node of the deck.
xbuf0 sel0 rsel0 vdd vss sg13g2_buf_1 $ real edge and drive into the switch driver input
xbuf1 sel1 rsel1 vdd vss sg13g2_buf_1
xbuf2 sel2 rsel2 vdd vss sg13g2_buf_1
xbuf3 sel3 rsel3 vdd vss sg13g2_buf_1
xbuf4 sel4 rsel4 vdd vss sg13g2_buf_1
xbuf5 sel5 rsel5 vdd vss sg13g2_buf_1
xbuf6 sel6 rsel6 vdd vss sg13g2_buf_1
xbuf7 sel7 rsel7 vdd vss sg13g2_buf_1
xbuf8 sel8 rsel8 vdd vss sg13g2_buf_1
xbuf9 sel9 rsel9 vdd vss sg13g2_buf_1
xbuf10 sel10 rsel10 vdd vss sg13g2_buf_1
xbuf11 sel11 rsel11 vdd vss sg13g2_buf_1
xbuf12 sel12 rsel12 vdd vss sg13g2_buf_1
xbuf13 sel13 rsel13 vdd vss sg13g2_buf_1
xbuf14 sel14 rsel14 vdd vss sg13g2_buf_1
xbuf15 sel15 rsel15 vdd vss sg13g2_buf_1
xbuf16 sel16 rsel16 vdd vss sg13g2_buf_1
xbuf17 sel17 rsel17 vdd vss sg13g2_buf_1
xbuf18 sel18 rsel18 vdd vss sg13g2_buf_1
xbuf19 sel19 rsel19 vdd vss sg13g2_buf_1
xbuf20 sel20 rsel20 vdd vss sg13g2_buf_1
xbuf21 sel21 rsel21 vdd vss sg13g2_buf_1
xbuf22 sel22 rsel22 vdd vss sg13g2_buf_1
xbuf23 sel23 rsel23 vdd vss sg13g2_buf_1
xbuf24 sel24 rsel24 vdd vss sg13g2_buf_1
xbuf25 sel25 rsel25 vdd vss sg13g2_buf_1
xbuf26 sel26 rsel26 vdd vss sg13g2_buf_1
xbuf27 sel27 rsel27 vdd vss sg13g2_buf_1
xbuf28 sel28 rsel28 vdd vss sg13g2_buf_1
xbuf29 sel29 rsel29 vdd vss sg13g2_buf_1
xbuf30 sel30 rsel30 vdd vss sg13g2_buf_1
xbuf31 sel31 rsel31 vdd vss sg13g2_buf_1
xbuf32 sel32 rsel32 vdd vss sg13g2_buf_1
xbuf33 sel33 rsel33 vdd vss sg13g2_buf_1

.ends logic_cosim
