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
xmn1 q clkb sel vss sg13_lv_nmos w=0.3u l=0.13u $ twice the keeper PMOS width
xmn2 qb clkb selb vss sg13_lv_nmos w=0.3u l=0.13u $ same as xmn1

* cross-coupled latch
xmp4 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ weak keeper, its slow rise delays the falling gate
xmn4 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum keeper
xmp5 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ same as xmp4
xmn5 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u $ same as xmn4

* output stage on vhi
xmp6 head pd vhi vhi sg13_lv_pmos w=3u l=0.13u $ pd cut, shared by both rising edges
xmp7 swp qb head vhi sg13_lv_pmos w=2u l=0.13u $ fast rise into about 40 fF of switch gate
xmn7 swp qb vss vss sg13_lv_nmos w=0.3u l=0.3u $ slow fall, so the switch that turns off still conducts at the crossing
xmp8 swn q head vhi sg13_lv_pmos w=2u l=0.13u $ same as xmp7
xmn8 swn q vss vss sg13_lv_nmos w=0.3u l=0.3u $ same as xmn7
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
cwire_pdb pdb vss 10f $ estimated wiring
cwire_pdi pdi vss 20f $ estimated wiring
cwire_clk clk vss 20f $ estimated wiring, trunk

* branch a, cells 0 to 16, ckba = not (clk and not pd)
* One gate from the pin to the latches, so they close early on the rising edge. pd holds them open.
xmp22a ckba clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ opening edge, the sampling edge
xmp23a ckba pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the latches open in pd, edge not timed
xmn22a ckba clk ra vss sg13_lv_nmos w=6u l=0.13u $ closing edge sets the hold margin, about 45 fF
xmn23a ra pdb vss vss sg13_lv_nmos w=6u l=0.13u $ same stack
cwire_ckba ckba vss 20f $ estimated wiring, branch

* branch b, cells 17 to 33
xmp22b ckbb clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ same as branch a
xmp23b ckbb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same as branch a
xmn22b ckbb clk rb vss sg13_lv_nmos w=6u l=0.13u $ same as branch a
xmn23b rb pdb vss vss sg13_lv_nmos w=6u l=0.13u $ same as branch a
cwire_ckbb ckbb vss 20f $ estimated wiring, branch

* drivers, binary cells 0 to 2 first
xcell0 sel0 ckba pdi vhi vdd vss swp0 swn0 switch_driver
xcell1 sel1 ckba pdi vhi vdd vss swp1 swn1 switch_driver
xcell2 sel2 ckba pdi vhi vdd vss swp2 swn2 switch_driver
xcell3 sel3 ckba pdi vhi vdd vss swp3 swn3 switch_driver
xcell4 sel4 ckba pdi vhi vdd vss swp4 swn4 switch_driver
xcell5 sel5 ckba pdi vhi vdd vss swp5 swn5 switch_driver
xcell6 sel6 ckba pdi vhi vdd vss swp6 swn6 switch_driver
xcell7 sel7 ckba pdi vhi vdd vss swp7 swn7 switch_driver
xcell8 sel8 ckba pdi vhi vdd vss swp8 swn8 switch_driver
xcell9 sel9 ckba pdi vhi vdd vss swp9 swn9 switch_driver
xcell10 sel10 ckba pdi vhi vdd vss swp10 swn10 switch_driver
xcell11 sel11 ckba pdi vhi vdd vss swp11 swn11 switch_driver
xcell12 sel12 ckba pdi vhi vdd vss swp12 swn12 switch_driver
xcell13 sel13 ckba pdi vhi vdd vss swp13 swn13 switch_driver
xcell14 sel14 ckba pdi vhi vdd vss swp14 swn14 switch_driver
xcell15 sel15 ckba pdi vhi vdd vss swp15 swn15 switch_driver
xcell16 sel16 ckba pdi vhi vdd vss swp16 swn16 switch_driver
xcell17 sel17 ckbb pdi vhi vdd vss swp17 swn17 switch_driver
xcell18 sel18 ckbb pdi vhi vdd vss swp18 swn18 switch_driver
xcell19 sel19 ckbb pdi vhi vdd vss swp19 swn19 switch_driver
xcell20 sel20 ckbb pdi vhi vdd vss swp20 swn20 switch_driver
xcell21 sel21 ckbb pdi vhi vdd vss swp21 swn21 switch_driver
xcell22 sel22 ckbb pdi vhi vdd vss swp22 swn22 switch_driver
xcell23 sel23 ckbb pdi vhi vdd vss swp23 swn23 switch_driver
xcell24 sel24 ckbb pdi vhi vdd vss swp24 swn24 switch_driver
xcell25 sel25 ckbb pdi vhi vdd vss swp25 swn25 switch_driver
xcell26 sel26 ckbb pdi vhi vdd vss swp26 swn26 switch_driver
xcell27 sel27 ckbb pdi vhi vdd vss swp27 swn27 switch_driver
xcell28 sel28 ckbb pdi vhi vdd vss swp28 swn28 switch_driver
xcell29 sel29 ckbb pdi vhi vdd vss swp29 swn29 switch_driver
xcell30 sel30 ckbb pdi vhi vdd vss swp30 swn30 switch_driver
xcell31 sel31 ckbb pdi vhi vdd vss swp31 swn31 switch_driver
xcell32 sel32 ckbb pdi vhi vdd vss swp32 swn32 switch_driver
xcell33 sel33 ckbb pdi vhi vdd vss swp33 swn33 switch_driver

* load padding on the binary cells
* Widths are fitted on driver_check at typical so that the binary pairs cross with the unary
* ones (switches of 2, 4 and 8 um against 16 um), and hold the skew at slow and fast too.
xpadp0 vss swp0 vss vss sg13_lv_nmos w=6.8u l=0.3u $ makes up for 14 um of missing switch
xpadn0 vss swn0 vss vss sg13_lv_nmos w=6.8u l=0.3u $ same as xpadp0
xpadp1 vss swp1 vss vss sg13_lv_nmos w=5.8u l=0.3u $ makes up for 12 um of missing switch
xpadn1 vss swn1 vss vss sg13_lv_nmos w=5.8u l=0.3u $ same as xpadp1
xpadp2 vss swp2 vss vss sg13_lv_nmos w=3.9u l=0.3u $ makes up for 8 um of missing switch
xpadn2 vss swn2 vss vss sg13_lv_nmos w=3.9u l=0.3u $ same as xpadp2

* switch gate wiring, estimated
cwire_swp0 swp0 vss 5f
cwire_swn0 swn0 vss 5f
cwire_swp1 swp1 vss 5f
cwire_swn1 swn1 vss 5f
cwire_swp2 swp2 vss 5f
cwire_swn2 swn2 vss 5f
cwire_swp3 swp3 vss 5f
cwire_swn3 swn3 vss 5f
cwire_swp4 swp4 vss 5f
cwire_swn4 swn4 vss 5f
cwire_swp5 swp5 vss 5f
cwire_swn5 swn5 vss 5f
cwire_swp6 swp6 vss 5f
cwire_swn6 swn6 vss 5f
cwire_swp7 swp7 vss 5f
cwire_swn7 swn7 vss 5f
cwire_swp8 swp8 vss 5f
cwire_swn8 swn8 vss 5f
cwire_swp9 swp9 vss 5f
cwire_swn9 swn9 vss 5f
cwire_swp10 swp10 vss 5f
cwire_swn10 swn10 vss 5f
cwire_swp11 swp11 vss 5f
cwire_swn11 swn11 vss 5f
cwire_swp12 swp12 vss 5f
cwire_swn12 swn12 vss 5f
cwire_swp13 swp13 vss 5f
cwire_swn13 swn13 vss 5f
cwire_swp14 swp14 vss 5f
cwire_swn14 swn14 vss 5f
cwire_swp15 swp15 vss 5f
cwire_swn15 swn15 vss 5f
cwire_swp16 swp16 vss 5f
cwire_swn16 swn16 vss 5f
cwire_swp17 swp17 vss 5f
cwire_swn17 swn17 vss 5f
cwire_swp18 swp18 vss 5f
cwire_swn18 swn18 vss 5f
cwire_swp19 swp19 vss 5f
cwire_swn19 swn19 vss 5f
cwire_swp20 swp20 vss 5f
cwire_swn20 swn20 vss 5f
cwire_swp21 swp21 vss 5f
cwire_swn21 swn21 vss 5f
cwire_swp22 swp22 vss 5f
cwire_swn22 swn22 vss 5f
cwire_swp23 swp23 vss 5f
cwire_swn23 swn23 vss 5f
cwire_swp24 swp24 vss 5f
cwire_swn24 swn24 vss 5f
cwire_swp25 swp25 vss 5f
cwire_swn25 swn25 vss 5f
cwire_swp26 swp26 vss 5f
cwire_swn26 swn26 vss 5f
cwire_swp27 swp27 vss 5f
cwire_swn27 swn27 vss 5f
cwire_swp28 swp28 vss 5f
cwire_swn28 swn28 vss 5f
cwire_swp29 swp29 vss 5f
cwire_swn29 swn29 vss 5f
cwire_swp30 swp30 vss 5f
cwire_swn30 swn30 vss 5f
cwire_swp31 swp31 vss 5f
cwire_swn31 swn31 vss 5f
cwire_swp32 swp32 vss 5f
cwire_swn32 swn32 vss 5f
cwire_swp33 swp33 vss 5f
cwire_swn33 swn33 vss 5f
.ends driver_bank
