* Leesteer macro with its logic as synthesised kit cells, every block on a metered supply
* vmeter_* each carry one block's supply current, so a bench can print each share.

.include logic_gates.sp
.include core_split.inc
.include ../ip/current_array.sp

vmeter_logic vdd vdd_logic 0
vmeter_drv vdd vdd_drv 0
vmeter_bias vdd vdd_bias 0
vmeter_pd vdd vdd_pd 0
xlogic clk pd code0 code1 code2 code3 code4 code5 code6 code7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 vdd_logic 0 logic_gates
xcore sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 clk pd iref outp outn vdd_drv vdd_bias vdd_pd 0 v2r v2r leesteer_core_split
