* Leesteer held codes, one DC sweep over the 256 codes

.param vdd=1.2
.include harness.inc
.include held_harness.inc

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
