* Leesteer model characterisation, cell operating points

vsupply vdd 0 {vdd}

* reference, 62.5 uA with 2 Mohm and 1 pF across it
iref vdd iref 62.5u
rref vdd iref 2Meg
cref vdd iref 1p

* bias generator and power-down awake, as in the core
vpd pd 0 0
xbias pd pdb pren iref vb1 vb2 vhi pgate vpass v2r v2r vdd 0 bias_gen
xpd pd iref vb1 vb2 pgate pdb pren vdd 0 power_down
cwire_vb1 vb1 0 200f $ as in leesteer_core
cwire_vhi vhi 0 150f $ as in leesteer_core

* matrix and steering cells apart, one ammeter in each drain
xmatrix m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 m32 m33
+ vb1 0 source_matrix
vd0 d0 m0 0
vd1 d1 m1 0
vd2 d2 m2 0
vd3 d3 m3 0
vd4 d4 m4 0
vd5 d5 m5 0
vd6 d6 m6 0
vd7 d7 m7 0
vd8 d8 m8 0
vd9 d9 m9 0
vd10 d10 m10 0
vd11 d11 m11 0
vd12 d12 m12 0
vd13 d13 m13 0
vd14 d14 m14 0
vd15 d15 m15 0
vd16 d16 m16 0
vd17 d17 m17 0
vd18 d18 m18 0
vd19 d19 m19 0
vd20 d20 m20 0
vd21 d21 m21 0
vd22 d22 m22 0
vd23 d23 m23 0
vd24 d24 m24 0
vd25 d25 m25 0
vd26 d26 m26 0
vd27 d27 m27 0
vd28 d28 m28 0
vd29 d29 m29 0
vd30 d30 m30 0
vd31 d31 m31 0
vd32 d32 m32 0
vd33 d33 m33 0

* every cell steered to outp
* The drivers' outputs are CMOS at vhi and 0, and the switch gates draw no DC current, so the gates
* take vhi and 0 directly. vgate opens by 20 mV for the vhi sensitivity.
vgate vhi gatehigh 0
xsteer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33
+ gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh gatehigh
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vb2 outp outn 0 steering_cells

* outputs held at the mid-scale level, set below from the measured load and full scale
voutp outp 0 {vdd - 50 * 0.996m}
voutn outn 0 {vdd - 50 * 0.996m}

* one load resistor with 1 mA through it
xload vdd rtest 0 rsil w=2u l=13.1u $ 50 ohm, as in the bench harness
itest rtest 0 1m

* tighten Newton for differences of a few nA on 62.5 uA
* Every op starts afresh with gmin stepping. At reltol = 1e-7 one of them fell back to a transient
* op at the slow corner, whose coarser solution moved g_on by 3 %, so the script rejects that case.
.options reltol=1e-5 abstol=1e-14

.control
set num_threads=1
set numdgt=10

* measure the load and the full scale at the first guess
op
echo "charac load"
print v(vdd) v(rtest)
let full_scale = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  let full_scale = full_scale + i(vd$k)
end
let v0 = v(vdd) - (v(vdd) - v(rtest)) / 1m * full_scale / 2

* print the cells at mid-scale
alter voutp dc = v0
alter voutn dc = v0
op
echo "charac mid"
print v(outp) v(outn) v(vhi) v(gatehigh)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  print i(vd$k)
end

* raise outp by 20 mV
alter voutp dc = v(outp) + 20m
op
echo "charac outp_up"
print v(outp) v(outn) v(vhi) v(gatehigh)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  print i(vd$k)
end

* raise outn by 20 mV instead
alter voutn dc = v(outn) + 20m
alter voutp dc = v(outn)
op
echo "charac outn_up"
print v(outp) v(outn) v(vhi) v(gatehigh)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  print i(vd$k)
end

* lower the switch gates by 20 mV
alter voutn dc = v(outp)
alter vgate dc = 20m
op
echo "charac gate_down"
print v(outp) v(outn) v(vhi) v(gatehigh)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  print i(vd$k)
end
echo "charac end"
rusage time
.endc
.end
