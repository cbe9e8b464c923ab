* Leesteer power-down

.subckt power_down pd iref vb1 vb2 vhi pgate vpass vdd vss

* pd inverse
xi1 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic inverter
xi2 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic inverter

* reference shunt
* The bench reference keeps flowing in power-down, so it is sunk here instead of charging the pin.
xsh iref pd vss vss sg13_lv_nmos w=4u l=0.13u $ 62.5 uA at under 50 mV

* bias clamps
xcl1 vb1 pd vss vss sg13_lv_nmos w=2u l=0.13u $ vb1 to vss, 40 units and the matrix gates
xcl2 vb2 pd vss vss sg13_lv_nmos w=1u l=0.13u $ vb2 to vss
xpu1 pgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ PMOS mirror gate to vdd
xpu2 vpass pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ pass gate to vdd
xpl vhi pd vss vss sg13_lv_nmos w=0.5u l=2u $ weak vhi pull-down once the pass device is off

* release delay, about 40 ns
* The delay node is charged at once when pd is asserted, so the precharge pulse after release
* lasts as long after a short pd as after a long one.
xrd pdr pd vss rhigh w=0.5u l=20u $ about 60 kohm
xcd vss pdr vss vss sg13_lv_nmos w=10u l=10u $ gate capacitor, about 0.8 pF
xrs pdr pdb vdd vdd sg13_lv_pmos w=2u l=0.13u $ charges the capacitor to 90 % in about 4 ns at typ
xi3 pdrb pdr vss vss sg13_lv_nmos w=0.5u l=0.13u $ squares the RC edge
xi4 pdrb pdr vdd vdd sg13_lv_pmos w=1u l=0.13u $ squares the RC edge

* precharge pulse, low while pd is released and its delayed copy is still high
xg1 pren pdb g1 vss sg13_lv_nmos w=1u l=0.13u $ NAND
xg2 g1 pdrbb vss vss sg13_lv_nmos w=1u l=0.13u $ NAND
xg3 pren pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ NAND
xg4 pren pdrbb vdd vdd sg13_lv_pmos w=1u l=0.13u $ NAND
xi5 pdrbb pdrb vss vss sg13_lv_nmos w=0.5u l=0.13u $ restores polarity
xi6 pdrbb pdrb vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores polarity

* pulse, active high
xi7 pre pren vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives two small gates
xi8 pre pren vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives two small gates

* pgate boost, one extra iref while the pulse lasts
* pgate starts at vdd and carries the gates of every PMOS mirror unit, so iref alone took about 50 ns
* to bring it down and the vb1 precharge was still cut off when the pulse ended.
xpg1 pgs iref vss vss sg13_lv_nmos w=1u l=2u m=4 $ W/L of xn1, one iref at a sixteenth of its gate area
xpg2 pgate pre pgs vss sg13_lv_nmos w=2u l=0.13u $ switch, small beside xpg1

* vb1 precharge current, 20 mirror units (156 uA) added to the diode feed
xpc1 pcs pgate vdd vdd sg13_lv_pmos w=5u l=1u m=20 $ mirror unit W/L at a quarter of its area, to keep pgate light
xpc2 vb1 pren pcs vdd sg13_lv_pmos w=4u l=0.13u $ precharge switch

* vhi precharge to about vdd - Vt
* Without it vhi slewed for about 120 ns on the servo's spare 60 uA before any switch conducted.
* The follower stops short of vdd at every corner, and the servo takes vhi from there.
xhv1 hvp pren vdd vdd sg13_lv_pmos w=11u l=0.13u $ switch, scaled with the follower
xhv2 hvp hvp vhi vss sg13_lv_nmos w=54u l=1u $ long for its low threshold, so vhi gets to about 0.65 V at ss and -20 C; wide for about 160 pF on vhi
.ends power_down
