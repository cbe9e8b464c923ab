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
.save v(xcore.vhi) @n.xcore.xbias.xa5.nsg13_lv_pmos[ids] @n.xcore.xarray.xsteer.xc3.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc3.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc4.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc4.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc5.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc5.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc6.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc6.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc7.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc7.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc8.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc8.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc9.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc9.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc10.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc10.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc11.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc11.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc12.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc12.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc13.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc13.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc14.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc14.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc15.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc15.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc16.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc16.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc17.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc17.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc18.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc18.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc19.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc19.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc20.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc20.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc21.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc21.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc22.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc22.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc23.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc23.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc24.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc24.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc25.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc25.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc26.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc26.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc27.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc27.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc28.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc28.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc29.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc29.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc30.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc30.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc31.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc31.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc32.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc32.nsg13_lv_nmos[vdss] @n.xcore.xarray.xsteer.xc33.nsg13_lv_nmos[vds] @n.xcore.xarray.xsteer.xc33.nsg13_lv_nmos[vdss]
.control
tran 0.5n 2452n 0 2n

* take the lowest cascode margin of the 31 unary cells at each time point
* measure.burst then reads it 0.5 ns before each falling clk edge, when the outputs are read. The
* few nanoseconds after each edge are left out, because the switching glitch drops V2 there.
let lowest = @n.xcore.xarray.xsteer.xc3.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc3.nsg13_lv_nmos[vdss]
let margin = @n.xcore.xarray.xsteer.xc4.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc4.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc5.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc5.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc6.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc6.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc7.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc7.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc8.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc8.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc9.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc9.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc10.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc10.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc11.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc11.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc12.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc12.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc13.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc13.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc14.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc14.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc15.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc15.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc16.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc16.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc17.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc17.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc18.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc18.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc19.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc19.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc20.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc20.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc21.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc21.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc22.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc22.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc23.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc23.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc24.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc24.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc25.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc25.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc26.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc26.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc27.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc27.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc28.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc28.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc29.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc29.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc30.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc30.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc31.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc31.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc32.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc32.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let margin = @n.xcore.xarray.xsteer.xc33.nsg13_lv_nmos[vds] - @n.xcore.xarray.xsteer.xc33.nsg13_lv_nmos[vdss]
let lowest = (lowest + margin - abs(lowest - margin)) / 2
let cascode_mv = lowest * 1e3
let pass_ua = @n.xcore.xbias.xa5.nsg13_lv_pmos[ids] * 1e6
let vhi_mv = v(xcore.vhi) * 1e3
set wr_singlescale
set wr_vecnames
wrdata burst.dat cascode_mv pass_ua vhi_mv
rusage time
.endc
.end
