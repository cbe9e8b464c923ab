* Leesteer logic, synthesised kit cells

* Netlist from make logic-netlist
.include "$ROOT/build/logic/leesteer_logic_gates.sp"

.subckt logic_gates clk pd code0 code1 code2 code3 code4 code5 code6 code7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33
+ vdd vss

* Decoder, register and reset synchroniser
xcore clk pd code0 code1 code2 code3 code4 code5 code6 code7
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31 rsel32 rsel33
+ vdd vss leesteer_logic_gates

* Select buffers
xbuf0 sel0 rsel0 vdd vss sg13g2_buf_1 $ same buffer as the co-simulated logic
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

.ends logic_gates
