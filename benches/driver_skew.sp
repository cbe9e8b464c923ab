* Leesteer driver skew on the drawn driver bank

.param vdd=1.2

* supplies, vhi held by an ideal source 0.25 V under vdd
vsupply vdd 0 {vdd}
vvhi vhi 0 {vdd-0.25}
vpd pd 0 0

* 50 MHz clock with 100 ps edges, rising at 2 and 22 ns, falling at 12 and 32 ns
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)

* selects rise after the first rising edge and fall after the second, so every cell flips
* on both falling edges, once in each direction
vsel sel 0 pwl(0 0 2.5n 0 2.6n {vdd} 22.5n {vdd} 22.6n 0)

xdut sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel clk pd vhi vdd 0 swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swp19 swp20 swp21 swp22 swp23 swp24 swp25 swp26 swp27 swp28 swp29 swp30 swp31 swp32 swp33 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swn19 swn20 swn21 swn22 swn23 swn24 swn25 swn26 swn27 swn28 swn29 swn30 swn31 swn32 swn33 driver_bank

* switch gates as loads, a unary cell of steering_cells on every driver
* Every driver gets the same load, so the spread is the drawing's own. The binary cells carry an
* eighth to a half of the unary current through the same switch, so their V2 sits higher and their
* gates cross earlier rising and later falling; driver_check judges that with the whole macro.
.subckt unary_load swp swn outp outn vb2 vss
xc v2 vb2 d vss sg13_lv_nmos w=8u l=0.5u
xp outp swp v2 vss sg13_lv_nmos w=64u l=0.3u
xn outn swn v2 vss sg13_lv_nmos w=64u l=0.3u
id d vss 62.5u
.ends unary_load

voutp outp 0 1.15
voutn outn 0 1.15
vvb2 vb2 0 0.75
xload0 swp0 swn0 outp outn vb2 0 unary_load
xload1 swp1 swn1 outp outn vb2 0 unary_load
xload2 swp2 swn2 outp outn vb2 0 unary_load
xload3 swp3 swn3 outp outn vb2 0 unary_load
xload4 swp4 swn4 outp outn vb2 0 unary_load
xload5 swp5 swn5 outp outn vb2 0 unary_load
xload6 swp6 swn6 outp outn vb2 0 unary_load
xload7 swp7 swn7 outp outn vb2 0 unary_load
xload8 swp8 swn8 outp outn vb2 0 unary_load
xload9 swp9 swn9 outp outn vb2 0 unary_load
xload10 swp10 swn10 outp outn vb2 0 unary_load
xload11 swp11 swn11 outp outn vb2 0 unary_load
xload12 swp12 swn12 outp outn vb2 0 unary_load
xload13 swp13 swn13 outp outn vb2 0 unary_load
xload14 swp14 swn14 outp outn vb2 0 unary_load
xload15 swp15 swn15 outp outn vb2 0 unary_load
xload16 swp16 swn16 outp outn vb2 0 unary_load
xload17 swp17 swn17 outp outn vb2 0 unary_load
xload18 swp18 swn18 outp outn vb2 0 unary_load
xload19 swp19 swn19 outp outn vb2 0 unary_load
xload20 swp20 swn20 outp outn vb2 0 unary_load
xload21 swp21 swn21 outp outn vb2 0 unary_load
xload22 swp22 swn22 outp outn vb2 0 unary_load
xload23 swp23 swn23 outp outn vb2 0 unary_load
xload24 swp24 swn24 outp outn vb2 0 unary_load
xload25 swp25 swn25 outp outn vb2 0 unary_load
xload26 swp26 swn26 outp outn vb2 0 unary_load
xload27 swp27 swn27 outp outn vb2 0 unary_load
xload28 swp28 swn28 outp outn vb2 0 unary_load
xload29 swp29 swn29 outp outn vb2 0 unary_load
xload30 swp30 swn30 outp outn vb2 0 unary_load
xload31 swp31 swn31 outp outn vb2 0 unary_load
xload32 swp32 swn32 outp outn vb2 0 unary_load
xload33 swp33 swn33 outp outn vb2 0 unary_load

.options method=gear reltol=1e-4
.control
save clk vhi vdd swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swp19 swp20 swp21 swp22 swp23 swp24 swp25 swp26 swp27 swp28 swp29 swp30 swp31 swp32 swp33
save swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swn19 swn20 swn21 swn22 swn23 swn24 swn25 swn26 swn27 swn28 swn29 swn30 swn31 swn32 swn33
tran 10p 36n

meas tran supply avg v(vdd) from=1n to=2n
meas tran vhi_level avg v(vhi) from=1n to=2n
let clk_half = 0.5*supply
let gate_half = 0.5*vhi_level

* time the falling clk edges at their midpoints
meas tran edge1 when v(clk)=clk_half fall=1 td=11n
meas tran edge2 when v(clk)=clk_half fall=1 td=31n

* time every switch gate at half of vhi, swp rising and swn falling on the first edge
* Each edge's spread is taken over the 34 cells alone, because the two directions differ by
* design. A crossing that never shows keeps its sentinel, is counted, and leaves the figure
* unprinted.
let up_first = vector(2) + 1
let up_last = vector(2) - 1
let down_first = vector(2) + 1
let down_last = vector(2) - 1
let missing = 0
let i = 0
while i < 34
  let up_p = -1
  let down_n = -1
  let down_p = -1
  let up_n = -1
  meas tran up_p when v(swp$&i)=gate_half rise=1 td=11n
  meas tran down_n when v(swn$&i)=gate_half fall=1 td=11n
  meas tran down_p when v(swp$&i)=gate_half fall=1 td=31n
  meas tran up_n when v(swn$&i)=gate_half rise=1 td=31n
  if up_p < 0 | down_n < 0 | down_p < 0 | up_n < 0
    let missing = missing + 1
  else
    let up_first[0] = min(up_first[0], up_p - edge1)
    let up_last[0] = max(up_last[0], up_p - edge1)
    let up_first[1] = min(up_first[1], up_n - edge2)
    let up_last[1] = max(up_last[1], up_n - edge2)
    let down_first[0] = min(down_first[0], down_n - edge1)
    let down_last[0] = max(down_last[0], down_n - edge1)
    let down_first[1] = min(down_first[1], down_p - edge2)
    let down_last[1] = max(down_last[1], down_p - edge2)
  end
  let i = i + 1
end

* print the spreads
let missing_crossings = missing
print missing_crossings
if missing = 0
  let delay_rise_ps = 1e12*max(up_last[0], up_last[1])
  let delay_fall_ps = 1e12*max(down_last[0], down_last[1])
  let skew_rise_ps = 1e12*max(up_last[0] - up_first[0], up_last[1] - up_first[1])
  let skew_fall_ps = 1e12*max(down_last[0] - down_first[0], down_last[1] - down_first[1])
  let skew_ps = max(skew_rise_ps, skew_fall_ps)
  print delay_rise_ps delay_fall_ps
  print skew_rise_ps skew_fall_ps skew_ps
end
rusage time
.endc
.end
