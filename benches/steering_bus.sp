* Leesteer output bus capacitance of the steering cells

.param v3=0.3
.param vout=1.15
.param vcas=0.75

* hold the outputs at their common level and the cascode gates near their servo level
voutp outp 0 {vout} ac 0
voutn outn 0 {vout} ac 0
vvb2 vb2 0 {vcas}

* feed every cascode source from the source drain level, at AC ground
vd0 d0 0 {v3}
vd1 d1 0 {v3}
vd2 d2 0 {v3}
vd3 d3 0 {v3}
vd4 d4 0 {v3}
vd5 d5 0 {v3}
vd6 d6 0 {v3}
vd7 d7 0 {v3}
vd8 d8 0 {v3}
vd9 d9 0 {v3}
vd10 d10 0 {v3}
vd11 d11 0 {v3}
vd12 d12 0 {v3}
vd13 d13 0 {v3}
vd14 d14 0 {v3}
vd15 d15 0 {v3}
vd16 d16 0 {v3}
vd17 d17 0 {v3}
vd18 d18 0 {v3}
vd19 d19 0 {v3}
vd20 d20 0 {v3}
vd21 d21 0 {v3}
vd22 d22 0 {v3}
vd23 d23 0 {v3}
vd24 d24 0 {v3}
vd25 d25 0 {v3}
vd26 d26 0 {v3}
vd27 d27 0 {v3}
vd28 d28 0 {v3}
vd29 d29 0 {v3}
vd30 d30 0 {v3}
vd31 d31 0 {v3}
vd32 d32 0 {v3}
vd33 d33 0 {v3}

* every switch gate at vss, so each bus sees its own switch drains and its wiring only
xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25
+ d26 d27 d28 d29 d30 d31 d32 d33 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vb2 outp outn 0 steering_cells

.control
set num_threads=1

* keep both results in the const plot, which every analysis can reach
let cap_outp = 0
let cap_outn = 0

* drive one bus at a time, the other at AC ground
alter voutp ac = 1
ac lin 1 5meg 5meg
let cap_p = imag(-i(voutp)) / (2 * pi * 5e6)
let const.cap_outp = cap_p
alter voutp ac = 0
alter voutn ac = 1
ac lin 1 5meg 5meg
let cap_n = imag(-i(voutn)) / (2 * pi * 5e6)
let const.cap_outn = cap_n

setplot const
let cap_outp_ff = cap_outp * 1e15
let cap_outn_ff = cap_outn * 1e15
print cap_outp_ff cap_outn_ff

* judge the balance only when both buses carry the drawn load
* Each bus carries 2176 um of switch drain and about 100 um of Metal3, near 1.9 pF. Below 0.5 pF a
* bus has lost its switches, and above 10 pF it has met another net, so no figure is printed there.
let plausible = 0
if cap_outp_ff > 500
  if cap_outp_ff < 10000
    if cap_outn_ff > 500
      if cap_outn_ff < 10000
        let plausible = 1
      end
    end
  end
end
if plausible > 0
  let bus_mismatch_pct = abs(cap_outp_ff / cap_outn_ff - 1) * 100
  print bus_mismatch_pct
else
  echo steering_bus: a bus capacitance lies outside 500 to 10000 fF so no figure is given
end
rusage time
.endc
.end
