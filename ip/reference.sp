* Leesteer reference

* units sets the vb1 diode and its feed: 40 for one array, 80 for the I/Q pair's two.
.subckt reference iref vb1 vb2 v2t pgate vdd vss params: units=40

* reference input
xn0 iref iref vss vss sg13_lv_nmos w=4u l=8u m=4 $ iref diode, L = 8u so the Vds step to xn1 costs under 1 %
xn1 pgate iref vss vss sg13_lv_nmos w=4u l=8u m=4 $ copies iref into the PMOS diode
cwire_iref iref vss 30f $ pin route, estimate

* PMOS mirror, unit W = 5u, L = 1u at 7.8125 uA
* Small units keep pgate fast after power-down. Its diode alone settles every unit's gate, and units
* of 10u by 2u left the pair's outputs a tail of about 40 ns after each release.
xp0 pgate pgate vdd vdd sg13_lv_pmos w=5u l=1u m=8 $ diode, 62.5 uA
xp1 vb1 pgate vdd vdd sg13_lv_pmos w=5u l=1u m={units} $ 7.8125 uA a diode unit, 312.5 uA for one array
xp2 vb2 pgate vdd vdd sg13_lv_pmos w=5u l=1u m={units/10} $ 31.25 uA into the VB2 replica for one array
cwire_pgate pgate vss 40f $ mirror gate line, estimate

* vb1 diode of matched units
* The cascode on vb2 holds the diode's drain at the array's V3, so the copy has no Vds error.
xd1 vcd vb1 vss vss sg13_lv_nmos w=3u l=4u m={units} $ units at 7.8125 uA, the array's density
xd2 vb1 vb2 vcd vss sg13_lv_nmos w=8u l=0.5u m={units/8} $ one unary cascode per 8 units

* VB2 replica
* xr1 is 5 units fed with 4 units of current, so it sits in triode at a fixed fraction of its Vdsat.
* xr2 runs at four times the cascode density, so vb2 lifts the array's V3 by one cascode Vdsat more.
* The replica scales with units, because the pair's two arrays of cascode gates on 31 uA left vb2
* the last bias to settle after power-down.
xr1 v3r vb1 vss vss sg13_lv_nmos w=3u l=4u m={units/8} $ source replica, triode
xr2 vb2 vb2 v3r vss sg13_lv_nmos w=1u l=0.5u m={units/40} $ cascode replica, 4x density

* V2 target, a cascode threshold under vb2 plus a margin
* V2 sits at the cascode's saturation edge when it equals vb2 - Vt, so a follower on vb2 run far
* below threshold keeps the array's V2 a little over 50 mV above that edge and tracks the cascode's Vt.
xt1 v2t vb1 vss vss sg13_lv_nmos w=3u l=4u $ one unit, 7.8 uA
xt2 vdd vb2 v2t vss sg13_lv_nmos w=8u l=0.5u m=5 $ cascode L and finger, 1/40 of its current density
.ends reference
