* Leesteer macro with its logic as RTL in d_cosim (Icarus)

.include logic_cosim.sp
.include ../ip/leesteer_core.sp
.include ../ip/current_array.sp

xlogic clk pd code0 code1 code2 code3 code4 code5 code6 code7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 vdd 0 logic_cosim
xcore sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 clk pd iref outp outn vdd 0 leesteer_core
