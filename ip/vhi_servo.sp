* Leesteer vhi servo

* v2r is the replica switch source and v2sense the servo input; the core joins them, and the
* vhi_loop bench opens the loop there, where the amplifier input is a bare gate.
.subckt vhi_servo pd pdb pren vb1 vb2 v2t pgate vhi vpass v2r v2sense vdd vss

* replica cell, one unit
xq1 v3q vb1 vss vss sg13_lv_nmos w=3u l=4u $ unit source
xq2 v2r vb2 v3q vss sg13_lv_nmos w=1u l=0.5u $ cascode at the unary density
xq3 vdd vhi v2r vss sg13_lv_nmos w=8u l=0.3u $ switch at the unary density, one finger as drawn in the array, gate on vhi
cwire_v2r v2r vss 10f $ estimate

* amplifier
* xa2 drives the pass mirror, so a rise of v2sense cuts the pass current and vhi falls. xa7 returns
* 0.7 of the sense side's current to vpass, so the diode carries 0.3 of xa2's current and the pass
* mirror can be 18 times the diode. The returned current adds to the signal at every frequency, so
* the gain at the crossover equals the DC gain and a step of driver load leaves no slow tail on vhi.
* The decoupling is sized for that gain, which keeps the crossover near 10 MHz.
xa1 vmir v2sense vtail vss sg13_lv_nmos w=10u l=0.5u m=9 $ sense input, lowest Vt at L = 0.5u, wide so that vtail stays at 0.13 V at ss and -20 C
xa2 vpass v2t vtail vss sg13_lv_nmos w=10u l=0.5u m=9 $ target input
xa10 vmir vmir vdd vdd sg13_lv_pmos w=10u l=2u m=3 $ sense side diode
xa7 vpass vmir vdd vdd sg13_lv_pmos w=7u l=2u m=3 $ 0.7 of the sense current, fingers as xa10
xa4 vpass vpass vdd vdd sg13_lv_pmos w=8u l=0.3u m=3 $ pass mirror diode

* amplifier tail
* A vb1 tail needs 0.2 V and left the pair starved at ss and -20 C, so the tail has its own diode.
xa9 vtb pgate vdd vdd sg13_lv_pmos w=5u l=1u $ one mirror unit, cut with pgate in power-down
xa8 vtb vtb vss vss sg13_lv_nmos w=20u l=2u m=2 $ tail diode
xa3 vtail vtb vss vss sg13_lv_nmos w=20u l=2u m=18 $ tail, about 70 uA, so the pair balances near the square-wave load; W/L = 10 a finger keeps it saturated at 0.13 V

* pass device, bleed and decoupling
* The pass device runs in weak inversion, where its saturation voltage is lowest (about 4 kT/q).
xa5 vhi vpass vdd vdd sg13_lv_pmos w=8u l=0.3u m=54 $ pass, 18 times the diode, wide to stay near weak inversion at 230 uA; PMOS over 15u a finger models wrongly
xa6 vhi vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ bleed, 62.5 uA, off with vb1 in power-down
xcdec vhi vss cap_cmim w=85u l=85u $ vhi decoupling, about 11 pF
xcmos vss vhi vss vss sg13_lv_nmos w=10u l=4u m=300 $ thin-oxide decoupling, about 150 pF at 1 V, for the fourfold switch gates
cwire_vhi vhi vss 100f $ vhi route to 34 drivers, estimate

* power-down
xpu2 vpass pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ pass gate to vdd
xpl vhi pd vss vss sg13_lv_nmos w=0.5u l=2u $ weak vhi pull-down once the pass device is off

* vhi precharge to about vdd - Vt, while the wake-up pulse pren is low
* Without it vhi slewed for about 120 ns on the servo's spare 60 uA before any switch conducted.
* The follower stops short of vdd at every corner, and the servo takes vhi from there.
xhv1 hvp pren vdd vdd sg13_lv_pmos w=11u l=0.13u $ switch, scaled with the follower
xhv2 hvp hvp vhi vss sg13_lv_nmos w=54u l=1u $ long for its low threshold, so vhi gets to about 0.65 V at ss and -20 C; wide for about 160 pF on vhi
.ends vhi_servo
