* Leesteer cascode margin over a full-scale burst

.param vdd=1.2
.include harness.inc
.include macro_rtl.inc

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock, power-down low, code 0 up to 130 ns, then 255 and 0 in turn every period
* Every cell toggles at each falling clk edge from 150 ns to 450 ns, and code 0 then holds for 2 us.
* The lowest margin comes within four periods of the first toggle at every corner and crossing,
* and a burst of 50 toggles gave the same figure, so 16 toggles hold it.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 0
vcode0 code_src0 0 pulse(0 {vdd} 130n 100p 100p 19.9n 40n 8)
vcode1 code_src1 0 pulse(0 {vdd} 130n 100p 100p 19.9n 40n 8)
vcode2 code_src2 0 pulse(0 {vdd} 130n 100p 100p 19.9n 40n 8)
vcode3 code_src3 0 pulse(0 {vdd} 130n 100p 100p 19.9n 40n 8)
vcode4 code_src4 0 pulse(0 {vdd} 130n 100p 100p 19.9n 40n 8)
vcode5 code_src5 0 pulse(0 {vdd} 130n 100p 100p 19.9n 40n 8)
vcode6 code_src6 0 pulse(0 {vdd} 130n 100p 100p 19.9n 40n 8)
vcode7 code_src7 0 pulse(0 {vdd} 130n 100p 100p 19.9n 40n 8)

.options method=trap reltol=1e-3
* sense replicas of the 31 unary cascodes
* Each sits across its cascode's own nodes at a millionth of its size, so it reads the same
* Vds and Vdsat without loading the cell, also where the steering cells are an extracted netlist.
xsense3 xcore.xarray.xsteer.v2_3 xcore.vb2 xcore.xarray.d3 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense4 xcore.xarray.xsteer.v2_4 xcore.vb2 xcore.xarray.d4 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense5 xcore.xarray.xsteer.v2_5 xcore.vb2 xcore.xarray.d5 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense6 xcore.xarray.xsteer.v2_6 xcore.vb2 xcore.xarray.d6 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense7 xcore.xarray.xsteer.v2_7 xcore.vb2 xcore.xarray.d7 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense8 xcore.xarray.xsteer.v2_8 xcore.vb2 xcore.xarray.d8 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense9 xcore.xarray.xsteer.v2_9 xcore.vb2 xcore.xarray.d9 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense10 xcore.xarray.xsteer.v2_10 xcore.vb2 xcore.xarray.d10 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense11 xcore.xarray.xsteer.v2_11 xcore.vb2 xcore.xarray.d11 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense12 xcore.xarray.xsteer.v2_12 xcore.vb2 xcore.xarray.d12 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense13 xcore.xarray.xsteer.v2_13 xcore.vb2 xcore.xarray.d13 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense14 xcore.xarray.xsteer.v2_14 xcore.vb2 xcore.xarray.d14 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense15 xcore.xarray.xsteer.v2_15 xcore.vb2 xcore.xarray.d15 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense16 xcore.xarray.xsteer.v2_16 xcore.vb2 xcore.xarray.d16 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense17 xcore.xarray.xsteer.v2_17 xcore.vb2 xcore.xarray.d17 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense18 xcore.xarray.xsteer.v2_18 xcore.vb2 xcore.xarray.d18 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense19 xcore.xarray.xsteer.v2_19 xcore.vb2 xcore.xarray.d19 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense20 xcore.xarray.xsteer.v2_20 xcore.vb2 xcore.xarray.d20 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense21 xcore.xarray.xsteer.v2_21 xcore.vb2 xcore.xarray.d21 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense22 xcore.xarray.xsteer.v2_22 xcore.vb2 xcore.xarray.d22 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense23 xcore.xarray.xsteer.v2_23 xcore.vb2 xcore.xarray.d23 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense24 xcore.xarray.xsteer.v2_24 xcore.vb2 xcore.xarray.d24 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense25 xcore.xarray.xsteer.v2_25 xcore.vb2 xcore.xarray.d25 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense26 xcore.xarray.xsteer.v2_26 xcore.vb2 xcore.xarray.d26 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense27 xcore.xarray.xsteer.v2_27 xcore.vb2 xcore.xarray.d27 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense28 xcore.xarray.xsteer.v2_28 xcore.vb2 xcore.xarray.d28 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense29 xcore.xarray.xsteer.v2_29 xcore.vb2 xcore.xarray.d29 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense30 xcore.xarray.xsteer.v2_30 xcore.vb2 xcore.xarray.d30 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense31 xcore.xarray.xsteer.v2_31 xcore.vb2 xcore.xarray.d31 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense32 xcore.xarray.xsteer.v2_32 xcore.vb2 xcore.xarray.d32 0 sg13_lv_nmos w=8u l=0.5u m=1e-6
xsense33 xcore.xarray.xsteer.v2_33 xcore.vb2 xcore.xarray.d33 0 sg13_lv_nmos w=8u l=0.5u m=1e-6

.save v(xcore.vhi) @n.xcore.xbias.xservo.xa5.nsg13_lv_pmos[ids] @n.xsense3.nsg13_lv_nmos[vds] @n.xsense3.nsg13_lv_nmos[vdss] @n.xsense4.nsg13_lv_nmos[vds] @n.xsense4.nsg13_lv_nmos[vdss] @n.xsense5.nsg13_lv_nmos[vds] @n.xsense5.nsg13_lv_nmos[vdss] @n.xsense6.nsg13_lv_nmos[vds] @n.xsense6.nsg13_lv_nmos[vdss] @n.xsense7.nsg13_lv_nmos[vds] @n.xsense7.nsg13_lv_nmos[vdss] @n.xsense8.nsg13_lv_nmos[vds] @n.xsense8.nsg13_lv_nmos[vdss] @n.xsense9.nsg13_lv_nmos[vds] @n.xsense9.nsg13_lv_nmos[vdss] @n.xsense10.nsg13_lv_nmos[vds] @n.xsense10.nsg13_lv_nmos[vdss] @n.xsense11.nsg13_lv_nmos[vds] @n.xsense11.nsg13_lv_nmos[vdss] @n.xsense12.nsg13_lv_nmos[vds] @n.xsense12.nsg13_lv_nmos[vdss] @n.xsense13.nsg13_lv_nmos[vds] @n.xsense13.nsg13_lv_nmos[vdss] @n.xsense14.nsg13_lv_nmos[vds] @n.xsense14.nsg13_lv_nmos[vdss] @n.xsense15.nsg13_lv_nmos[vds] @n.xsense15.nsg13_lv_nmos[vdss] @n.xsense16.nsg13_lv_nmos[vds] @n.xsense16.nsg13_lv_nmos[vdss] @n.xsense17.nsg13_lv_nmos[vds] @n.xsense17.nsg13_lv_nmos[vdss] @n.xsense18.nsg13_lv_nmos[vds] @n.xsense18.nsg13_lv_nmos[vdss] @n.xsense19.nsg13_lv_nmos[vds] @n.xsense19.nsg13_lv_nmos[vdss] @n.xsense20.nsg13_lv_nmos[vds] @n.xsense20.nsg13_lv_nmos[vdss] @n.xsense21.nsg13_lv_nmos[vds] @n.xsense21.nsg13_lv_nmos[vdss] @n.xsense22.nsg13_lv_nmos[vds] @n.xsense22.nsg13_lv_nmos[vdss] @n.xsense23.nsg13_lv_nmos[vds] @n.xsense23.nsg13_lv_nmos[vdss] @n.xsense24.nsg13_lv_nmos[vds] @n.xsense24.nsg13_lv_nmos[vdss] @n.xsense25.nsg13_lv_nmos[vds] @n.xsense25.nsg13_lv_nmos[vdss] @n.xsense26.nsg13_lv_nmos[vds] @n.xsense26.nsg13_lv_nmos[vdss] @n.xsense27.nsg13_lv_nmos[vds] @n.xsense27.nsg13_lv_nmos[vdss] @n.xsense28.nsg13_lv_nmos[vds] @n.xsense28.nsg13_lv_nmos[vdss] @n.xsense29.nsg13_lv_nmos[vds] @n.xsense29.nsg13_lv_nmos[vdss] @n.xsense30.nsg13_lv_nmos[vds] @n.xsense30.nsg13_lv_nmos[vdss] @n.xsense31.nsg13_lv_nmos[vds] @n.xsense31.nsg13_lv_nmos[vdss] @n.xsense32.nsg13_lv_nmos[vds] @n.xsense32.nsg13_lv_nmos[vdss] @n.xsense33.nsg13_lv_nmos[vds] @n.xsense33.nsg13_lv_nmos[vdss]
.control
tran 0.5n 2452n 0 2n

* take the lowest cascode margin of the 31 unary cells at each time point
* measure.burst then reads it 0.5 ns before each falling clk edge, when the outputs are read. The
* few nanoseconds after each edge are left out, because the switching glitch drops V2 there.
let lowest = @n.xsense3.nsg13_lv_nmos[vds] - @n.xsense3.nsg13_lv_nmos[vdss]
let margin = @n.xsense4.nsg13_lv_nmos[vds] - @n.xsense4.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense5.nsg13_lv_nmos[vds] - @n.xsense5.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense6.nsg13_lv_nmos[vds] - @n.xsense6.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense7.nsg13_lv_nmos[vds] - @n.xsense7.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense8.nsg13_lv_nmos[vds] - @n.xsense8.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense9.nsg13_lv_nmos[vds] - @n.xsense9.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense10.nsg13_lv_nmos[vds] - @n.xsense10.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense11.nsg13_lv_nmos[vds] - @n.xsense11.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense12.nsg13_lv_nmos[vds] - @n.xsense12.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense13.nsg13_lv_nmos[vds] - @n.xsense13.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense14.nsg13_lv_nmos[vds] - @n.xsense14.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense15.nsg13_lv_nmos[vds] - @n.xsense15.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense16.nsg13_lv_nmos[vds] - @n.xsense16.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense17.nsg13_lv_nmos[vds] - @n.xsense17.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense18.nsg13_lv_nmos[vds] - @n.xsense18.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense19.nsg13_lv_nmos[vds] - @n.xsense19.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense20.nsg13_lv_nmos[vds] - @n.xsense20.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense21.nsg13_lv_nmos[vds] - @n.xsense21.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense22.nsg13_lv_nmos[vds] - @n.xsense22.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense23.nsg13_lv_nmos[vds] - @n.xsense23.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense24.nsg13_lv_nmos[vds] - @n.xsense24.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense25.nsg13_lv_nmos[vds] - @n.xsense25.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense26.nsg13_lv_nmos[vds] - @n.xsense26.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense27.nsg13_lv_nmos[vds] - @n.xsense27.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense28.nsg13_lv_nmos[vds] - @n.xsense28.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense29.nsg13_lv_nmos[vds] - @n.xsense29.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense30.nsg13_lv_nmos[vds] - @n.xsense30.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense31.nsg13_lv_nmos[vds] - @n.xsense31.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense32.nsg13_lv_nmos[vds] - @n.xsense32.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xsense33.nsg13_lv_nmos[vds] - @n.xsense33.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let cascode_mv = lowest * 1e3
let pass_ua = @n.xcore.xbias.xservo.xa5.nsg13_lv_pmos[ids] * 1e6
let vhi_mv = v(xcore.vhi) * 1e3
set wr_singlescale
set wr_vecnames
wrdata burst.dat cascode_mv pass_ua vhi_mv
rusage time
.endc
.end
