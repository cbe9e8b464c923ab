* Leesteer switch driver bank

* one-latch switch driver, output on vhi
* The latch is open while clk is low. The selects come from a register on the rising clk
* edge, so the latch must close (clkb falling here) before the first select moves; the
* driver_check bench prints that hold margin at every corner.
.subckt switch_driver sel clkb pd vhi vdd vss swp swn

* select complement
xmp0 selb sel vdd vdd sg13_lv_pmos w=1.12u l=0.13u $ output stage of the kit's buf_1, which drives sel
xmn0 selb sel vss vss sg13_lv_nmos w=0.74u l=0.13u $ same

* latch inputs
* Each side is pulled to its select level through its clock device, from drivers of the same
* strength, so a cell switches as fast towards outp as towards outn. Different pull paths on the
* two sides made the two directions differ and gave a second harmonic.
xmn1 q clkb sel vss sg13_lv_nmos w=0.3u l=0.13u $ twice the keeper PMOS width; wider ones kick q with the closing clock edge
xmn2 qb clkb selb vss sg13_lv_nmos w=0.3u l=0.13u $ same as xmn1

* cross-coupled latch
xmp4 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ weak keeper, its slow rise delays the falling gate
xmn4 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum keeper
xmp5 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ same as xmp4
xmn5 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u $ same as xmn4

* output stage on vhi
xmp6 head pd vhi vhi sg13_lv_pmos w=12u l=0.13u $ pd cut, shared by both rising edges
xmp7 swp qb head vhi sg13_lv_pmos w=8u l=0.13u $ fast rise into about 160 fF of switch gate
xmn7 swp qb vss vss sg13_lv_nmos w=1.2u l=0.3u $ slow fall, so the switch that turns off still conducts at the crossing
xmp8 swn q head vhi sg13_lv_pmos w=8u l=0.13u $ same as xmp7
xmn8 swn q vss vss sg13_lv_nmos w=1.2u l=0.3u $ same as xmn7
xmn9 swp pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ holds swp low in pd
xmn10 swn pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ holds swn low in pd
.ends switch_driver

* clock branches, pd buffers and 34 drivers
.subckt driver_bank sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 clk pd vhi vdd vss swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swp19 swp20 swp21 swp22 swp23 swp24 swp25 swp26 swp27 swp28 swp29 swp30 swp31 swp32 swp33 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swn19 swn20 swn21 swn22 swn23 swn24 swn25 swn26 swn27 swn28 swn29 swn30 swn31 swn32 swn33

* pd buffers
xmp20 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u $ two branch stacks, about 20 fF, edge not timed
xmn20 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ same load
xmp21 pdi pdb vdd vdd sg13_lv_pmos w=2u l=0.13u $ 34 output-stage cuts, about 200 fF, edge not timed
xmn21 pdi pdb vss vss sg13_lv_nmos w=1u l=0.13u $ same load

* branch a, the 17 left columns, ckba = not (clk and not pd)
* One gate from the pin to the latches, so they close early on the rising edge. pd holds them open.
xmp22a ckba clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ opening edge, the sampling edge
xmp23a ckba pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the latches open in pd, edge not timed
xmn22a ckba clk ra vss sg13_lv_nmos w=6u l=0.13u $ closing edge sets the hold margin, about 45 fF
xmn23a ra pdb vss vss sg13_lv_nmos w=6u l=0.13u $ same stack

* branch b, the 17 right columns
xmp22b ckbb clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ same as branch a
xmp23b ckbb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same as branch a
xmn22b ckbb clk rb vss sg13_lv_nmos w=6u l=0.13u $ same as branch a
xmn23b rb pdb vss vss sg13_lv_nmos w=6u l=0.13u $ same as branch a

* drivers, binary cells 0 to 2 first
* Each branch takes the drivers of one half of the drawn row, in the source matrix's drain order.
xcell0 sel0 ckbb pdi vhi vdd vss swp0 swn0 switch_driver
xcell1 sel1 ckbb pdi vhi vdd vss swp1 swn1 switch_driver
xcell2 sel2 ckbb pdi vhi vdd vss swp2 swn2 switch_driver
xcell3 sel3 ckba pdi vhi vdd vss swp3 swn3 switch_driver
xcell4 sel4 ckbb pdi vhi vdd vss swp4 swn4 switch_driver
xcell5 sel5 ckba pdi vhi vdd vss swp5 swn5 switch_driver
xcell6 sel6 ckbb pdi vhi vdd vss swp6 swn6 switch_driver
xcell7 sel7 ckba pdi vhi vdd vss swp7 swn7 switch_driver
xcell8 sel8 ckbb pdi vhi vdd vss swp8 swn8 switch_driver
xcell9 sel9 ckba pdi vhi vdd vss swp9 swn9 switch_driver
xcell10 sel10 ckba pdi vhi vdd vss swp10 swn10 switch_driver
xcell11 sel11 ckba pdi vhi vdd vss swp11 swn11 switch_driver
xcell12 sel12 ckbb pdi vhi vdd vss swp12 swn12 switch_driver
xcell13 sel13 ckba pdi vhi vdd vss swp13 swn13 switch_driver
xcell14 sel14 ckbb pdi vhi vdd vss swp14 swn14 switch_driver
xcell15 sel15 ckba pdi vhi vdd vss swp15 swn15 switch_driver
xcell16 sel16 ckbb pdi vhi vdd vss swp16 swn16 switch_driver
xcell17 sel17 ckba pdi vhi vdd vss swp17 swn17 switch_driver
xcell18 sel18 ckbb pdi vhi vdd vss swp18 swn18 switch_driver
xcell19 sel19 ckba pdi vhi vdd vss swp19 swn19 switch_driver
xcell20 sel20 ckbb pdi vhi vdd vss swp20 swn20 switch_driver
xcell21 sel21 ckba pdi vhi vdd vss swp21 swn21 switch_driver
xcell22 sel22 ckbb pdi vhi vdd vss swp22 swn22 switch_driver
xcell23 sel23 ckba pdi vhi vdd vss swp23 swn23 switch_driver
xcell24 sel24 ckbb pdi vhi vdd vss swp24 swn24 switch_driver
xcell25 sel25 ckba pdi vhi vdd vss swp25 swn25 switch_driver
xcell26 sel26 ckbb pdi vhi vdd vss swp26 swn26 switch_driver
xcell27 sel27 ckba pdi vhi vdd vss swp27 swn27 switch_driver
xcell28 sel28 ckba pdi vhi vdd vss swp28 swn28 switch_driver
xcell29 sel29 ckbb pdi vhi vdd vss swp29 swn29 switch_driver
xcell30 sel30 ckba pdi vhi vdd vss swp30 swn30 switch_driver
xcell31 sel31 ckbb pdi vhi vdd vss swp31 swn31 switch_driver
xcell32 sel32 ckba pdi vhi vdd vss swp32 swn32 switch_driver
xcell33 sel33 ckbb pdi vhi vdd vss swp33 swn33 switch_driver

.ends driver_bank
