* Leesteer held codes, one DC sweep over the 256 codes

.param vdd=1.2
.include harness.inc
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

* sweep index, one volt a code
* The codes are visited in a reflected Gray order (the three binary bits in Gray order, running
* backwards in every other group of eight), so exactly one select moves between whole indices.
* Each move is taken in two half steps. A whole select flip in one step left Newton without
* convergence and fell back to gmin stepping at every point, about 25 times the cost.
vindex index 0 0

* binary bits at this whole index
bthermo_this thermo_this 0 v = floor((floor(v(index) + 1e-6) + 0.5) / 8)
bparity_this parity_this 0 v = v(thermo_this) - 2 * floor(v(thermo_this) / 2 + 0.25)
bwithin_this within_this 0 v = floor(v(index) + 1e-6) - 8 * v(thermo_this) + v(parity_this) * (7 - 2 * (floor(v(index) + 1e-6) - 8 * v(thermo_this)))
bbit0_this bit0_this 0 v = v(within_this) - 2 * floor(v(within_this) / 2 + 0.25)
bbit1_this bit1_this 0 v = floor(v(within_this) / 2 + 0.25) - 2 * floor(v(within_this) / 4 + 0.125)
bbit2_this bit2_this 0 v = floor(v(within_this) / 4 + 0.125)
bgray0_this gray0_this 0 v = v(bit0_this) + v(bit1_this) - 2 * v(bit0_this) * v(bit1_this)
bgray1_this gray1_this 0 v = v(bit1_this) + v(bit2_this) - 2 * v(bit1_this) * v(bit2_this)

* binary bits at the next whole index
bthermo_next thermo_next 0 v = floor(((floor(v(index) + 1e-6) + 1) + 0.5) / 8)
bparity_next parity_next 0 v = v(thermo_next) - 2 * floor(v(thermo_next) / 2 + 0.25)
bwithin_next within_next 0 v = (floor(v(index) + 1e-6) + 1) - 8 * v(thermo_next) + v(parity_next) * (7 - 2 * ((floor(v(index) + 1e-6) + 1) - 8 * v(thermo_next)))
bbit0_next bit0_next 0 v = v(within_next) - 2 * floor(v(within_next) / 2 + 0.25)
bbit1_next bit1_next 0 v = floor(v(within_next) / 2 + 0.25) - 2 * floor(v(within_next) / 4 + 0.125)
bbit2_next bit2_next 0 v = floor(v(within_next) / 4 + 0.125)
bgray0_next gray0_next 0 v = v(bit0_next) + v(bit1_next) - 2 * v(bit0_next) * v(bit1_next)
bgray1_next gray1_next 0 v = v(bit1_next) + v(bit2_next) - 2 * v(bit1_next) * v(bit2_next)

* code held at this whole index, printed for the measure
bcode code 0 v = 8 * v(thermo_this) + v(gray0_this) + 2 * v(gray1_this) + 4 * v(bit2_this)

* selects, blended from this index to the next
* Thermometer cell j comes on between indices 8j + 7 and 8j + 8, with the binary bits at 4.
bstep step 0 v = v(index) - floor(v(index) + 1e-6)
bdec0 dec0 0 v = {vdd} * (v(gray0_this) + v(step) * (v(gray0_next) - v(gray0_this)))
bdec1 dec1 0 v = {vdd} * (v(gray1_this) + v(step) * (v(gray1_next) - v(gray1_this)))
bdec2 dec2 0 v = {vdd} * (v(bit2_this) + v(step) * (v(bit2_next) - v(bit2_this)))
bdec3 dec3 0 v = {vdd} * min(max(v(index) - 7, 0), 1)
bdec4 dec4 0 v = {vdd} * min(max(v(index) - 15, 0), 1)
bdec5 dec5 0 v = {vdd} * min(max(v(index) - 23, 0), 1)
bdec6 dec6 0 v = {vdd} * min(max(v(index) - 31, 0), 1)
bdec7 dec7 0 v = {vdd} * min(max(v(index) - 39, 0), 1)
bdec8 dec8 0 v = {vdd} * min(max(v(index) - 47, 0), 1)
bdec9 dec9 0 v = {vdd} * min(max(v(index) - 55, 0), 1)
bdec10 dec10 0 v = {vdd} * min(max(v(index) - 63, 0), 1)
bdec11 dec11 0 v = {vdd} * min(max(v(index) - 71, 0), 1)
bdec12 dec12 0 v = {vdd} * min(max(v(index) - 79, 0), 1)
bdec13 dec13 0 v = {vdd} * min(max(v(index) - 87, 0), 1)
bdec14 dec14 0 v = {vdd} * min(max(v(index) - 95, 0), 1)
bdec15 dec15 0 v = {vdd} * min(max(v(index) - 103, 0), 1)
bdec16 dec16 0 v = {vdd} * min(max(v(index) - 111, 0), 1)
bdec17 dec17 0 v = {vdd} * min(max(v(index) - 119, 0), 1)
bdec18 dec18 0 v = {vdd} * min(max(v(index) - 127, 0), 1)
bdec19 dec19 0 v = {vdd} * min(max(v(index) - 135, 0), 1)
bdec20 dec20 0 v = {vdd} * min(max(v(index) - 143, 0), 1)
bdec21 dec21 0 v = {vdd} * min(max(v(index) - 151, 0), 1)
bdec22 dec22 0 v = {vdd} * min(max(v(index) - 159, 0), 1)
bdec23 dec23 0 v = {vdd} * min(max(v(index) - 167, 0), 1)
bdec24 dec24 0 v = {vdd} * min(max(v(index) - 175, 0), 1)
bdec25 dec25 0 v = {vdd} * min(max(v(index) - 183, 0), 1)
bdec26 dec26 0 v = {vdd} * min(max(v(index) - 191, 0), 1)
bdec27 dec27 0 v = {vdd} * min(max(v(index) - 199, 0), 1)
bdec28 dec28 0 v = {vdd} * min(max(v(index) - 207, 0), 1)
bdec29 dec29 0 v = {vdd} * min(max(v(index) - 215, 0), 1)
bdec30 dec30 0 v = {vdd} * min(max(v(index) - 223, 0), 1)
bdec31 dec31 0 v = {vdd} * min(max(v(index) - 231, 0), 1)
bdec32 dec32 0 v = {vdd} * min(max(v(index) - 239, 0), 1)
bdec33 dec33 0 v = {vdd} * min(max(v(index) - 247, 0), 1)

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

* A point that does not converge stops the sweep with an error, so no code keeps a stale value.
.options method=gear reltol=1e-4
.save v(code) i(vsensep) i(vsensen)
.control
dc vindex 0 255 0.5
set wr_singlescale
set wr_vecnames
wrdata held_codes.dat v(code) i(vsensep) i(vsensen)
rusage time
.endc
.end
