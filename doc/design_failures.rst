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
