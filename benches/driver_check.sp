* Leesteer driver timing, hold and power-down gates

.param vdd=1.2
.include harness.inc
.include macro_gates.inc

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* clock, codes 0 255 0 from 130 ns, pd asserted at 175 ns
* Every select moves on the rising edges at 140 and 160 ns, in both directions, and every
* switch pair flips on the falling edges at 150 and 170 ns.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vpd pd_src 0 pwl(0 0 175.0n 0 175.1n {vdd})
vcode0 code_src0 0 pwl(0 0 130.0n 0 130.1n {vdd} 150.0n {vdd} 150.1n 0)
vcode1 code_src1 0 pwl(0 0 130.0n 0 130.1n {vdd} 150.0n {vdd} 150.1n 0)
vcode2 code_src2 0 pwl(0 0 130.0n 0 130.1n {vdd} 150.0n {vdd} 150.1n 0)
vcode3 code_src3 0 pwl(0 0 130.0n 0 130.1n {vdd} 150.0n {vdd} 150.1n 0)
vcode4 code_src4 0 pwl(0 0 130.0n 0 130.1n {vdd} 150.0n {vdd} 150.1n 0)
vcode5 code_src5 0 pwl(0 0 130.0n 0 130.1n {vdd} 150.0n {vdd} 150.1n 0)
vcode6 code_src6 0 pwl(0 0 130.0n 0 130.1n {vdd} 150.0n {vdd} 150.1n 0)
vcode7 code_src7 0 pwl(0 0 130.0n 0 130.1n {vdd} 150.0n {vdd} 150.1n 0)

* The logic starts from an operating point, so the first 110 ns are a lead-in in which the
* reset synchroniser and the registers reach their running state.
.options method=gear reltol=1e-4
.control
save clk vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33
save xcore.swp0 xcore.swp1 xcore.swp2 xcore.swp3 xcore.swp4 xcore.swp5 xcore.swp6 xcore.swp7 xcore.swp8 xcore.swp9 xcore.swp10 xcore.swp11 xcore.swp12 xcore.swp13 xcore.swp14 xcore.swp15 xcore.swp16 xcore.swp17 xcore.swp18 xcore.swp19 xcore.swp20 xcore.swp21 xcore.swp22 xcore.swp23 xcore.swp24 xcore.swp25 xcore.swp26 xcore.swp27 xcore.swp28 xcore.swp29 xcore.swp30 xcore.swp31 xcore.swp32 xcore.swp33
save xcore.swn0 xcore.swn1 xcore.swn2 xcore.swn3 xcore.swn4 xcore.swn5 xcore.swn6 xcore.swn7 xcore.swn8 xcore.swn9 xcore.swn10 xcore.swn11 xcore.swn12 xcore.swn13 xcore.swn14 xcore.swn15 xcore.swn16 xcore.swn17 xcore.swn18 xcore.swn19 xcore.swn20 xcore.swn21 xcore.swn22 xcore.swn23 xcore.swn24 xcore.swn25 xcore.swn26 xcore.swn27 xcore.swn28 xcore.swn29 xcore.swn30 xcore.swn31 xcore.swn32 xcore.swn33
save xcore.xdrivers.ckba xcore.xdrivers.ckbb xcore.vhi
tran 0.5n 215n

meas tran supply avg v(vdd) from=100n to=110n
let lo = 0.1*supply
let hi = 0.9*supply

* time the latches closing on each rising edge, at 10 % of the swing
* A clock device is off well before its gate falls this low, at every corner.
meas tran close_a1 when v(xcore.xdrivers.ckba)=lo fall=1 td=139n
meas tran close_b1 when v(xcore.xdrivers.ckbb)=lo fall=1 td=139n
meas tran close_a2 when v(xcore.xdrivers.ckba)=lo fall=1 td=159n
meas tran close_b2 when v(xcore.xdrivers.ckbb)=lo fall=1 td=159n

* time the sampling edges at the clk pin
meas tran clk_fall1 when v(clk)=0.5*supply fall=1 td=149n
meas tran clk_fall2 when v(clk)=0.5*supply fall=1 td=169n

* walk the cells
* A select has moved once it leaves 10 % of the swing, rising after 140 ns and falling after 160 ns.
let hold_min = 1
let last_1 = 0
let first_1 = 1
let last_2 = 0
let first_2 = 1
let cross_min = supply
let early = 0
* branch b drives the 17 right columns of the drawn row
compose branch_b values 1 1 1 0 1 0 1 0 1 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1
let i = 0
while i < 34
  let close1 = close_a1
  let close2 = close_a2
  if branch_b[i] = 1
    let close1 = close_b1
    let close2 = close_b2
  end
  meas tran move1 when v(sel$&i)=lo rise=1 td=139n
  meas tran move2 when v(sel$&i)=hi fall=1 td=159n
  let hold_min = min(hold_min, min(move1 - close1, move2 - close2))

  * catch a pair that flips before its falling edge
  meas tran flip0 when v(xcore.swp$&i)=v(xcore.swn$&i) cross=1 td=139n
  if flip0 < 149n
    let early = early + 1
  end

  * time each pair's crossing on the falling edges
  meas tran flip1 when v(xcore.swp$&i)=v(xcore.swn$&i) cross=1 td=149n
  meas tran level1 find v(xcore.swp$&i) when v(xcore.swp$&i)=v(xcore.swn$&i) cross=1 td=149n
  meas tran flip2 when v(xcore.swp$&i)=v(xcore.swn$&i) cross=1 td=169n
  meas tran level2 find v(xcore.swp$&i) when v(xcore.swp$&i)=v(xcore.swn$&i) cross=1 td=169n
  let first_1 = min(first_1, flip1)
  let last_1 = max(last_1, flip1)
  let first_2 = min(first_2, flip2)
  let last_2 = max(last_2, flip2)
  let cross_min = min(cross_min, min(level1, level2))
  let i = i + 1
end

* measure every switch gate in pd, clock still running
let pd_gate = 0
let i = 0
while i < 34
  meas tran gate_p max v(xcore.swp$&i) from=195n to=215n
  meas tran gate_n max v(xcore.swn$&i) from=195n to=215n
  meas tran dip_p min v(xcore.swp$&i) from=195n to=215n
  meas tran dip_n min v(xcore.swn$&i) from=195n to=215n
  let pd_gate = max(pd_gate, max(max(gate_p, gate_n), -min(dip_p, dip_n)))
  let i = i + 1
end
meas tran vhi_run avg v(xcore.vhi) from=140n to=170n

* print the figures
let hold_margin_ps = 1e12*hold_min
let skew_ps = 1e12*max(last_1 - first_1, last_2 - first_2)
let delay_ps = 1e12*max(last_1 - clk_fall1, last_2 - clk_fall2)
let crossing_ratio = cross_min/vhi_run
let early_flips = early
let pd_gate_mv = 1e3*pd_gate
print hold_margin_ps early_flips
print skew_ps delay_ps crossing_ratio
print pd_gate_mv
rusage time
.endc
.end
