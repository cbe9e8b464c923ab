* Leesteer source matrix

* Unit source W = 3u, L = 4u (WL = 12 um2, Pelgrom bound at VB1 - Vt near 0.2 V gives sigma(Iu)/Iu near 1 %).
* A cell of n units is one device with m = n, so its mismatch draw is that of n units in parallel.
.subckt source_matrix d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 vb1 vss
xs0 d0 vb1 vss vss sg13_lv_nmos w=3u l=4u m=1 $ binary cell, 1 unit
xs1 d1 vb1 vss vss sg13_lv_nmos w=3u l=4u m=2 $ binary cell, 2 units
xs2 d2 vb1 vss vss sg13_lv_nmos w=3u l=4u m=4 $ binary cell, 4 units
xs3 d3 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs4 d4 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs5 d5 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs6 d6 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs7 d7 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs8 d8 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs9 d9 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs10 d10 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs11 d11 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs12 d12 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs13 d13 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs14 d14 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs15 d15 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs16 d16 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs17 d17 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs18 d18 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs19 d19 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs20 d20 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs21 d21 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs22 d22 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs23 d23 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs24 d24 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs25 d25 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs26 d26 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs27 d27 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs28 d28 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs29 d29 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs30 d30 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs31 d31 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs32 d32 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xs33 d33 vb1 vss vss sg13_lv_nmos w=3u l=4u m=8 $ unary cell, 8 units
xdummy vss vss vss vss sg13_lv_nmos w=3u l=4u m=69 $ dummy ring of the 16 x 16 matrix, 18 x 18 - 255
.ends source_matrix

