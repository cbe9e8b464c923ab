* Leesteer switch driver bank

* master-slave switch driver, output on vhi
.subckt switch_driver sel clk clkb pd pdb vhi vdd vss swp swn

* master latch, C2MOS
xmp1 m1 sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ input stack, sel settles 10 ns early
xmp2 a clkb m1 vdd sg13_lv_pmos w=0.3u l=0.13u $ clock device next to the storage node
xmn2 a clk m2 vss sg13_lv_nmos w=0.3u l=0.13u $ clock device next to the storage node
xmn1 m2 sel vss vss sg13_lv_nmos w=0.3u l=0.13u $ input stack
xmp3 a pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ pd reset, never fights since clk is held low in pd

* complement of the master
xmp4 b a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ drives one set gate only
xmn4 b a vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum

* slave latch, set from below while clkb is high
* The data devices sit at vss, below the clock devices, because a shared tail above them
* coupled the dynamic node a down by 0.4 V at slow and made the falling sel edge 0.4 ns late.
xmn5 q clkb s1 vss sg13_lv_nmos w=0.6u l=0.13u $ set stack must beat the keeper PMOS about 4 to 1
xmn6 s1 a vss vss sg13_lv_nmos w=0.6u l=0.13u $ same stack
xmn7 qb clkb s2 vss sg13_lv_nmos w=0.6u l=0.13u $ same as xmn5
xmn8 s2 b vss vss sg13_lv_nmos w=0.6u l=0.13u $ same as xmn6
xmp9 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ weak keeper, its slow rise delays the falling gate
xmn9 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum keeper
xmp10 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ same as xmp9
xmn10 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u $ same as xmn9

* output stage on vhi
xmp11 head pd vhi vhi sg13_lv_pmos w=3u l=0.13u $ pd cut, shared by both rising edges
xmp12 swp qb head vhi sg13_lv_pmos w=2u l=0.13u $ fast rise into about 40 fF of switch gate
xmn12 swp qb vss vss sg13_lv_nmos w=0.3u l=0.13u $ slow fall keeps the crossing high
xmp13 swn q head vhi sg13_lv_pmos w=2u l=0.13u $ same as xmp12
xmn13 swn q vss vss sg13_lv_nmos w=0.3u l=0.13u $ same as xmn12
xmn14 swn pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ holds swn low in pd, swp is low through qb
.ends switch_driver

* clock tree, pd buffers and 34 drivers
.subckt driver_bank sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 clk pd vhi vdd vss swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swp19 swp20 swp21 swp22 swp23 swp24 swp25 swp26 swp27 swp28 swp29 swp30 swp31 swp32 swp33 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swn19 swn20 swn21 swn22 swn23 swn24 swn25 swn26 swn27 swn28 swn29 swn30 swn31 swn32 swn33

* pd buffers
xmp20 pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ 34 minimum gates
xmn20 pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ 34 minimum gates
xmp21 pdi pdb vdd vdd sg13_lv_pmos w=2u l=0.13u $ 34 output-stage cuts, about 200 fF, edge not timed
xmn21 pdi pdb vss vss sg13_lv_nmos w=1u l=0.13u $ same load
cwire_pdb pdb vss 20f $ estimated wiring
cwire_pdi pdi vss 20f $ estimated wiring

* gate the clock with pd, ckr = clk and not pd
xmp22 clkn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ light input load for the kit buffer
xmn22 clkn clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ same
xmp23 r1 pdi vdd vdd sg13_lv_pmos w=2u l=0.13u $ NOR stack, drives two branch inverters and 20 fF
xmp24 ckr clkn r1 vdd sg13_lv_pmos w=2u l=0.13u $ same
xmn23 ckr clkn vss vss sg13_lv_nmos w=0.6u l=0.13u $ falling root edge, the sampling edge
xmn24 ckr pdi vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the clock low in pd
cwire_ckr ckr vss 20f $ estimated wiring, trunk

* branch a, cells 0 to 16
xmp25a ckba ckr vdd vdd sg13_lv_pmos w=2u l=0.13u $ 17 slave tails and master PMOS, about 60 fF
xmn25a ckba ckr vss vss sg13_lv_nmos w=1u l=0.13u $ same load
xmp26a cka ckba vdd vdd sg13_lv_pmos w=1u l=0.13u $ 17 master NMOS, about 30 fF, lags ckb so the slave closes first
xmn26a cka ckba vss vss sg13_lv_nmos w=0.5u l=0.13u $ same load
cwire_ckba ckba vss 20f $ estimated wiring, branch
cwire_cka cka vss 20f $ estimated wiring, branch

* branch b, cells 17 to 33
xmp25b ckbb ckr vdd vdd sg13_lv_pmos w=2u l=0.13u $ 17 slave tails and master PMOS, about 60 fF
xmn25b ckbb ckr vss vss sg13_lv_nmos w=1u l=0.13u $ same load
xmp26b ckb ckbb vdd vdd sg13_lv_pmos w=1u l=0.13u $ 17 master NMOS, about 30 fF, lags ckb so the slave closes first
xmn26b ckb ckbb vss vss sg13_lv_nmos w=0.5u l=0.13u $ same load
cwire_ckbb ckbb vss 20f $ estimated wiring, branch
cwire_ckb ckb vss 20f $ estimated wiring, branch

* drivers, binary cells 0 to 2 first
xcell0 sel0 cka ckba pdi pdb vhi vdd vss swp0 swn0 switch_driver
xcell1 sel1 cka ckba pdi pdb vhi vdd vss swp1 swn1 switch_driver
xcell2 sel2 cka ckba pdi pdb vhi vdd vss swp2 swn2 switch_driver
xcell3 sel3 cka ckba pdi pdb vhi vdd vss swp3 swn3 switch_driver
xcell4 sel4 cka ckba pdi pdb vhi vdd vss swp4 swn4 switch_driver
xcell5 sel5 cka ckba pdi pdb vhi vdd vss swp5 swn5 switch_driver
xcell6 sel6 cka ckba pdi pdb vhi vdd vss swp6 swn6 switch_driver
xcell7 sel7 cka ckba pdi pdb vhi vdd vss swp7 swn7 switch_driver
xcell8 sel8 cka ckba pdi pdb vhi vdd vss swp8 swn8 switch_driver
xcell9 sel9 cka ckba pdi pdb vhi vdd vss swp9 swn9 switch_driver
xcell10 sel10 cka ckba pdi pdb vhi vdd vss swp10 swn10 switch_driver
xcell11 sel11 cka ckba pdi pdb vhi vdd vss swp11 swn11 switch_driver
xcell12 sel12 cka ckba pdi pdb vhi vdd vss swp12 swn12 switch_driver
xcell13 sel13 cka ckba pdi pdb vhi vdd vss swp13 swn13 switch_driver
xcell14 sel14 cka ckba pdi pdb vhi vdd vss swp14 swn14 switch_driver
xcell15 sel15 cka ckba pdi pdb vhi vdd vss swp15 swn15 switch_driver
xcell16 sel16 cka ckba pdi pdb vhi vdd vss swp16 swn16 switch_driver
xcell17 sel17 ckb ckbb pdi pdb vhi vdd vss swp17 swn17 switch_driver
xcell18 sel18 ckb ckbb pdi pdb vhi vdd vss swp18 swn18 switch_driver
xcell19 sel19 ckb ckbb pdi pdb vhi vdd vss swp19 swn19 switch_driver
xcell20 sel20 ckb ckbb pdi pdb vhi vdd vss swp20 swn20 switch_driver
xcell21 sel21 ckb ckbb pdi pdb vhi vdd vss swp21 swn21 switch_driver
xcell22 sel22 ckb ckbb pdi pdb vhi vdd vss swp22 swn22 switch_driver
xcell23 sel23 ckb ckbb pdi pdb vhi vdd vss swp23 swn23 switch_driver
xcell24 sel24 ckb ckbb pdi pdb vhi vdd vss swp24 swn24 switch_driver
xcell25 sel25 ckb ckbb pdi pdb vhi vdd vss swp25 swn25 switch_driver
xcell26 sel26 ckb ckbb pdi pdb vhi vdd vss swp26 swn26 switch_driver
xcell27 sel27 ckb ckbb pdi pdb vhi vdd vss swp27 swn27 switch_driver
xcell28 sel28 ckb ckbb pdi pdb vhi vdd vss swp28 swn28 switch_driver
xcell29 sel29 ckb ckbb pdi pdb vhi vdd vss swp29 swn29 switch_driver
xcell30 sel30 ckb ckbb pdi pdb vhi vdd vss swp30 swn30 switch_driver
xcell31 sel31 ckb ckbb pdi pdb vhi vdd vss swp31 swn31 switch_driver
xcell32 sel32 ckb ckbb pdi pdb vhi vdd vss swp32 swn32 switch_driver
xcell33 sel33 ckb ckbb pdi pdb vhi vdd vss swp33 swn33 switch_driver

* load padding on the binary cells
* Widths are fitted at typical so the binary gates switch with the unary ones, to hold the skew.
xpadp0 vss swp0 vss vss sg13_lv_nmos w=3.3u l=0.3u $ stands in for 7 um of switch, about half since the switch source follows its gate
xpadn0 vss swn0 vss vss sg13_lv_nmos w=3.3u l=0.3u $ same as xpadp0
xpadp1 vss swp1 vss vss sg13_lv_nmos w=2.8u l=0.3u $ stands in for 6 um of switch, about half since the switch source follows its gate
xpadn1 vss swn1 vss vss sg13_lv_nmos w=2.8u l=0.3u $ same as xpadp1
xpadp2 vss swp2 vss vss sg13_lv_nmos w=1.9u l=0.3u $ stands in for 4 um of switch, about half since the switch source follows its gate
xpadn2 vss swn2 vss vss sg13_lv_nmos w=1.9u l=0.3u $ same as xpadp2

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
