* Leesteer drain load of the source matrix

.param vdd=1.2
.param v3=0.3
vsupply vdd 0 {vdd}

* bias vb1 from 40 units at the array's current density, as bias_gen does
ibias vdd vb1 312.5u
xdiode vb1 vb1 0 0 sg13_lv_nmos w=3u l=4u m=40

* hold every drain at the source drain voltage of the headroom bench
vd0 d0 0 {v3} ac 0
vd1 d1 0 {v3} ac 0
vd2 d2 0 {v3} ac 0
vd3 d3 0 {v3} ac 0
vd4 d4 0 {v3} ac 0
vd5 d5 0 {v3} ac 0
vd6 d6 0 {v3} ac 0
vd7 d7 0 {v3} ac 0
vd8 d8 0 {v3} ac 0
vd9 d9 0 {v3} ac 0
vd10 d10 0 {v3} ac 0
vd11 d11 0 {v3} ac 0
vd12 d12 0 {v3} ac 0
vd13 d13 0 {v3} ac 0
vd14 d14 0 {v3} ac 0
vd15 d15 0 {v3} ac 0
vd16 d16 0 {v3} ac 0
vd17 d17 0 {v3} ac 0
vd18 d18 0 {v3} ac 0
vd19 d19 0 {v3} ac 0
vd20 d20 0 {v3} ac 0
vd21 d21 0 {v3} ac 0
vd22 d22 0 {v3} ac 0
vd23 d23 0 {v3} ac 0
vd24 d24 0 {v3} ac 0
vd25 d25 0 {v3} ac 0
vd26 d26 0 {v3} ac 0
vd27 d27 0 {v3} ac 0
vd28 d28 0 {v3} ac 0
vd29 d29 0 {v3} ac 0
vd30 d30 0 {v3} ac 0
vd31 d31 0 {v3} ac 0
vd32 d32 0 {v3} ac 0
vd33 d33 0 {v3} ac 0

xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 vb1 0 source_matrix

.control
* keep the running worst in the const plot, which every sweep can reach
let worst_cap = 0
let worst_z = 1e12

op
let vb1_v = v(vb1)
print vb1_v

* drive one unary drain at a time, the others held at AC ground
foreach cell 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  alter vd$cell ac = 1
  ac lin 1 5meg 5meg
  let admittance = -i(vd$cell)
  let cap = imag(admittance) / (2 * pi * 5e6)
  let z = 1 / abs(admittance)
  if cap > const.worst_cap
    let const.worst_cap = cap
  end
  if z < const.worst_z
    let const.worst_z = z
  end
  alter vd$cell ac = 0
end

setplot const
let unary_drain_cap_ff = worst_cap * 1e15
let unary_drain_z_kohm = worst_z * 1e-3
print unary_drain_cap_ff unary_drain_z_kohm
rusage time
.endc
.end
