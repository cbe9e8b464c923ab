* Leesteer held-code walk, 36 codes held with the clock stopped

.param vdd=1.2
.include harness.inc
.include held_harness.inc

* walk: code 0, each binary cell alone, the unary cells added one at a time, then code 255
* Hold k starts at k * hold. Every level is read near the end of its hold, where it has settled,
* so the walk gives static levels at a fraction of the ramp's cost.
.param hold=150n edge=100p
vdec0 dec0 0 pwl(0 0 {1*hold} 0 {1*hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0 {35*hold} 0 {35*hold+edge} {vdd})
vdec1 dec1 0 pwl(0 0 {2*hold} 0 {2*hold+edge} {vdd} {3*hold} {vdd} {3*hold+edge} 0 {35*hold} 0 {35*hold+edge} {vdd})
vdec2 dec2 0 pwl(0 0 {3*hold} 0 {3*hold+edge} {vdd} {4*hold} {vdd} {4*hold+edge} 0 {35*hold} 0 {35*hold+edge} {vdd})
vdec3 dec3 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd})
vdec4 dec4 0 pwl(0 0 {5*hold} 0 {5*hold+edge} {vdd})
vdec5 dec5 0 pwl(0 0 {6*hold} 0 {6*hold+edge} {vdd})
vdec6 dec6 0 pwl(0 0 {7*hold} 0 {7*hold+edge} {vdd})
vdec7 dec7 0 pwl(0 0 {8*hold} 0 {8*hold+edge} {vdd})
vdec8 dec8 0 pwl(0 0 {9*hold} 0 {9*hold+edge} {vdd})
vdec9 dec9 0 pwl(0 0 {10*hold} 0 {10*hold+edge} {vdd})
vdec10 dec10 0 pwl(0 0 {11*hold} 0 {11*hold+edge} {vdd})
vdec11 dec11 0 pwl(0 0 {12*hold} 0 {12*hold+edge} {vdd})
vdec12 dec12 0 pwl(0 0 {13*hold} 0 {13*hold+edge} {vdd})
vdec13 dec13 0 pwl(0 0 {14*hold} 0 {14*hold+edge} {vdd})
vdec14 dec14 0 pwl(0 0 {15*hold} 0 {15*hold+edge} {vdd})
vdec15 dec15 0 pwl(0 0 {16*hold} 0 {16*hold+edge} {vdd})
vdec16 dec16 0 pwl(0 0 {17*hold} 0 {17*hold+edge} {vdd})
vdec17 dec17 0 pwl(0 0 {18*hold} 0 {18*hold+edge} {vdd})
vdec18 dec18 0 pwl(0 0 {19*hold} 0 {19*hold+edge} {vdd})
vdec19 dec19 0 pwl(0 0 {20*hold} 0 {20*hold+edge} {vdd})
vdec20 dec20 0 pwl(0 0 {21*hold} 0 {21*hold+edge} {vdd})
vdec21 dec21 0 pwl(0 0 {22*hold} 0 {22*hold+edge} {vdd})
vdec22 dec22 0 pwl(0 0 {23*hold} 0 {23*hold+edge} {vdd})
vdec23 dec23 0 pwl(0 0 {24*hold} 0 {24*hold+edge} {vdd})
vdec24 dec24 0 pwl(0 0 {25*hold} 0 {25*hold+edge} {vdd})
vdec25 dec25 0 pwl(0 0 {26*hold} 0 {26*hold+edge} {vdd})
vdec26 dec26 0 pwl(0 0 {27*hold} 0 {27*hold+edge} {vdd})
vdec27 dec27 0 pwl(0 0 {28*hold} 0 {28*hold+edge} {vdd})
vdec28 dec28 0 pwl(0 0 {29*hold} 0 {29*hold+edge} {vdd})
vdec29 dec29 0 pwl(0 0 {30*hold} 0 {30*hold+edge} {vdd})
vdec30 dec30 0 pwl(0 0 {31*hold} 0 {31*hold+edge} {vdd})
vdec31 dec31 0 pwl(0 0 {32*hold} 0 {32*hold+edge} {vdd})
vdec32 dec32 0 pwl(0 0 {33*hold} 0 {33*hold+edge} {vdd})
vdec33 dec33 0 pwl(0 0 {34*hold} 0 {34*hold+edge} {vdd})

* code held, from the select sources, for the measure
bcode code 0 v = (v(dec0) + 2 * v(dec1) + 4 * v(dec2) + 8 * (v(dec3) + v(dec4) + v(dec5) + v(dec6) + v(dec7) + v(dec8) + v(dec9) + v(dec10) + v(dec11) + v(dec12) + v(dec13) + v(dec14) + v(dec15) + v(dec16) + v(dec17) + v(dec18) + v(dec19) + v(dec20) + v(dec21) + v(dec22) + v(dec23) + v(dec24) + v(dec25) + v(dec26) + v(dec27) + v(dec28) + v(dec29) + v(dec30) + v(dec31) + v(dec32) + v(dec33))) / {vdd}

* Trap at reltol = 1e-3 with a 10 ns cap on the time step, since nothing moves between the code
* changes; against gear at 1e-4 with a 2 ns cap it reads the same levels within 2e-4 LSB at typ,
* slow, fast and on the eight samples, at about a third of the time (doc/simulator_settings.rst).
.options method=trap reltol=1e-3
.save v(code) i(vsensep) i(vsensen)
.control
tran 0.5n 5400n 0 10n
set wr_singlescale
set wr_vecnames
wrdata held_walk.dat v(code) i(vsensep) i(vsensen)
rusage time
.endc
.end
