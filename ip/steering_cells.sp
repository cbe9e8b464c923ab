* Leesteer steering cells

* Cascode L = 0.5u sits at the bottom of the reverse short-channel curve, so its Vt is lowest there.
* Switch W = 64u, L = 0.3u needs about 0.31 V of gate drive at ss and 85 C, so vhi stays low enough
* under vdd for the pass device to saturate there. The binary cells take the same switch, so every
* driver sees the same gate and no pad has to imitate one.
.subckt steering_cells d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swp19 swp20 swp21 swp22 swp23 swp24 swp25 swp26 swp27 swp28 swp29 swp30 swp31 swp32 swp33 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swn19 swn20 swn21 swn22 swn23 swn24 swn25 swn26 swn27 swn28 swn29 swn30 swn31 swn32 swn33 vb2 outp outn vss
xc0 v2_0 vb2 d0 vss sg13_lv_nmos w=1u l=0.5u $ cascode, 7.812 uA
xp0 outp swp0 v2_0 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn0 outn swn0 v2_0 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc1 v2_1 vb2 d1 vss sg13_lv_nmos w=2u l=0.5u $ cascode, 15.62 uA
xp1 outp swp1 v2_1 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn1 outn swn1 v2_1 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc2 v2_2 vb2 d2 vss sg13_lv_nmos w=4u l=0.5u $ cascode, 31.25 uA
xp2 outp swp2 v2_2 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn2 outn swn2 v2_2 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc3 v2_3 vb2 d3 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp3 outp swp3 v2_3 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn3 outn swn3 v2_3 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc4 v2_4 vb2 d4 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp4 outp swp4 v2_4 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn4 outn swn4 v2_4 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc5 v2_5 vb2 d5 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp5 outp swp5 v2_5 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn5 outn swn5 v2_5 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc6 v2_6 vb2 d6 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp6 outp swp6 v2_6 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn6 outn swn6 v2_6 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc7 v2_7 vb2 d7 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp7 outp swp7 v2_7 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn7 outn swn7 v2_7 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc8 v2_8 vb2 d8 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp8 outp swp8 v2_8 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn8 outn swn8 v2_8 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc9 v2_9 vb2 d9 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp9 outp swp9 v2_9 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn9 outn swn9 v2_9 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc10 v2_10 vb2 d10 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp10 outp swp10 v2_10 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn10 outn swn10 v2_10 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc11 v2_11 vb2 d11 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp11 outp swp11 v2_11 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn11 outn swn11 v2_11 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc12 v2_12 vb2 d12 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp12 outp swp12 v2_12 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn12 outn swn12 v2_12 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc13 v2_13 vb2 d13 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp13 outp swp13 v2_13 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn13 outn swn13 v2_13 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc14 v2_14 vb2 d14 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp14 outp swp14 v2_14 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn14 outn swn14 v2_14 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc15 v2_15 vb2 d15 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp15 outp swp15 v2_15 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn15 outn swn15 v2_15 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc16 v2_16 vb2 d16 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp16 outp swp16 v2_16 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn16 outn swn16 v2_16 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc17 v2_17 vb2 d17 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp17 outp swp17 v2_17 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn17 outn swn17 v2_17 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc18 v2_18 vb2 d18 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp18 outp swp18 v2_18 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn18 outn swn18 v2_18 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc19 v2_19 vb2 d19 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp19 outp swp19 v2_19 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn19 outn swn19 v2_19 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc20 v2_20 vb2 d20 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp20 outp swp20 v2_20 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn20 outn swn20 v2_20 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc21 v2_21 vb2 d21 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp21 outp swp21 v2_21 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn21 outn swn21 v2_21 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc22 v2_22 vb2 d22 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp22 outp swp22 v2_22 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn22 outn swn22 v2_22 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc23 v2_23 vb2 d23 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp23 outp swp23 v2_23 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn23 outn swn23 v2_23 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc24 v2_24 vb2 d24 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp24 outp swp24 v2_24 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn24 outn swn24 v2_24 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc25 v2_25 vb2 d25 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp25 outp swp25 v2_25 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn25 outn swn25 v2_25 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc26 v2_26 vb2 d26 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp26 outp swp26 v2_26 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn26 outn swn26 v2_26 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc27 v2_27 vb2 d27 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp27 outp swp27 v2_27 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn27 outn swn27 v2_27 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc28 v2_28 vb2 d28 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp28 outp swp28 v2_28 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn28 outn swn28 v2_28 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc29 v2_29 vb2 d29 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp29 outp swp29 v2_29 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn29 outn swn29 v2_29 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc30 v2_30 vb2 d30 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp30 outp swp30 v2_30 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn30 outn swn30 v2_30 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc31 v2_31 vb2 d31 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp31 outp swp31 v2_31 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn31 outn swn31 v2_31 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc32 v2_32 vb2 d32 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp32 outp swp32 v2_32 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn32 outn swn32 v2_32 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
xc33 v2_33 vb2 d33 vss sg13_lv_nmos w=8u l=0.5u $ cascode, 62.5 uA
xp33 outp swp33 v2_33 vss sg13_lv_nmos w=64u l=0.3u $ switch to outp
xn33 outn swn33 v2_33 vss sg13_lv_nmos w=64u l=0.3u $ switch to outn
.ends steering_cells

