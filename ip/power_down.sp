* Leesteer power-down

* units follows the reference's vb1 diode: 40 for one channel, 80 for the I/Q pair. boost sets the
* pgate boost in fingers of xpg1, four to an iref, and precharge the vb1 precharge in mirror units.
* Each channel's vhi servo holds its own pass gate pull-up, vhi pull-down and vhi precharge, on pdb
* and pren from here.
.subckt power_down pd iref vb1 vb2 pgate pdb pren vdd vss params: units=40 boost=2 precharge=10

* pd inverse
xi1 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic inverter
xi2 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic inverter

* reference shunt
* The bench reference keeps flowing in power-down, so it is sunk here instead of charging the pin.
xsh iref pd vss vss sg13_lv_nmos w=4u l=0.13u $ 62.5 uA at under 50 mV

* bias clamps
xcl1 vb1 pd vss vss sg13_lv_nmos w=2u l=0.13u $ vb1 to vss, the diode and the matrix gates
xcl2 vb2 pd vss vss sg13_lv_nmos w=1u l=0.13u $ vb2 to vss
xpu1 pgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ PMOS mirror gate to vdd

* release timer, about 45 ns after iref starts
* An RC delay gave pulses of 37 ns at fast and 77 ns at slow, too short for pgate at fast and long
* enough to overcharge vb1 at slow. A quarter of iref discharging a fixed capacitor to half of vdd
* gives about the same length at every corner.
xtp pdr pdb vdd vdd sg13_lv_pmos w=2u l=0.13u $ resets the timer high at once when pd is asserted, so a short pd gives a whole pulse
xtn pdr iref vss vss sg13_lv_nmos w=1u l=2u $ a quarter of xn1's W/L, about 15.6 uA from the reference
xtc vss pdr vss vss sg13_lv_nmos w=10u l=5.5u $ gate capacitor, about 1 pF
xi3 pdrb pdr vss vss sg13_lv_nmos w=0.5u l=0.13u $ squares the timer edge
xi4 pdrb pdr vdd vdd sg13_lv_pmos w=1u l=0.13u $ squares the timer edge
xi5 pdrbb pdrb vss vss sg13_lv_nmos w=0.5u l=0.13u $ restores polarity
xi6 pdrbb pdrb vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores polarity

* precharge pulse, low while pd is released and the timer is still high
xg1 pren0 pdb g1 vss sg13_lv_nmos w=1u l=0.13u $ NAND
xg2 g1 pdrbb vss vss sg13_lv_nmos w=1u l=0.13u $ NAND
xg3 pren0 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ NAND
xg4 pren0 pdrbb vdd vdd sg13_lv_pmos w=1u l=0.13u $ NAND

* pulse, active high, and its buffered complement for the precharge switches
xi7 pre pren0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the boost switch and xi13
xi8 pre pren0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the boost switch and xi13
xi13 pren pre vss vss sg13_lv_nmos w=2u l=0.13u $ drives the vb1 precharge switch and every servo's vhi precharge switch
xi14 pren pre vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the vb1 precharge switch and every servo's vhi precharge switch

* pgate boost, extra iref while the pulse lasts
* pgate starts at vdd and carries the gates of every PMOS mirror unit, so the boost brings it down
* ahead of the vb1 precharge. A boost of three irefs on the pair pulled pgate under its level while
* the pulse lasted, and after a short pd, when pgate had not yet reached vdd, the outputs overshot.
xpg1 pgs iref vss vss sg13_lv_nmos w=1u l=2u m={boost} $ W/L of xn1 at a sixteenth of its gate area a finger; half an iref for one channel, one for the pair
xpg2 pgate pre pgs vss sg13_lv_nmos w=2u l=0.13u $ switch, small beside xpg1

* vb1 precharge current added to the diode's feed, 78 uA for one channel
xpc1 pcs pgate vdd vdd sg13_lv_pmos w=5u l=1u m={precharge} $ mirror units
xpc2 vb1 pren pcs vdd sg13_lv_pmos w=4u l=0.13u $ precharge switch

.ends power_down
