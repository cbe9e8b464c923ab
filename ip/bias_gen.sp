* Leesteer bias generator

* v2r is the replica switch source and v2sense the servo input; the core joins them, and the
* vhi_loop bench opens the loop there, where the amplifier input is a bare gate.
.subckt bias_gen iref vb1 vb2 vhi pgate vpass v2r v2sense vdd vss

* reference input
xn0 iref iref vss vss sg13_lv_nmos w=4u l=8u m=4 $ iref diode, L = 8u so the Vds step to xn1 costs under 1 %
xn1 pgate iref vss vss sg13_lv_nmos w=4u l=8u m=4 $ copies iref into the PMOS diode
cwire_iref iref vss 30f $ pin route, estimate

* PMOS mirror, unit W = 10u, L = 2u at 7.8125 uA
xp0 pgate pgate vdd vdd sg13_lv_pmos w=10u l=2u m=8 $ diode, 62.5 uA
xp1 vb1 pgate vdd vdd sg13_lv_pmos w=10u l=2u m=40 $ 312.5 uA into the vb1 diode
xp2 vb2 pgate vdd vdd sg13_lv_pmos w=10u l=2u m=4 $ 31.25 uA into the VB2 replica
cwire_pgate pgate vss 40f $ mirror gate line, estimate

* vb1 diode of 40 matched units
* The cascode on vb2 holds the diode's drain at the array's V3, so the copy has no Vds error.
xd1 vcd vb1 vss vss sg13_lv_nmos w=3u l=4u m=40 $ 40 units at 7.8125 uA, the array's density
xd2 vb1 vb2 vcd vss sg13_lv_nmos w=8u l=0.5u m=5 $ five unary cascodes

* VB2 replica
* xr1 is 5 units fed with 4 units of current, so it sits in triode at a fixed fraction of its Vdsat.
* xr2 runs at four times the cascode density, so vb2 lifts the array's V3 by one cascode Vdsat more.
xr1 v3r vb1 vss vss sg13_lv_nmos w=3u l=4u m=5 $ source replica, triode
xr2 vb2 vb2 v3r vss sg13_lv_nmos w=1u l=0.5u $ cascode replica, 4x density

* V2 target, a cascode threshold under vb2 plus a margin
* V2 sits at the cascode's saturation edge when it equals vb2 - Vt, so a follower on vb2 run far
* below threshold keeps the array's V2 a little over 50 mV above that edge and tracks the cascode's Vt.
xt1 v2t vb1 vss vss sg13_lv_nmos w=3u l=4u $ one unit, 7.8 uA
xt2 vdd vb2 v2t vss sg13_lv_nmos w=8u l=0.5u m=5 $ cascode L and finger, 1/40 of its current density

* replica cell, one unit
xq1 v3q vb1 vss vss sg13_lv_nmos w=3u l=4u $ unit source
xq2 v2r vb2 v3q vss sg13_lv_nmos w=1u l=0.5u $ cascode at the unary density
xq3 vdd vhi v2r vss sg13_lv_nmos w=8u l=0.3u $ switch at the unary density, one finger as drawn in the array, gate on vhi
cwire_v2r v2r vss 10f $ estimate

* vhi servo amplifier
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
xa9 vtb pgate vdd vdd sg13_lv_pmos w=10u l=2u $ one mirror unit, cut with pgate in power-down
xa8 vtb vtb vss vss sg13_lv_nmos w=20u l=2u m=2 $ tail diode
xa3 vtail vtb vss vss sg13_lv_nmos w=20u l=2u m=18 $ tail, about 70 uA, so the pair balances near the square-wave load; W/L = 10 a finger keeps it saturated at 0.13 V

* pass device, bleed and decoupling
* The pass device runs in weak inversion, where its saturation voltage is lowest (about 4 kT/q).
xa5 vhi vpass vdd vdd sg13_lv_pmos w=8u l=0.3u m=54 $ pass, 18 times the diode, wide to stay near weak inversion at 230 uA; PMOS over 15u a finger models wrongly
xa6 vhi vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ bleed, 62.5 uA, off with vb1 in power-down
xcdec vhi vss cap_cmim w=85u l=85u $ vhi decoupling, about 11 pF
xcmos vss vhi vss vss sg13_lv_nmos w=10u l=4u m=300 $ thin-oxide decoupling, about 150 pF at 1 V, for the fourfold switch gates
cwire_vhi vhi vss 100f $ vhi route to 34 drivers, estimate
.ends bias_gen
