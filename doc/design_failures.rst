Design failures
===============

Each failure met while the first cut was built, with its cause and its fix. Figures come from
scratch operating-point and transient runs of the schematic at the typical corner unless a
corner is named; those scratch decks were not kept.

Wide PMOS fingers
-----------------
A single-finger sg13_lv_pmos of W = 40 um in the bias mirror carried about 5 uA where ten
fingers' worth of current (about 100 uA) was expected. Single fingers of 10 um behave, and the
kit's PMOS model goes wrong somewhere above about 15 um a finger. Every PMOS is now at most
10 um a finger, and width is added with ``m``.

Servo latched at the rail
-------------------------
With the V2 target taken from an rppd resistor, V2t sat too low and the servo locked up at a
rail instead of regulating. The target resistor is now rhigh (about 12 kohm at 31.25 uA), which
lifts V2t into the range where the servo regulates.

Mirror drain-voltage error
--------------------------
The first mirrors used short devices, and the different drain voltages of diode and copy put
full scale 4.6 % high. The iref pair went to L = 8 um and the PMOS mirror to L = 2 um.

Servo amplifier saturation offset
---------------------------------
With a 1:1 pass mirror the amplifier's output branch ran out of current and left a large offset
between V2r and V2t. The pass device is now four times its mirror diode, and the bleed on vhi
(62.5 uA) is set to K times half the tail current (K = 4, tail 31.25 uA), so the pair is balanced
at the bleed current. A servo error of up to 170 mV remains at the fast corner because the loop
gain is low; the headroom bench prints it.

Simulation time
---------------
A 20 ps time-step cap made the 331 ns steps deck take 4 minutes 40 seconds. With the cap at
0.5 ns the same deck takes about 75 to 104 seconds and gives the same settling time (9.0 ns), so
every deck now uses 0.5 ns.

V2 target wrong at the corners
------------------------------
The first V2 target was a triode replica node plus 31.25 uA through an rhigh resistor. The
replica node sits near 0.13 V, not at the array's V3, and the resistor drop ran from 0.28 V at
fast to 0.56 V at slow. At slow V2t came out at 0.674 V, which needed vhi above the 1.08 V supply,
so the servo amplifier sat at its rail, the loop gain never reached 0 dB and vhi_stability had
no figure. At fast the target was too low and the cascode sat 113 mV into triode. No resistor
length met both corners. The cascode leaves saturation when V2 falls to vb2 - Vt, so the target
is now a follower on vb2 (the cascode's L and finger width, m = 12) run at 1/96 of the cascode's
current density, which puts V2t about one threshold under vb2 plus the weak-inversion margin at
every corner. The same change moved the servo pair to L = 0.5 um (lowest threshold, so the tail
keeps its headroom at slow) and the pass device to W = 8 um, L = 0.3 um, m = 16 with a two-finger
diode, so the pass keeps gain with 0.13 V across it at slow. The headroom and vhi_loop figures
before and after are in the README.

Driver latches in an operating point
------------------------------------
An AC bench of the whole core with the clock held high put the drivers' slave latches in a
metastable operating point, where they drew about 56 uA from vhi and turned every switch off.
Node sets did not help. The vhi_loop bench holds the clock low instead, so every master node
keeps its level and one output of each driver sits at vhi; the bench prints that gate level
(gate_swing_v) so that a wrong state shows. With the one-latch driver a low clock leaves every
latch open, so each driver follows its select.

Wake-up over 200 ns
-------------------
The first power_down gave 201.6 ns at typ and 222.1 ns at slow. In power-down pgate is held at
vdd, and only iref (62.5 uA) pulled it down after release against the gates of every PMOS mirror unit,
which took about 50 ns, so the vb1 precharge leg (a mirror on pgate) was still off when its pulse
ended. vhi then rose from 0 V on the servo's spare current into its 7.6 pF decoupling for about
120 ns before any switch conducted. The fix adds one more iref on pgate during the precharge
pulse, makes the precharge leg a quarter of its former area at the same W/L, and precharges vhi
through a PMOS switch and a long NMOS diode to about vdd - Vt, from where the servo takes over.
The pulse comes from an rhigh RC delay and is about 37 ns at fast and 72 ns at slow, which leaves
the fast corner with the least wake-up margin; a pulse that ends on a level was not tried.

Full-scale settling tail
------------------------
The steps bench settles a full-scale step to 0.5 LSB in 5.6 ns at typ, which meets the 20 ns row
and misses the 5 ns stretch goal. A rerun of the steps deck at typ with vhi, vb2 and one cell's
nodes saved showed the cause. When every switch flips, the gates that turn on are charged from
vhi, which drops from 0.98 V to 0.87 V and recovers in about 8 ns through the servo. The
cells' V2 nodes follow vhi down by about 170 mV, and the cascode gate-drain capacitance pulls vb2
down by 56 mV, so the output carries a 1.5 % tail. A larger vhi decoupling should cure it, but it
also slows the vhi precharge in wake-up, so it has not been tried yet.

Source matrix vias and grid
---------------------------
The first DRC of the drawn matrix (``signoff run signoff/source_matrix.toml --only drc,lvs``)
found 32 V1.c1 and 36 V1.b errors. The vb1 spines carried a Via1 at each row where no Metal1 lay
beneath, although spine and jumper are both Metal2, so those vias were removed. The two Via1 side
by side on each vss strap were 0.13 um apart on a 0.6 um spine, so the spine went to 0.8 um and
the vias to 0.42 um centre to centre. Spreading each column's drain tracks evenly over the site
then put offsets such as 1.833 um off the 5 nm grid (952 off-grid shapes on Metal1 to Metal3),
so the offsets are rounded to 10 nm.

Drain track coupling
--------------------
With six track places at a 0.5 um pitch in every column, two tracks of the same column ran side
by side 0.24 um apart over most of the array, and the extracted netlist (``signoff extract
signoff/source_matrix.toml``) gave 35 fF between the drains of neighbouring unary cells and up to
94 fF of wiring on one unary drain. Each column's tracks are now spread over the width of its
site, which brought the worst unary drain's wiring to 68 fF (cell 12, in the middle column pair,
whose columns hold six and five tracks).

Binary padding fitted on half-size switches
-------------------------------------------
The load pads of the three binary drivers had been fitted on a generated driver deck whose
switch pairs were half the size of the array's (1 to 8 um against 2 to 16 um). The driver_check
bench now drives the whole macro from the synthesised logic. On it the binary pairs of the
one-latch driver crossed 50, 44 and 29 ps ahead of the unary pairs at typ (skew 50.5 ps against
the 20 ps budget) and 33, 29 and 19 ps ahead at fast. Pads of 6.8, 5.8 and 3.9 um, up from 3.3,
2.8 and 1.9 um, bring the skew to 5.7 ps at typ, 4.9 ps at slow and 10.0 ps at fast
(``signoff sim signoff/leesteer.toml driver_check --corner typ``, and so on, schematic). The
master-slave driver with the old pads gives 47.9 ps at typ and 32.2 ps at fast on the same
bench, so the error was there before the driver changed.

Hold margin in the co-simulated decks
-------------------------------------
The one-latch driver must close on the rising clk edge before the register's new selects
arrive. With a NAND of two 3 um NMOS as each branch's clock gate, the latch clock fell to 10 % of
the swing 25 ps before the first select left 10 % at fast with the kit-cell logic, but 15 ps
after it in a scratch copy of driver_check that runs the RTL in d_cosim. The co-simulation's
bridges put the selects 87 ps after the clk pin's 50 % point, where the kit-cell register takes
about 130 ps. No switch pair flipped early, because a clock device is off well above 10 % of the
swing, but the margin was gone. The NMOS went to 6 um, which gives 87.1 ps with the kit cells and
14.5 ps with the RTL at fast, and -14.5 ps at slow. The d_cosim model's delay was then raised
from 10 ps to 100 ps, below the kit-cell register's clock-to-output at fast, so that the
whole-circuit decks keep the hold margin that the circuit has.

Rising-edge glitch of the one-latch driver
------------------------------------------
The sharper closing edge kicks the latch nodes by 22 to 33 mV at fast, and the conducting PMOS
of the output stage carries that into the high switch gate (about 2 mV). At code 128 the outp
current dips by 3.4 uA for about 100 ps at every rising edge, against 0.6 uA with the
master-slave driver (scratch runs of the whole macro with the RTL at fast). The dip is common to
both outputs and nearly the same at every code. The wakeup bench at fast ends when the tail of
the output enters its 1 LSB band, and the glitch at 280 ns moves that point from 173.5 ns to
179.2 ns. It has not been mended.

vhi regulator out of headroom at 1.08 V and 85 C
------------------------------------------------
At ss, 1.08 V, 85 C the first servo left the pass device 103 mV into its linear region, the loop
gain never reached 0 dB, and the cascode margin was 46 mV. At ff, 1.08 V, 85 C the pass device was
32 mV into its linear region. Two causes added up. The array stack needs about 1.02 V on vhi there
(V2 of 0.60 V for a 50 mV cascode margin, plus 0.43 V of switch gate drive), which leaves 50 to
60 mV across the pass device, and a PMOS saturates only above about 4 kT/q (124 mV at 85 C, from
the kit model) even in weak inversion. On top of that the amplifier had little gain. Its pass
mirror tied the loop gain to the pass device's own gain, which collapses in the linear region, and
its tail on vb1 needed 0.2 V and was starved at ss and -20 C, which showed as servo errors of 18 to
38 mV.

The servo now has a tail with its own diode (W/L = 10, saturated at 0.13 V), a wider input pair,
and a mirror of the sense current that feeds two thirds of the target side's current back into
vpass, so the pass diode runs at a third of it. That raises the gain to the pass current without
unbalancing the pair, and the DC loop gain at ff, 1.08 V, 85 C went from 12.3 dB to 32.2 dB. The pass device is 256 um wide, in weak inversion, and the V2
target follower went from m = 12 to m = 5, which lowers the array's V2 by about 15 mV. The replica
cell's narrow switch still sits about 38 mV below the array's V2, and the target includes that.

The table gives the headroom and vhi_loop benches (schematic, ``signoff sim
benches/crossings.toml headroom vhi_loop --corner NAME``) before and after. The pass margin is
taken with the drivers' average current on vhi, from the headroom bench before and from the
vhi_loop bench after.

===============================  ===============  ==================  =================
Corner or crossing               Pass margin, mV  Cascode margin, mV  Phase margin, deg
===============================  ===============  ==================  =================
typ                              +102 / +144      88.9 / 62.2         69.8 / 61.6
slow                             +13 / +30        59.8 / 55.0         79.3 / 67.8
fast                             +188 / +242      107.9 / 69.5        67.3 / 59.4
ss, 1.08 V, 85 C                 -103 / -97       46.0 / 52.9         none / 120.2
ff, 1.08 V, 85 C                 -32 / +7         85.2 / 61.4         80.0 / 66.2
ss, 1.08 V, -20 C, passives bcs  +13 / +30        60.7 / 55.9         76.1 / 67.2
ff, 1.32 V, 85 C, passives wcs   +188 / +242      106.4 / 68.0        70.0 / 60.0
ff, 1.08 V, -20 C                +105 / +142      75.7 / 52.3         67.2 / 61.0
===============================  ===============  ==================  =================

The regulator is mended everywhere but at ss, 1.08 V, 85 C. There the loop now regulates (DC loop
gain 3.8 to 4.3 dB, crossover near 4 MHz), both saturation margins hold, and the pass device still
sits about 100 mV into its linear region, because only 48 mV are left across it. No pass device
from vdd closes that case. A lower switch gate drive does: at ss and 85 C the unary switch (16/0.3
um at 62.5 uA) needs 0.428 V, 32/0.3 um needs 0.363 V and 64/0.3 um needs 0.308 V (scratch
operating-point runs, V2 at 0.6 V). That change belongs to the steering cells and moves the
switch charge, so it is left for them. The row vhi_pass_saturation_crossings_slow records the
miss.

Three attempts were made on this crossing (schematic, ``signoff sim signoff/leesteer.toml
headroom vhi_loop --corner slow --at temp=85``):

1. The pass device went from m = 16 to m = 32, deep in weak inversion, with the V2 target
   follower at m = 5. The pass margin moved from -103 mV to about -100 mV, because a PMOS needs
   about 124 mV to saturate there whatever its size.
2. The servo amplifier got its own tail and the current-feedback load. The loop now regulates
   (3.8 to 4.3 dB of DC gain, 120 degrees), both saturation margins hold, and the pass device
   stays 96.8 mV into its linear region.
3. Every switch of the steering cells went four times wider (unary 64/0.3 um), with the replica
   switch, the headroom bench's switch and the binary pads scaled alike. At the crossing the pass
   margin became +10.4 mV with 31.9 dB of loop gain and 68.9 degrees, the cascode margin 68.7 mV.
   The fourfold gate charge broke the rest, though: ``signoff sim signoff/leesteer.toml steps
   driver_check`` gave settle_ns of 11.8, 15.2 and 3.6 ns at typ, slow and fast against 1.6, 2.1
   and 1.4 ns, a vhi droop of 60 mV against 23 mV, and a driver skew of 55 ps at slow against the
   20 ps row. That change was not kept, because it needs drivers and decoupling sized for four
   times the gate load.

vhi droop on full-scale steps
-----------------------------
The 7.5 pF MIM capacitor on vhi let the switch gates that turn on pull vhi down by 114 to 134 mV on
a full-scale step, and the servo took about 8 ns to recover, which set the full-scale settling
tail. A thin-oxide NMOS capacitor (100 fingers of 10/4 um, 12.4 fF/um2 at 1 V against 1.5 fF/um2
for cap_cmim) now adds about 50 pF under the MIM capacitor. The short L keeps its channel
resistance low (about 0.1 ns time constant). Its gate leakage is about 0.4 nA/um2 at 1.2 V and
typical, so at most about 1.6 uA on vhi while the macro runs and none in power-down, when vhi is
pulled low.

The vhi precharge switch and follower in power_down were made six times wider for the larger
capacitance, which gave 175.5 ns of wake-up at fast. That left the follower's gate node floating
on much more leakage while the macro runs, and the vhi_loop bench at slow lost its second operating
point (gmin and source stepping and the transient fallback all failed). The precharge is back to
its former size.

The steps bench now prints the droop (vhi_droop_mv, the largest drop of vhi below its level
1 ns before the first full-scale edge, over the three full-scale edges). Schematic, ``signoff sim
benches/crossings.toml steps --corner NAME``, before and after:

======  ============  ===========  ============
Corner  Droop, mV     settle_ns    settle_fs_ns
======  ============  ===========  ============
typ     119.1 / 22.3  5.58 / 1.71  5.58 / 1.71
slow    114.2 / 22.5  7.20 / 2.27  7.20 / 2.27
fast    133.9 / 22.9  6.08 / 1.42  6.08 / 1.42
======  ============  ===========  ============

Wake-up at the fast corner went from 173.5 ns to 179.5 ns with the capacitor and the former
precharge (``signoff sim benches/crossings.toml wakeup --corner fast``, schematic). The steps
figures above were taken with the wider precharge devices, which are off while the macro runs.

Power-down leakage of the servo tail
------------------------------------
The servo's new tail (twelve 20/2 um fingers) leaks at ff and 85 C with its gate at 0 V, and the
pull-up that holds vpass at vdd in power-down feeds that leakage through the target input. The
pd_current bench at fast (``signoff sim benches/crossings.toml pd_current --corner fast``,
schematic) gives 5.77 uA against 2.66 uA before, with 2.85 uA in power_down and 0.51 uA in
bias_gen. That meets the 10 uA limit and is over the 5 uA share planned for leakage. A cut device
in series with the tail, driven from power_down, would remove it and is not done yet.


Second harmonic from an asymmetric latch
----------------------------------------
The first one-latch driver pulled q to the select net through its clock device and pulled qb
low through a clock-over-data stack, which saved a select inverter. The CI run of commit 54b72e2
(extracted matrix) then gave an SFDR of 62.06 dBc at typ and 57.38 dBc at slow, against 64.2 dBc
before, with the largest spur at 9.77 MHz, the second harmonic of the 4.88 MHz tone. A cell that
turns towards outp was set by the stack and a cell that turns towards outn by the pass device,
so the two directions switched at different times, and the error of each update followed the
number of cells that switched whatever their direction, which is an even function of the sine.
Both sides of the latch were first made the same stack, with a select inverter per driver (17
MOS a driver). ``signoff sim signoff/leesteer.toml sfdr --corner slow,fast`` then gave 64.16 and
64.26 dBc, with the largest spur back at 1.76 MHz, and driver_check gave a hold margin of 81.7 ps
at fast and a skew of 8.5 ps. That version cost about 12 % more CPU in a long record (795 s
against 711 s for two typical linearity runs side by side), and the whole sign-off of commit
c0540b6 took 233.4 CPU-minutes against the budget of 220. Each side is now pulled to its select
level through its own clock device, q from the select net and qb from a select inverter sized
like the output stage of the kit's buf_1 that drives the select (15 MOS a driver). Scratch
``signoff sim`` runs of this version gave 64.20 and 64.15 dBc at typ and slow, a hold margin of
101.9 ps and a skew of 8.1 ps at fast, and 678 s for a typical linearity record against 769 s
for the stack version run beside it. The switch gates cross lower with it (0.62, 0.68 and 0.64
of vhi at typ, slow and fast, against 0.71, 0.77 and 0.72).

Cell characterisation operating points
--------------------------------------
The model's DC deck (benches/model/cells_dc.sp) reads each cell's output conductance as the
difference of two operating points 20 mV apart, a few nA on 62.5 uA. ngspice starts every ``op``
afresh with gmin stepping, even after an ``alter``. With reltol = 1e-7 the mid-scale point at the
slow corner failed gmin and source stepping and fell back to a transient op, which took the deck
from about 5 s to 26 s of CPU and gave a unary g_on of 39.5 nS against 38.2 nS and a g_off of
1.3 nS against about 2 pS (scratch ``signoff sim`` runs of the model_cells command bench at slow,
extracted matrix). The deck now runs at reltol = 1e-5 and abstol = 1e-14, where every point
converges by gmin stepping at typ, slow, fast and ss, 1.08 V, 85 C, and the characteriser fails
when a point falls back to a transient op. g_off stays at the solver's resolution (a few pS, of
either sign), which is below what the model can use.

Model spur against the transistors
----------------------------------
The first model scaled its outputs by the cells' DC sensitivity to the switch-gate level,
0.013 per volt at typical, from a 20 mV lower gate level in the DC deck. On the sfdr record at
typical its largest spur with the ideal codes fitted out was 88.8 dBc in bin 31, against the
transistors' 84.8 dBc in bin 75, the third harmonic, so the two were 4.0 dB apart against the
3 dB of model_spur_agreement. Model runs with the sensitivity scaled by ten brought the third
harmonic up to 80.9 dBc, and a scaled output conductance or droop without the coupling did not,
so the missing part was the vhi coupling. Fitting the output of the step deck against vhi over
each step's tail gave 0.114 per volt on the rise and 0.041 per volt on the fall at typical,
several times the DC figure, because the on switches' common-source nodes recharge from the
outputs as vhi recovers. The characteriser now writes the mean of the two as vhi_coupling, which
the model uses. The model's fitted-out spur became 86.2 dBc in bin 75, 1.4 dB from the
transistors (scratch ``signoff sim signoff/leesteer.toml model_cells --corner typ`` and the
transistor record of ``model --corner typ``, extracted matrix).

Model yield unit spread
-----------------------
The first unit spread of the yield target pooled each cell's error against the nominal run,
scaled by the square root of its units, and gave 1.55 % from the eight mismatch samples at
typical. The samples also differ in gain by up to 1.1 % (the bias generator's own mismatch moves
every cell together), and the scaling multiplied that common part by up to 2.8. The model's mean
INL over 10,000 seeds was then 0.221 LSB, against 0.094 to 0.151 LSB on the transistors' own
samples. model/unit_spread.py now divides each sample by its own gain first, which gives 0.82 %
on those samples and a mean INL of 0.124 LSB (the yield step of ``make model-yield`` rerun on the
same samples, circuit of commit 54e9341, before the servo change), and tests/test_model.py holds
a case with a 1 % gain spread between samples.

Switch gates crossing low
-------------------------
The one-latch driver's switch gates crossed at 0.62, 0.68 and 0.64 of vhi at typ, slow and fast
(driver_check in the CI run of commit 43812e6, extracted matrix), about V2 plus a threshold, so
both switches of a cell were nearly off at the crossing. The latch swings to vdd while the output
stage sits on vhi. The NMOS pull-down of the falling gate turns on once its latch node passes
Vt, but the PMOS of the rising gate only once the other latch node has fallen below
vhi minus the PMOS threshold, so the falling gate started first. A scratch deck of the driver bank and the
steering cells (vhi and vb2 from sources, the matrix as current sources, not kept) showed V2 of
a unary cell falling by 190 mV at typ on every full-scale update.

Three output stages were tried. The scratch figures are at typ unless a corner is named, and
the driver_check figures come from ``signoff sim signoff/leesteer.toml driver_check --corner
typ,slow,fast`` (extracted matrix).

1. Cross-coupling at the output, each pull-down gated by the other switch gate instead of the
   latch (15 MOS). The crossing rose to 0.82 to 0.95 of vhi over the sizes tried, but while a
   gate is pulled up its pull-down is still on from the other gate, and that current took the
   charge drawn from vhi on a full-scale update from 1.01 pC to 1.82 to 1.91 pC at every size
   (scratch). That would raise the vhi droop and the drivers' average load on vhi, which the
   headroom bench takes as 19 uA, so it was not kept.
2. A stack under each pull-down, the latch node in series with a device gated by the other switch
   gate, so the falling gate waits for the rising one and no current flows from vhi through the
   stack. The NMOS keepers of the latch were removed to stay at 15 MOS, because the clock
   device holds the low side while the latch is open. With the former PMOS (2 um) and pd cut
   (3 um) and stacks of 0.5/0.13 um, driver_check gave crossings of 0.902, 0.918 and 0.892 of
   vhi, but a skew of 24.4 ps at slow against the 20 ps row. The binary pairs crossed 17 ps
   early at slow and 8 ps late at fast (scratch), because a pad loads its gate evenly over the
   swing while a switch loads it mostly near the top, where this stage now crosses. Pads of
   6.95, 5.95 and 4.0 um (from 6.8, 5.8 and 3.9 um) split that error and gave 1.6, 17.7 and
   12.8 ps, too close to the row.
3. The same stack with output PMOS of 3 um, a pd cut of 6 um and stack devices of 1/0.13 um,
   so the gates rise faster through the region where the pads and switches differ. The binary
   pairs then cross within about 6 ps of the unary ones at slow and fast (scratch). This is the
   best of the three, on branch work that was not merged.

The third version keeps 15 MOS. The table sets it against the driver of commit 43812e6, both run
with the rest of commit 262213c (schematic drivers, extracted matrix). The figures before match
the CI run of commit 43812e6.

==============================  ======================  ===============

Figure                          Before, typ/slow/fast   Now, typ/slow/fast
==============================  ======================  ======================
crossing_ratio                  0.621 / 0.681 / 0.640   0.896 / 0.910 / 0.881
skew_ps                         1.6 / 6.5 / 8.1         2.1 / 8.0 / 8.2
hold_margin_ps                  157.0 / 278.1 / 101.9   157.1 / 278.6 / 101.9
delay_ps                        534.9 / 824.7 / 398.2   593.4 / 883.7 / 441.5
pd_gate_mv                      0.07 / 0.03 / 0.19      0.11 / 0.06 / 0.30
settle_ns and settle_fs_ns      1.62 / 1.97 / 1.41      1.46 / 1.89 / 1.04
vhi_droop_mv                    23.6 / 24.0 / 24.5      26.2 / 26.5 / 27.2
==============================  ======================  ======================

The steps figures come from ``signoff sim signoff/leesteer.toml steps --corner typ,slow,fast``. The vhi droop grows by about 2.6 mV because the
wider output devices add drain capacitance on vhi (about 11 % more charge from vhi on a
full-scale update in the scratch deck). The wider pd cut loads the pd buffer twice as much, and
``signoff sim signoff/leesteer.toml wakeup pd_current --corner fast`` gives 181.5 ns of wake-up and
5.70 uA in power-down, against 181.4 ns and 5.73 uA in the CI run of commit 43812e6.

``signoff sim signoff/leesteer.toml sfdr --corner typ`` with this driver gives an SFDR of 64.20
dBc, the same as before, with the largest spur at 1.76 MHz. With the ideal codes fitted out
(``python3 -m measure.spectrum`` on that record with ``--fitted``) the largest spur is the third
harmonic (bin 75) at 82.4 dBc, against 84.7 dBc before, which is more than the 1 dB that was
allowed for. The larger vhi droop and the later, sharper fall of the switch gates are the first
suspects, and the model's vhi coupling makes the third harmonic grow with the droop.

The third version was not adopted, for two reasons. Without the NMOS keepers the low side of each
latch floats while clk is high (a scratch run at ff, 85 C drifts by about 4 mV in 10 ns), so a
clock stopped high with pd low would leave the switch gates drifting, where the present driver
holds its code. And its fitted-out spur is 2.3 dB worse. The driver of commit 43812e6 stays,
and the item stays open in signoff/pending with the best crossing found.

vhi load of a full-scale square wave
------------------------------------
The headroom and vhi_loop benches loaded vhi with 19 uA, the drivers' average current for a
full-scale sine near 5 MHz. The heaviest pattern is a full-scale square wave at 25 MHz (codes 0 and
255 in turn), where every cell toggles at each falling clk edge and one switch gate of each cell
is charged from vhi every 20 ns. One driver with its unary cell, run from a fixed vhi, draws 30.0,
30.0, 31.6 and 32.2 fC a toggle at typ, slow, fast and ss, 1.08 V, 85 C, which gives 51 to 55 uA
for 34 cells at 50 MHz (scratch transient, schematic). The binary cells' pads bring their gate
load close to a unary cell's, so all 34 are counted alike. The vhi_toggle bench runs that pattern on
the whole macro and takes the rise of the pass device's current over eight periods. Its figures are
in the README's vhi regulator section. A first scratch run of the same pattern, with a meter in the
drivers' vhi feed, gave 53.8, 53.1 and 55.1 uA at typ, slow and fast and 56.9 uA at ss, 1.08 V,
85 C (extracted matrix). The benches now load vhi with 60 uA.

With 60 uA the first servo let vhi sag by about 10 mV, and the cascode margin fell to 45.3 mV at
slow, 41.4 mV at ss, 1.08 V, 85 C and 48.2 mV at typ and 1.08 V (``signoff sim
signoff/leesteer.toml headroom vhi_loop --corner typ,slow,fast``, schematic). The servo error is
the pair's offset needed to carry the pass current, and the pair was balanced at the bleed plus
about 19 uA. Its DC gain to the pass current was the same as its gain at the 10 MHz crossover,
so no more DC gain could be had without losing phase margin.

Four attempts were made (same command and the crossings' one, schematic):

1. The sense diode went from m = 3 to m = 4, so xa7 returned half the sense current and the pair
   balanced at a higher pass current with the same gain. The cascode margin reached 50.3 mV at
   slow and 45.5 mV at ss, 1.08 V, 85 C. The DC loop gain with the bleed alone fell to 0.2 dB
   there, and with the pass mirror also raised to m = 36 the loop had no crossover left, so
   vhi_stability had no figure.
2. The pass mirror went to 16 times the diode (diode m = 2, or pass m = 48), with the return at
   two thirds. Every cascode margin held at 51.0 mV or more, but the crossover rose to 16 MHz and
   the phase margin with the bleed alone fell to 38.6 deg (34.8 deg with m = 48) at fast and
   -20 C, against the 45 deg row.
3. The same 16:1 mirror with xa7's gate taken through a low-pass near 0.2 MHz (300 kohm rhigh and
   a PMOS capacitor to vdd). The DC gain stays that of attempt 2 and the crossover falls back to
   9 MHz, with a phase margin of 57.3 deg at fast and -20 C and every cascode margin at 51.0 mV or
   more. The pass device at fast, 1.08 V and 85 C was left 2.2 mV into its linear region with the
   bleed alone, and the vhi droop on full-scale steps grew by about 1.5 mV.
4. The return went to 0.7 of the sense current (xa7 of 7 um fingers) and the pass mirror to 18
   times the diode (m = 36), still through the low-pass. This is the design kept.

Attempt 4 against the first servo, both with 60 uA on vhi (``signoff sim signoff/leesteer.toml
headroom vhi_loop --corner typ,slow,fast``, schematic, the crossing rows' own points). The pass
margin is taken with the load on, and the phase margin is the lower of the two loads.

===============================  ==================  ===============  =================
Corner or crossing               Cascode margin, mV  Pass margin, mV  Phase margin, deg
===============================  ==================  ===============  =================
typ                              53.5 / 62.0         +149 / +141      61.7 / 57.5
slow                             45.3 / 55.5         +36 / +26        67.8 / 64.8
fast                             61.0 / 68.8         +248 / +240      59.4 / 55.3
ss, 1.08 V, 85 C                 41.4 / 52.7         -88 / -102       114.3 / 156.1
ff, 1.08 V, 85 C                 51.4 / 60.7         +14 / +5         66.3 / 62.0
tt, 1.08 V, 27 C                 48.2 / 57.7         +35 / +25        65.8 / 61.7
ff, 1.32 V, -20 C                51.7 / 58.3         +379 / +373      55.2 / 51.3
===============================  ==================  ===============  =================

The pass margins with load are lower than with the first servo, because that servo let vhi sag.
Against the first servo with its 19 uA load they moved from +29.8 to +25.8 mV at slow and from
+7.4 to +5.0 mV at ff, 1.08 V, 85 C. With the bleed alone the pass device at ff, 1.08 V, 85 C keeps
+0.4 mV, against +4.1 mV before. At ss, 1.08 V, 85 C it sits 102 mV into its linear region, 5 mV
deeper than before, and the loop there has 4.2 dB of DC gain with the bleed alone and a crossover
near 1 MHz. The low-pass adds a slow part, with a time constant near 1 us, to the servo's answer
to a change of load. For that long after the load steps up, vhi sits up to about 6 mV under its
DC level, as it would with a servo of the crossover gain alone, so the DC margins above hold for a
square wave that lasts longer than a few microseconds. Wake-up did not get longer at any corner, settling is unchanged, and the vhi
droop on full-scale steps grew by about 1 mV. The README gives those figures.

Wake-up and steps judged against their own final values
-------------------------------------------------------
The wakeup and steps measures compared each output with the average of its own window's end and
returned 0 ns when the output never left the band. A macro whose bias never started, or whose
reset synchroniser never released, kept both outputs near 0 mA after the release, so its final
value was 0 mA and the wakeup row was met with 0 ns.

``measure.wakeup`` now takes the running level from four clock periods at code 128 (460 to
540 ns) and checks it before timing anything. The two outputs must sum to between 1.8 and
2.2 mA, the full_scale row's limits, and their difference must lie within 0.5 LSB of one LSB,
with the LSB taken as that sum over 255. Each release is then timed against that level, and a run
fails when an output never leaves the 1 LSB band after a release or is not back in it 20 ns
before its window ends. ``measure.settling`` judges each step against the mean level of the other
windows at the same code, so every code must be held at least twice. The code 0 and 255 levels
give full scale, which must lie within the same limits, and every other level must lie within
0.5 LSB of the line through those two.

Precharge cut short by a short pd
---------------------------------
The precharge pulse of power_down lasts while the release delay node pdr discharges through its
rhigh resistor into pd. The node was charged through the same resistor when pd was asserted, so
a pd pulse of a few time constants or less left it part-charged, and the precharge after the
release was short or missing. Scratch runs of the wakeup deck with its internal nodes saved, on
commit 449bc02, showed pdr at 0.60 V at typ and 0.76 V at fast when a 40 ns pd ended, and a
precharge of 0 and 6.1 ns in place of 54.7 and 36.5 ns.

A PMOS from vdd to pdr, gated by pdb, now charges the node within about 4 ns of pd, so the
resistor alone sets the pulse. On the wakeup bench, which releases pd after a long power-down and
then pulses it for 40 ns on the running macro, both outputs were back within 1 LSB of the level
before the pulse after these times (extracted matrix, the other blocks as schematics). The
first column comes from ``signoff sim signoff/leesteer.toml wakeup --corner typ,slow,fast`` on
commit 6b4c644 with ip/power_down.sp of commit 7d4d8ca, the second from the same command on
commit 6b4c644.

======  =====================  =====================
Corner  Before, long / 40 ns   After, long / 40 ns
======  =====================  =====================
typ     150.1 / 175.6 ns       149.3 / 131.5 ns
slow    149.8 / 161.6 ns       150.0 / 152.9 ns
fast    179.3 / 190.4 ns       179.3 / 179.3 ns
======  =====================  =====================

At fast, pulses of 20, 70 and 120 ns gave 179.2 to 179.3 ns as well (scratch copies of the deck
with the pulse start moved, same commit). In power-down the capacitor's gate leakage, about
0.37 uA at fast, is now fed from vdd through the PMOS, where the pd pin's driver fed it through
the resistor before. The pd_current bench therefore gives 6.11 uA at fast against 5.74 uA, of
which power_down's share is 3.22 uA against 2.85 uA, while the supply current with the bench's
pd buffer moves by 0.02 uA (``signoff sim signoff/leesteer.toml pd_current --corner fast``
on the same two trees).

At the crossings (``signoff sim benches/crossings.toml wakeup --corner
ss_hot_low,ff_hot_low,ff_cold_low,ss_cold_low_bcs,ff_hot_high_wcs`` on commit 6b4c644) the long
power-down gives the wake-up of the README's Crossings section within 0.5 ns, except at ff,
1.32 V, 85 C with wcs passives, where it rises from 88.0 ns (also on commit 6b4c644 with
ip/power_down.sp of commit 7d4d8ca) to 116.0 ns. There the high rhigh makes the pulse the longest
of the fast crossings (60.6 ns), and the full charge of the delay node lengthens it by 1.9 ns.
vb1 then rises about 2 mV above its final level after the pulse instead of approaching it from
below, so the outputs overshoot by up to 35 uA and return into the band from above (scratch runs of the wakeup deck
with the internal nodes saved, on commit 6b4c644 with and without the new PMOS). After the 40 ns
pulse the same crossing gives 119.2 ns against 191.0 ns before.

Mismatch samples as a DC sweep
------------------------------
The eight mismatch samples run the 256-code linearity ramp, about 10 CPU-minutes each. A static
bench that holds the codes in one warm-started DC sweep was built to replace it
(benches/held_codes.sp). A swept index is decoded in the bench into the 34 selects, which reach
the drivers through the kit's buf_1 cells, and clk is held low, so every driver latch is open and
follows its select. At typical without mismatch the sweep of 511 points took 40 s of analysis
with one gmin stepping (the first point) and agreed with the ramp within 0.01 LSB (see the
simulator settings notes). On the mismatch samples it failed, and the samples stay on the ramp.

Newton iteration from the previous point fails when a select flips, and the point falls back to
gmin stepping (about 3 to 5 s each) or to the transient operating point (tens of seconds). These
attempts were made, each on scratch copies of the deck at typical (extracted matrix, the other
blocks as schematics, commit d829697 unless named):

1. One point a code in binary order (every select that changes moves at once) fell back at
   each of the 16 points after the first, over codes 0 to 16. The reflected Gray order, where
   exactly one select moves between codes, still fell back at each of 31 points. ``itl2`` raised
   to 2,000 did not converge either (68,320 iterations over 16 points of sample 1), so Newton
   cycles rather than converging slowly.
2. Each move taken in two half steps in Gray order converged at typical without mismatch with no
   fallback in 511 points. On mismatch sample 1 it fell back at 7 of the 15 points after the
   first over codes 0 to 7, and at 6 of 16 over the first eight thermometer flips. The whole
   sample had taken 34 gmin steppings and 10 transient operating points after 22 CPU-minutes
   without finishing, where the ramp takes about 10. Quarter and eighth steps over codes 0 to 7 still fell back 6 and 5 times.
   At slow without mismatch the first point already needed the transient operating point, and
   the sweep had taken 29 gmin steppings and 2 transient operating points after 8 CPU-minutes.
3. Convergence settings did not help on the points of codes 0 to 7 of sample 1: ``gshunt`` of
   1e-11 and 1e-9, ``reltol`` of 1e-3, ``abstol`` of 1e-8, ``vntol`` of 1e-4 and ``gminfactor``
   of 100 each left 6 or 7 fallbacks. With vhi held by a voltage source (a diagnosis only, not a
   bench) 2 fell back, so most failures come through the vhi servo. The likely cause is its pass
   device in weak inversion, which sees the drivers' crowbar current in the Newton iterates of a
   flip, with no voltage limiting in the compiled models. The servo of the burst repair (no
   low-pass on the current return) still fell back once in the first 32 points of sample 2 and
   8 times in sample 1 before that run was stopped, once to the transient operating point.

A transient that holds each code with clk low, one select moving at a time, was tried as well.
With holds of 5 and 20 ns its INL was 0.26 to 0.40 and 0.15 to 0.26 LSB against 0.040 LSB static,
because the levels after a thermometer flip sit up to 0.15 LSB off for more than 20 ns, so it
measures a dynamic error that neither the ramp nor the specification's row asks for.

The sweep stays as ``make held-codes``, the static reference of the ramp at typical. The mismatch
bench now runs the same transient with each of 36 codes held 150 ns and read over its last 40 ns,
where every level has settled within 0.0011 LSB, and builds the other codes from them
(benches/held_walk.sp). It converged on all eight samples and agrees with the ramp within
0.0037 LSB at typical, fast and on every sample (simulator settings notes, Held-code walk against
the ramp).

Model spur off its fitting record
---------------------------------
The model of commit 449bc02 scaled both outputs by 1 + vhi_coupling x droop, with the droop a
single exponential per toggled unit and vhi_coupling the mean of level fits to the tails of the
full-scale rise and fall. That term agreed with the sfdr record at typical (85.34 against
84.42 dBc with the ideal codes fitted out), which it had been chosen on. On a record of 51 cycles
in 256 updates (9.96 MHz) at typical the transistors gave 74.89 dBc and the model 80.49 dBc, both
in bin 103, the third harmonic, so the model was 5.6 dB short (scratch transistor run of the
model bench's netlist and scratch model runs, extracted matrix).

The residuals of both records were compared before anything was changed. Every bin of the
fitted-out residual but the third harmonic agreed between model and transistors in magnitude and
phase, so the static cell errors were right. The third harmonic differed in phase as well, by about
110 deg on the 4.88 MHz record, where the magnitudes happened to agree. The transistors' own vhi,
saved in the same records, showed three faults in the model's droop and coupling:

- A least-squares fit of vhi to one response per update, scaled by what toggles, left half the
  residual when scaled by toggled cells (145 and 250 uV rms on the two records) as when scaled by
  toggled units (281 and 331 uV). The fit gave 0.51 to 0.55 mV a cell, against 0.54 mV from the
  full-scale step (18.4 mV over 34 cells), because a binary cell's driver draws the gate charge of
  a unary one.
- After one full-scale edge held for 400 ns (scratch deck), vhi recovers in about 30 ns,
  overshoots by 2.0 mV near 45 ns and settles by 80 ns, the same on the rise and the fall. This is
  the servo's damped pole pair, not an exponential. The model's droop had half the transistors'
  second harmonic content at 2f (1.53 against 1.91 mV at 4.88 MHz) and twice their mean.
- Over the tails of that edge a fit of the output to the level and the rate of vhi left 4 to 6
  times less residual than a fit to the level alone, with the same figures on the rise and the
  fall. A level fit alone moved from -0.03 to +0.10 per volt with the window, which is why the
  rise and fall of the 20 ns step deck had given 0.121 and 0.041 per volt. The switches'
  common-source nodes follow vhi, and charging them draws C dV/dt through the on switches (about
  65 fF a unary cell for the 1.06 ns found below).

With the transistors' own vhi put into the old coupling, no level coupling matched both records
(about 0.07 per volt at 4.88 MHz and 0.13 per volt at 9.96 MHz), while a rate coupling alone
matched both at 1.1 to 1.2 ns. The model now adds for each edge a droop of vhi_droop_per_cell
times the cells that toggle, shaped as the pole pair of tau_vhi and f_vhi, and scales both outputs
by 1 + vhi_coupling x droop + vhi_rate_coupling x d(droop)/dt. The characteriser fits the pole
pair to vhi after the rise of the steps deck, which now holds each full-scale step for 100 ns,
takes the level coupling from the DC deck's 20 mV lower gate level and fits the rate coupling to
both step tails with that level fixed. Two other sources of the coupling were tried first:

1. Level and rate both fitted to the tails (0.034 per volt and 1.46 ns at typical) gave 80.8 dBc
   at 4.88 MHz, 3.6 dB past the transistors. The free level took up a slow tail that is not vhi's
   (the output sits 0.3 uA low 50 to 80 ns after the edge while vhi is 1.5 mV high).
2. A scratch variant of the DC deck that ramps the gate level by 20 mV over 20 ns gave 0.004 per
   volt and 0.82 ns (0.92 ns falling, 0.75 ns rising), and with them the model was 3.1 and 2.7 dB
   short at 4.88 and 9.96 MHz.

The figures of the kept model come from ``signoff sim signoff/leesteer.toml model --corner typ``
and ``signoff sim benches/model_corners.toml model_10m --corner slow`` and ``--corner fast`` on
commit 9cf7b75 (extracted matrix, the other blocks as schematics). ``make model-corners`` runs the
last two. Fitted-out spurs in dBc:

==========================  ===========  =====  =====  ========
Record and corner           Transistors  Model  Delta  Bin
==========================  ===========  =====  =====  ========
4.88 MHz, typ               84.42        84.80  0.38   75
9.96 MHz, typ               74.89        75.83  0.93   103
9.96 MHz, slow              74.66        75.00  0.35   103
9.96 MHz, fast              75.47        77.94  2.47   103
==========================  ===========  =====  =====  ========

At fast the step tails give a rate coupling of 0.90 ns, while the record would be matched near
1.4 ns, so the fast figure keeps the least margin. The model's INL over the ramp moved to 0.047,
0.056 and 0.037 LSB at typical, slow and fast (``make model-spectra`` on af59c55), against the
transistors' 0.045, 0.061 and 0.038 LSB.

Cascode margin after a full-scale burst
---------------------------------------
The servo of the previous section returned its sense current through a 0.2 MHz low-pass, so its
gain at the crossover was 1/1.7 of its DC gain. When the drivers' load on vhi stepped up, vhi
first fell to the level that the crossover gain holds and then recovered over about 1 us as the
low-pass caught up. The DC rows, which load vhi with 60 uA, never see that part.

The burst bench (benches/burst.sp) runs the whole macro through 16 toggles of a full-scale square
wave at 25 MHz and then holds code 0 for 2 us. It takes the lowest cascode margin (vds - vdsat)
of the 31 unary cells 0.5 ns before each falling clk edge, when the outputs are read. The first
run of it, with a burst of 50 toggles (1 us) on the servo with the low-pass, gave these figures
(``signoff sim`` of a scratch copy of the bench with 25 code pulses and a 3.15 us stop, typ and
slow, circuit of commit 449bc02, extracted matrix):

* Before the burst the margin was 69.8 mV at typ and 64.1 mV at slow.
* It was lowest one period after the first toggle, at 62.4 mV and 56.5 mV.
* At slow it then rose with the low-pass, from 57.6 mV after three periods to 60.9 mV at the end
  of the burst.
* After the burst vhi overshot and the margin reached 67.6 mV at slow, and it had still not come
  back to 64.1 mV 2 us later.

The lowest point therefore lies above the 50 mV of the headroom budget at those corners, because
vhi is near the top of its recovery when the outputs are read. Still, the servo held vhi about
4 mV lower during the first microsecond than it did later, and the margin dipped 7.5 mV.

The servo now takes xa7's gate straight from the sense diode, so the returned current acts at
every frequency and the crossover gain equals the DC gain. That gain is 1.7 times the former
crossover gain. With the former decoupling it raised the crossover at fast to 12.7 MHz and left
38.9 deg of phase margin (vhi_loop on a scratch copy of commit 4e23e80 with the former
capacitors), so the vhi decoupling grew by the same factor to keep the crossover near 9 MHz
(thin-oxide capacitor from 100 to 180 fingers, MIM capacitor from 70 to 85 um square, about
100 pF in all). With the larger capacitor the servo slews vhi more slowly after power-down, and
wake-up grew to 184.2 ns at fast and 189.8 ns at ff, 1.08 V, 85 C. The vhi precharge follower
and its switch in power_down were therefore made 1.7 times wider (34/1 um and 7/0.13 um). The
operating points did not move, and the servo errors stayed within 0.4 mV. The DC loop gain at
fast fell from 44.3 to 41.9 dB with the bleed alone and from 42.2 to 40.6 dB with the load,
because the larger thin-oxide capacitor's gate leakage loads vhi at 85 C (the scratch copy with
the former capacitors keeps 44.3 dB), and it stayed within 0.5 dB at typ and slow.

The same long burst on the new servo gave 64.9 mV at typ and 59.2 mV at slow, again one period
after the first toggle, and the margin then stayed flat within 0.1 mV to the end of the burst. It
was back at its level before the burst within one period after the burst. The bench's burst of
16 toggles gives the same lowest figures at the same instant, so it holds the lowest point.

The table compares the two servos. The burst figures of the former servo come from the long burst
above and from the bench itself on commit f5f888e (fast), and its other figures from the CI run of
commit 0579100. Those of the new servo come from ``signoff sim signoff/leesteer.toml burst steps
wakeup vhi_loop sfdr --corner typ,slow,fast`` on commit 4e23e80 (extracted matrix, vhi_loop
schematic), with the fitted-out spur taken by ``python3 -m measure.spectrum --fitted`` from the
same sfdr records. SFDR itself stayed at 64.20, 64.16 and 64.25 dBc.

==========================  =====================  =====================
Figure                      Before, typ/slow/fast  Now, typ/slow/fast
==========================  =====================  =====================
burst margin, mV            62.4 / 56.5 / 68.8     64.9 / 59.2 / 71.1
dip below the level before  7.4 / 7.5 / 7.8        4.8 / 4.8 / 5.0
vhi droop, mV               24.5 / 24.5 / 25.6     14.7 / 14.6 / 15.4
settle_fs, ns               1.61 / 1.96 / 1.40     1.63 / 1.97 / 1.43
wake-up, ns                 150.0 / 149.8 / 179.3  152.7 / 157.6 / 180.0
phase margin, deg           57.5 / 64.8 / 55.3     56.4 / 62.4 / 55.5
fitted-out spur, dBc        84.4 at typ            88.6 / 87.0 / 89.1
==========================  =====================  =====================

At the crossings (``signoff sim benches/crossings.toml burst headroom vhi_loop wakeup steps
--corner ...``, commit 4e23e80) the burst margin is 56.2 mV at ss, 1.08 V, 85 C, against
54.4 mV with the former servo, and 55.4 mV at ff, 1.08 V, -20 C. At ss, 1.08 V, 85 C the pass
device sits in its linear region and the servo has little gain, so the margin there dips by
8.5 mV and is lowest four periods after the first toggle. Wake-up at ff, 1.08 V, 85 C went from 180.4 ns to 186.1 ns, the closest figure to its
200 ns limit.

The margin at every time point, droop included, is -72.0, -64.7 and -50.8 mV at typ, slow and
fast with the new servo, and -76.0 and -69.1 mV at typ and slow with the former one. The low
switch-gate crossing of the previous sections takes V2 down by up to 190 mV on each update, so
the cascodes leave saturation for a few nanoseconds after every full-scale edge with either
servo, and the vhi droop is a small part of that. The burst row therefore samples before each
edge, and the settle and sfdr rows judge what happens just after it.

Switching core sized for the vhi pass device
--------------------------------------------
At ss, 1.08 V, 85 C the vhi pass device sat 101.9 mV into its linear region, because the 16/0.3 um
unary switch needed 0.43 V of gate drive on top of V2. The switches, the drivers, the vhi
decoupling and the servo were sized together in five steps. Every figure comes from ``signoff
sim`` on the schematic core with the extracted matrix (``benches/crossings.toml headroom vhi_loop``
for the DC figures, ``signoff/leesteer.toml steps driver_check wakeup burst`` for the others).

1. Every switch four times wider (unary 64/0.3 um, binary 8, 16 and 32 um), the replica switch
   (8/0.3 um), the headroom bench's switch and the binary pads alike, and the drivers' output
   stages four times wider (head 12 um, pull-ups 8 um, pull-downs 1.2/0.3 um) with latch pass
   devices of 0.6 um. With the former 60 uA load the pass margin at the crossing became +7.7 mV.
   The vhi droop on full-scale steps was 40.2 mV at typ. The vhi_toggle bench then measured the
   drivers' square-wave load on the whole macro at 155.0, 154.2, 157.0 and 165.6 uA (typ, slow,
   fast, and ss, 1.08 V, 85 C), so the headroom and vhi_loop benches now load vhi with 170 uA.
2. The thin-oxide decoupling went from 180 to 300 fingers (about 150 pF, 161 pF with the MIM
   capacitor). The droop fell to 31.5 mV. With 170 uA the servo lost 14.2 mV at slow, and the
   cascode margin fell to 45.3 mV at slow and 49.7 mV at the crossing, with the pass margin at
   +17.7 mV there.
3. The servo's tail went from 47 to 70 uA (12 to 18 fingers) with its pair from 6 to 9 fingers, so
   the pair balances near the square-wave load. Every cascode margin rose to 56.4 mV or more, but
   the pass device at the crossing was 0.2 mV into its linear region.
4. The pass device went from 36 to 54 fingers with its diode from 2 to 3, which keeps the 18:1
   mirror and brings the device closer to weak inversion at 230 uA. The pass margin at the
   crossing became +5.9 mV with the load (-4.8 mV with the bleed alone), the cascode margins
   57.3 mV or more, the source margins 53.1 mV or more and the phase margin 47.6 deg or more.
5. The latch pass devices went back to 0.3 um (see the next section), and the vhi precharge
   follower and its switch were made 1.6 times wider (54/1 um and 11/0.13 um) for the larger
   capacitor.
6. The binary cells took the unary switch (64/0.3 um) and the pads were removed (see Binary
   cells' gate pads below).

Steps 5 and 6 are the design kept. Step 5 at typ gave a wake-up of 149.2 ns, settle_ns of 1.99 ns,
a droop of 27.5 mV, a hold margin of 198.6 ps and a driver skew of 3.0 ps. At slow and fast it gave
settle_ns of 2.53 and 1.79 ns, wake-up of 159.3 and 179.3 ns, and driver skew of 13.9 and 6.4 ps.
The burst row read 71.3 mV at typ with the load rising by 150.5 uA over the burst, so the burst
bench now accepts a rise of 80 to 250 uA instead of 30 to 90 uA. The README gives the figures of
the drawn core.

One attempt was made on the low switch-gate crossing with the new output stages. Pull-downs of
0.6/0.3 um instead of 1.2/0.3 um raised the crossing to 0.790, 0.844 and 0.783 of vhi, but the
skew at slow rose to 21.3 ps, over the 20 ps row, and settle_ns to 2.38, 2.94 and 2.20 ns. It
was not kept.

Clock-edge kick through wide latch pass devices
-----------------------------------------------
After step 1 of the previous section, settle_ns was 10.26 ns at typ and fast, and wake-up never
came back within 1 LSB at typ and fast. Neither was slow settling. At each rising clk edge the
outputs showed a differential glitch of up to 8.45 uA (0.54 LSB), about 10 ns after the falling
edge that the settle row times, so the measures saw the output leave the band again at every
rising edge. A diagnostic copy of the steps deck at typ showed the cause. The closing ckb edge
pulled q and qb down by about 20 mV through the 0.6 um latch pass devices, and the 8 um output
PMOS coupled that onto the switch gates that were on (-1.2 mV) and onto V2 (-0.8 mV). The
decoupling and the precharge did not matter, since variants with 101 pF and the former
precharge, or with a 2.5 times wider precharge, failed the same way. With the pass devices back
at 0.3 um the glitch stays inside the band, settle_ns is 1.99 ns and wake-up 149.2 ns at typ.

Binary cells' gate pads
-----------------------
The binary cells' switches were scaled with their current (8, 16 and 32 um against 64 um), and an
NMOS pad on each gate made up the missing load. driver_check times the crossing of each switch
pair, and there the pads could be fitted. At 0.486 of the missing switch width (the former fit)
cells 0, 1 and 2 crossed 19.6, 16.3 and 11.3 ps late at fast, at 0.30 up to 42.2 ps early at typ
and 25.7 ps at fast, and at 0.43 within 3.0 ps at typ. The driver bank's own row times each gate
at half of vhi, though, and there the binary cells' rising gates came 46 to 96 ps early and their
falling gates 11 to 19 ps late at slow, on the schematic as on the drawing. A pad has its source
on vss and inverts near 0.4 V, where the switch's source sits at V2 and its channel forms only
near the top of the swing, so no pad width follows the switch over the whole edge. A dummy switch
on V2 in place of each pad brought the skew to 32 ps at typ and 50 ps at slow, still over 20 ps.

Every cell now has the unary switch, so every driver sees the same gate and the pads are gone.
The binary cells carry an eighth to a half of the unary current through it, so their V2 sits
higher (about 75 mV for cell 0) and their gates still cross half of vhi earlier rising and later
falling. With every drain fed at its own current, the driver bank's bench gave a spread of 18.8,
24.9 and 13.9 ps at typ, slow and fast, cells 0 and 1 being the outliers, where the unary cells
spread by 4 ps. The driver bank's row therefore loads every driver with a unary cell, so that it
sees the drawing alone (4.0, 8.4 and 2.7 ps), and driver_check judges the pair crossings of the
whole macro with the binary currents. The per-gate spread of the binary cells is listed in
signoff/pending.

Narrow switch fingers in the first drawing
------------------------------------------
The first drawing of the steering cells stacked each transistor as fingers across the 2.7 um
column, so the unary switch was 34 fingers of 1.88 um and the cascode 5 fingers of 1.6 um. In the
kit's model a narrow finger has a higher threshold. At 62.5 uA, typ and V2 near 0.55 V, a 64/0.3
um switch drawn as one finger needs 0.288 V of gate drive, as two fingers of 32 um 0.303 V, and
as 34 fingers of 1.88 um 0.362 V, and the 8/0.5 um cascode as 5 fingers sits 27 mV below its one
finger's V3 (scratch operating points). The replica switch, the headroom bench and the whole
regulator assume one finger, so on the extracted narrow fingers the burst bench read a cascode
margin of 11.3 mV at typ against 71.3 mV on the schematic. The steering cells are now drawn with
one finger a transistor, the gates running along the column, and the two switches of a cell
share their source diffusion.

Extracted fingers one device each
---------------------------------
Magic writes every drawn finger as a device of its own, and ngspice evaluates each one, so the
first drawing's extraction held 2,477 devices against the schematic's 102. layout/merge_fingers.py
writes the extraction back with one device a transistor: fingers that share all four nets, the
model and L become one device with the summed width and junctions and ng set to the finger count.
A 64/0.3 um device written as 34 fingers and as one merged device of ng = 34 gave the same drain
current within 1e-8 (scratch operating point). The whole-circuit configuration names the merged
netlists as the blocks' extractions, and signoff checks them against the schematic and against
Magic's capacitance.

Drawing the column blocks
-------------------------
These came up while the steering cells and the driver bank were drawn, each found by the block's
own configuration (``signoff run signoff/steering_cells.toml`` and ``signoff/driver_bank.toml``).

* The driver bank first ran swp and swn on the tracks at the column edges. Neighbouring columns'
  gates move in opposite directions and coupled on Metal2, so the two end columns were 17 to
  19 ps off in the falling gate. Static nets now take the edge tracks wherever the gates run long,
  and the unary spread fell to about 4 ps at typ.
* The branch lines first ran in the spine above the columns, which put about 18 um of Metal2 on
  every latch's clock tap (93 fF on ckba). They now run over the latch clock devices (28 fF), and
  the last rising gate came at 704 ps instead of 920 ps at typ.
* A Metal3 pad under the pdi via stack was 0.3 x 0.3 um, under the 0.144 um2 minimum area (M3.d).
  It is now 0.4 x 0.4 um.
* The redrawn switch pair first sat 0.45 um into its column, which left the outn drain 0.23 um
  from its own column's tie strip and the outp drain 0.51 um from the next one's. outn picked up
  about 3 fF more to vss a column, and the bus capacitance match read 5.36 to 5.53 %, over its
  5 % row. Centring the pair between the tie strips brought it to 0.002 %.
* ``signoff run`` does not rebuild a GDS, so after a netlist change the block's LVS failed until
  the layout was drawn again. The Makefile rebuilds each GDS from its netlist as well as its script.

Select edges kicking the drawn latch
------------------------------------
On the extracted core the rising-edge glitch of the section Clock-edge kick through wide latch
pass devices came back: settle_fs read 10.53 to 10.66 ns at typ, slow and fast (``signoff sim
signoff/leesteer.toml steps``). A copy of the merged driver bank with the couplings between sel
and selb and the latch nodes moved to ground settled in 2.09 ns at typ, so the cause is the
drawing. The sel and selb tracks run beside q and qb through both latch bands (sel to q 75 fF,
selb to q 83 fF and selb to qb 92 fF over the bank), and the select edge that follows each rising
clk edge kicks the held latch. Grounding every coupling of the merged netlist took the typical
steps deck from 75.7 s to 56.4 s, against 40.3 s for the schematic core on the same loaded host.

Three track arrangements were tried (extracted core, steps and driver_check at typ and fast):

1. The drawing as first made: settle_fs 10.53 ns, pair skew 7.0, 13.8 and 5.9 ps, hold margin
   143.0, 247.9 and 94.7 ps at typ, slow and fast.
2. A supply track between the select tracks and the latch tracks, with q and qb side by side at
   the column edge. settle_fs fell to 1.91, 3.20 and 1.81 ns, but q and qb coupled by 250 fF over
   the bank, every flip slowed by about 150 ps, and the pair skew rose to 25.2 ps at typ against
   the 20 ps row. driver_check at fast also ran over 9 CPU-minutes against about 3.
3. The select tracks at one side, a supply between them and q, and qb at the column edge with
   the switch gates beside the latch node that moves their way. settle_fs was 10.52 and 10.46 ns
   and the pair skew 44.5 and 30.9 ps at typ and fast.

The first drawing is kept, because it holds every other row. settle_fs is a stretch row, which
signoff prints and gates on nothing, so it has no sign-off item to list as pending; signoff/pending
keeps it as the finding settle_fs_drawn with the figures above. A cure needs either a seventh
track in the 2.7 um column for a shield, or latch devices ordered so that the select tracks end
before the latch nodes begin.

The same glitch shows in the clocked ramp (``make linearity-ramp``): its INL is 0.086 LSB at typ
against 0.034 LSB from the held-code walk, and the transistors' own largest spur near 4.88 MHz
with the ideal codes fitted out fell from 88.6 to 66.7 dBc, which leaves the model's fitted-spur
rows open.

The pair's wake-up on a shared reference
----------------------------------------

The pair's shared vb1 diode carries both arrays' gates (about 74 pF), so its feed, its precharge
and the pgate boost were scaled up with it. The first attempts kept the single channel's RC
precharge pulse. Each line gives the wake-up of the pair at typ, slow and fast
(``signoff sim signoff/leesteer_iq.toml iq_wakeup``, extracted switching core, working tree
before the pair's first commit), against the 200 ns row.

1. Diode, feed and precharge doubled, boost of two irefs: 199.4 ns at typ. The waveforms showed
   vb2 as the last bias to settle (its replica still ran on 31 uA against twice the cascode
   gates) and pgate still falling when the pulse ended.
2. The VB2 replica and its feed scaled with the diode as well: 202.6 ns at typ.
3. The boost raised to three irefs: 139.3, 219.9 and 242.2 ns. The RC pulse lasted 77 ns at slow,
   long enough to pull pgate 80 mV under its level and charge vb1 to 0.572 V against 0.498 V,
   and 37 ns at fast, where pgate was still at 0.96 V against 0.85 V and vb1 at 0.064 V.
4. A pulse that ends when a source unit on vb1 outruns 0.7 of a mirror unit on pgate:
   222.8, 219.5 and 259.2 ns. The detector's load sat on the boosted pgate, so it tripped late
   and vb1 overshot (0.53 V against 0.46 V at typ).
5. A timer in place of the RC: a quarter of iref discharges a MOS capacitor to half of vdd, so
   the pulse no longer follows the rhigh resistor's corner. With 150 um2 of gate the pulse lasted
   112 ns at slow and the pair missed at every corner.
6. The timer's capacitor cut to 55 um2: the pulse lasts 56 to 57 ns at every corner, and the pair
   woke in 139.3, 172.7 and 199.3 ns (179.3, 179.4 and 200.5 ns after a 40 ns pd pulse), with vb1
   still 60 to 130 mV short of its level when the pulse ended.
7. The vb1 precharge raised from 40 to 50 mirror units: 129.5, 173.6 and 199.2 ns, and 179.3,
   179.5 and 199.3 ns after a 40 ns pulse. vb1 still ended the pulse 60 to 130 mV short, because
   the precharge mirror hangs on pgate, which reaches its level only as the pulse ends.
8. The boost raised to four and to five irefs: 203.0, 173.6 and 239.2 ns with four, 219.3,
   199.4 and 259.2 ns with five. pgate then fell under its level and vb1 overshot (0.469 V against
   0.429 V at fast with four).
9. Three and a half irefs: 185.2, 171.0 and 219.3 ns, with vb1 at its level at fast when the
   pulse ended, yet slower.

The seventh is kept: boost of three irefs, 50 precharge units, the timer of 55 um2. At fast the
outputs then enter the 1 LSB band at 199.2 ns, 0.8 ns inside the row. Saved waveforms at fast
show why more drive does not help there: the mirrors overshoot while pgate is boosted, vb1
overshoots its level by 13 mV and vb2 by 63 mV at 190 ns, and the outputs follow vb1's decay
through the diode (about 50 ns) into the band. The select-edge glitch at every rising clk edge
makes the figure move in steps of a clock period, which is why small changes moved it by 20 ns.
A boost that ends on pgate's level, apart from the vb1 precharge, is the next step; it was not
tried.

The single channel runs the same power_down with one iref of boost, 20 precharge units and the
same timer. Its wake-up moved from 139.3, 159.3 and 179.4 ns (RC pulse, CI run of commit 6748f32)
to 149.2, 173.8 and 149.2 ns, and after a 40 ns pulse to 139.3, 124.3 and 141.8 ns
(``signoff sim signoff/leesteer.toml wakeup`` on the working tree before the pair's first commit).

The planted fault iref_shunt_on_delayed_pd still holds the reference shunt on the delayed pd.
With the timer it no longer only delays the start: the timer runs from a copy of iref, which the
shunt holds off, so the pulse never ends and the macro never starts. The wakeup bench then gives
no value, which signoff does not count as a row going from pass to fail (CI run of commit
0ddf61a, stopped during the pair's configuration), so both of its entries are listed as misses in
signoff/pending. Four candidates for a fault that the rows catch with a value were run at the
three corners (working tree before commit 3c389af):

1. The boost switch's gate on vss: 182.3, 193.0 and 189.2 ns, inside the row.
2. The vhi precharge switch's gate on vdd: 179.2, 211.6 and 151.3 ns, and inside the row after a
   pulse.
3. The timer on a tenth of its current: the outputs never settled inside the bench's window.
4. The timer's capacitor drawn three times too long: 219.2, 199.3 and 239.2 ns, and 209.4, 199.3
   and 239.2 ns after a 40 ns pulse.

The fourth is planted as release_timer_capacitor_long for both rows.

The power deck stopped at 220 ns with trapezoidal integration on the new power_down (timestep
too small at outp). It runs with gear now, and gives 3.2513 mW at typ (simulator settings notes,
section Power deck with gear).

I/Q skew levels read from too few points
----------------------------------------

The first skew run failed its own measure: the level before each edge was averaged over 2 ns,
where the transient's 2 ns largest step left two points. The measure now averages 6 ns before
each edge and at each window's end, which holds at least four points, and the deck keeps its
step. Both channels then crossed their midpoints within 0.01 ps of each other at typ, because
the two channels' netlists and clock routes are alike.

The isolation record and the package's ringing
----------------------------------------------

The isolation record first took 2,204 s at typ with a lossless 1 nH bond wire on each supply:
the wires rang against the macro's own capacitance after every clock edge and held the time
step down. A 10 ohm resistor across each wire, standing for its loss above about 1.6 GHz, cut it
to 1,088 s. Q's tone at I's frequency read 9.13 nA (106.8 dBc) with Q at 255 and 0.051 nA
(151.7 dBc) at mid-scale with the lossless wires, 5.05 nA (111.9 dBc) and 0.026 nA (157.8 dBc)
with the damped ones, and 4.98 nA (112.0 dBc) and 0.030 nA (156.5 dBc) with resistance alone
(843 s). The damped wires are kept. Every figure lies more than 30 dB inside the 75 dBc row.

The pair's simulation cost
--------------------------

The pair's configuration runs two channels in every transient, so each of its records costs about
twice the single channel's (the typical image record took 422 s of analysis for 1.53 us, about
276 s a microsecond, against about 132 s for the single channel's sfdr record). Three attempts cut
its cost without cutting a record, a code or a sample:

1. Records of 64 updates (7 cycles, 5.47 MHz) for image rejection and isolation, in place of the
   single channel's 256. At 276 s a microsecond, 256-update records would have cost about 1,060 s
   more for the image and about 2,800 s more for the two isolation records. The 64-update record
   resolves the image and the tone on Q exactly, because both fall in their own bins of a coherent
   record.
2. The isolation package's bond wires damped, which took that record from 2,204 s to 1,088 s
   (section The isolation record and the package's ringing).
3. Two skew edges in place of four (one rising and one falling full-scale step), which cut the
   skew deck from 410 to 270 ns and so about a third of it and of its fault's three reruns.

The sign-off stayed over its budget of 220 CPU-minutes with the pair in it. The CI run of commit
36dd372 on a machine of 2 cores then stopped at CI's limit of 7,200 s just as the pair's
configuration began: its faults stage had taken 2,556 s, and the single channel about 6,900 s by
the difference.
More changes followed, again without cutting a record, a code or a sample:

4. The source matrix's extraction merged like the column blocks'. Magic writes the 255 unit
   sources and the ring's 69 dummies as 324 devices, and ngspice evaluates each one. The units
   of one cell share all four nets and always switch together, so layout/merge_fingers.py now
   writes them as one device a cell (35 devices). The kit draws the mismatch of that device from
   its summed area, which is the spread of the cell's total current, as the schematic's m gives
   it, so the samples change draw but not spread. At typ (``signoff sim`` with and without the
   merge, same tree, runs side by side) the steps deck took 79.0 s against 100.8 s with the same
   settle figure (10.530 ns) and time points, the walk 208.5 s against 253.9 s with INL 0.03471
   against 0.03472 LSB, and the sfdr deck 875 s against 1,075 s with 62.493 against 62.494 dBc.
   The planted fault unary_cell_missing_unit left one unit's via out of the drawing only; the
   merged netlist is written only for a layout that matches the schematic, so its build failed
   (a scratch configuration with model_inl at typ and that fault), and the patch now writes the
   schematic to match (caught at 0.965 LSB in the same configuration).
5. The held-code walk with trapezoidal integration at reltol = 1e-3 and a 10 ns step cap, in place
   of gear at 1e-4 and 2 ns: the same figures within 0.00013 LSB at about a third of the time
   (simulator settings notes, section Held-code walk with trapezoidal integration). Fourteen runs
   of the walk are in the sign-off: three corners, eight samples and the three reruns of the fault
   below.
6. Two planted faults aimed at the shortest bench that catches them. binary_drains_crossed reran
   the eight mismatch samples for dnl_mismatch; it also makes the walk's step from code 1 to 2
   fall (-0.91 LSB at typ, scratch run of the fault's patch), so it is aimed at monotonic, three
   runs of the walk. vhi_decoupling_gate_on_vss reran the burst record at three corners for
   cascode_saturation_burst; without the decoupling the vhi loop's phase margin falls to about
   zero (-1.67 to 1.53 deg at typ, slow and fast, scratch run), so it is aimed at vhi_stability,
   three short AC runs. In the CI run of commit 36dd372 the two faults were caught on their former
   rows at 1.93 LSB of DNL (sample 8) and 31.3 mV of cascode margin (slow).

7. The clocked records at reltol = 2e-3 in place of 1e-3: the wake-up decks of the channel and
   the pair, and the sfdr and sfdr_1m decks (the model's record near 4.88 MHz is the sfdr deck).
   They read the wake-up times within 1.0 ns and the SFDR within 0.04 dB at typ and slow with
   9 to 18 % fewer time points (simulator
   settings notes, section Clocked records at reltol 2e-3). The single channel's wake-up deck
   alone runs fifteen times in the sign-off, twelve of them for its four wake-up faults.
8. The pair's short-pulse wake-up row without a planted fault of its own (section Wake-up after a
   short pd on the pair): its three reruns of the pair's wake-up bench would cost 500 to 590 s of
   analysis each (the bench's own runs at typ, slow and fast in a partial run of the pair's
   configuration on commit 69c60b3, four simulations at a time).

That scratch run of the decoupling fault also showed vhi_loop reading phase margins of 352.5 and
361.6 deg at the fast corner's temperature points: the measure added 180 deg to the continuous
phase at the crossover, which had risen above 0 there, so a loop that had lost its decoupling read
as stable. A phase above 0 at the crossover is now taken one circle lower. The design's margins
(56.1, 59.6 and 61.4 deg) did not move.

Wake-up after a short pd on the pair
------------------------------------

A pd pulse of 15 ns on the running pair, released 0.3 ns after a rising clk edge, gave 220.0,
200.2 and 239.9 ns at typ, slow and fast against the 200 ns row (``signoff sim
signoff/leesteer_iq.toml iq_wakeup`` with the pulse added to the deck, on commit dd9d8af). At
fast the clamps had taken vb1 only to 0.26 V (0.43 V running) and pgate only to 1.04 V (0.85 V
running) when the pulse ended. The timer is reset at once by pd, so the whole 56 ns pulse still
ran with a boost of three irefs and 50 precharge units, sized for a vb1 that starts at vss. vb1
reached 0.58 V and the outputs rose 440 LSB over their level. They then came back with pgate,
whose diode settles every mirror unit's gate on its own 62.5 uA, with a time constant near 40 ns.
The same tail set the 199.2 ns of the long power-down at fast. The 40 ns pulse of the bench
left both nodes near their power-down levels and met the row with 0.7 ns to spare.

The attempts were made on a reduced deck: the reference, power_down, both servos and both
extracted arrays, with the switch gates driven from each vhi by behavioural sources and no
drivers or logic. It gave 227.7 ns at fast after the 15 ns pulse (239.9 ns on the full bench) and
174.8 ns at slow after a long power-down (173.6 ns).

1. A PMOS diode switched onto pgate beside the boost and an NMOS diode switched onto vb1 beside
   the precharge, each at its mirror's density, so that both nodes head for their running
   levels from any start: 239.5 ns after a long power-down and 228.8 ns after 15 ns at fast.
   The diodes took the precharge's current, and pgate ended the pulse at 0.905 V.
2. The PMOS mirror units cut from 10/2 um to 5/1 um, a quarter of the gate, with the boost and
   precharge unchanged: 156.5 and 160.1 ns at fast. Three irefs now pulled pgate to 0.71 V and
   vb1 to 0.66 V.
3. The same units with the boost cut to one iref and the precharge to 20 units on the pair (half
   an iref and 10 units on the single channel): 101.7 and 125 ns at fast, and at most 157 ns at
   any corner for pulses of 1 to 100 ns.
4. Units of 7/1.4 um with the same boost and precharge, to keep more of the source margin (see
   below): 156.3 ns after a long power-down at fast and 178.2 ns at slow.

The third is kept. On the full benches (``signoff sim`` of iq_wakeup and wakeup at typ, slow and
fast, working tree before the commit that brings it) the pair wakes in 109.6, 156.3 and
102.8 ns, in 101.6, 104.0 and 109.4 ns after a 40 ns pulse and in 120.0, 114.0 and 124.8 ns after
a 15 ns pulse. The single channel wakes in 102.0, 153.6 and 112.1 ns and in 73.7, 85.1 and
109.2 ns after a 40 ns pulse. Scratch copies of both decks with the pulse's length changed gave,
at typ, slow and fast:

==============  ===========================  ===========================
pd pulse        Pair                         Single channel
==============  ===========================  ===========================
1 ns            102.0, 83.8, 114.4 ns        90.0, 80.1, 100.1 ns
2 ns            102.2, 73.3, 122.6 ns        103.1, 80.0, 119.9 ns
5 ns            121.4, 112.9, 139.9 ns       110.4, 105.8, 119.9 ns
8 ns            121.5, 115.1, 130.7 ns       not run
15 ns           (the bench's row)            86.6, 100.0, 83.9 ns
25 ns           110.2, 110.4, 119.9 ns       not run
100 ns          100.0, 100.5, 103.5 ns       74.0, 85.7, 109.9 ns
==============  ===========================  ===========================

Smaller mirror units cost some accuracy and headroom. The vb1 feed runs at a higher Vds than the
diode and the VB2 replica's feed at a lower one, and channel-length modulation grows at L = 1 um,
so the full scale rises and vb2 falls by about 4 mV. The headroom bench's source margin fell
from 63.0, 62.8 and 64.1 mV to 60.1, 58.7 and 61.9 mV at typ, slow and fast, and to 50.5 mV at
ff, 1.08 V, -20 C, a crossing outside CI, against the 50 mV row. The cascode margin did not move,
so the slow corner now sits nearer the middle of its two limits (58.7 and 57.4 mV). The diode's
eight units hold a quarter of their former gate area, so the spread of full scale over mismatch
grows about twofold. No row judges the full scale over mismatch, and both channels of the pair
share the feed.

At the crossings (``signoff sim`` of iq_wakeup with benches/crossings.toml's corners added to the
pair's configuration, same working tree) the pair wakes in 141.7, 130.8, 104.6, 154.9 and
102.3 ns at ss, 1.08 V, 85 C; ff, 1.08 V, 85 C; ff, 1.08 V, -20 C; ss, 1.08 V, -20 C with bcs
passives; and ff, 1.32 V, 85 C with wcs passives, in 79.8, 113.0, 92.2, 103.9 and 108.1 ns after
a 40 ns pulse and in 127.9, 113.5, 105.3, 113.9 and 124.9 ns after a 15 ns pulse.

The planted fault release_timer_capacitor_long drew the timer's capacitor three times too long.
With the smaller boost the longer pulse no longer overran the biases, and the reduced deck gave
the single channel 188.8, 166.4 and 174.2 ns, inside the row. The capacitor is now drawn five
times too long. On the full benches (same working tree with the patch applied) the single
channel then wakes in 239.2, 232.5 and 259.2 ns, and as late after a 40 ns pulse, and the pair in
249.9, 244.1 and 264.2 ns and in 240.7, 216.7 and 261.9 ns after a 15 ns pulse. The same patch
was first also aimed at the pair's short-pulse row; its three reruns of the pair's wake-up bench
did not fit the CI budget (section The pair's simulation cost), so the pair's wake-up rows have no
planted fault of their own, and the row's 239.9 ns at fast before the fix is the record that it
fails on a late wake-up.
