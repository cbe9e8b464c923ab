# Leesteer

Leesteer is an 8-bit segmented current-steering DAC hard macro on IHP SG13G2 for the I and Q
baseband of a Bluetooth transmitter. It converts a code at 50 MS/s into a differential current of
2 mA full scale, which flows from two 50 ohm rsil loads tied to vdd, each shunted by 2 pF of
filter input capacitance. It runs from one 1.08 to 1.32 V supply on sg13_lv MOS over -20 to
85 C, and a PD pin removes all bias and brings the macro back within 200 ns.

The five most significant code bits drive 31 unary cells of 8 units through a thermometer
decoder, and the three least significant bits drive binary cells of 4, 2 and 1 unit. Every
unit is a 7.8125 uA cascoded NMOS source. The sources are sized from the Pelgrom bound
(W/L = 3/4 um), the cascodes and switches from their thresholds at the slow corner, and a
servo sets the driver high level vhi so that every cascode stays saturated. The sizing method
follows *Design strategy of current source in current-steering CMOS DAC*, section 3.

This is a first cut. Every block is transistors and the logic is synthesisable SystemVerilog.
The source matrix is drawn (see Source matrix layout below); every other block is a schematic,
and the results table comes from a run made before the matrix was drawn, so it is from the
schematic with estimated wire loads.
Junction areas come from the kit's own formula, because the kit's MOS subcircuit computes as, ad,
ps and pd from W and the finger count when an instance leaves them at 0, and the long nets carry
estimated wire capacitors (cwire_*). The kit's rsil resistors and cap_cmim capacitors are used
for the loads, filters and decoupling.

## Block diagram

```
code[7:0] --> decoder (5 MSB to 31 thermometer, 3 LSB binary) --> register (rising clk) --+
pd -------> reset synchroniser (asynchronous assert, two-flop release) ---------------------+  rtl/leesteer_logic.sv
                                                                                           | sel[33:0]
clk ------> clock tree and 34 switch drivers (sample on falling clk, cross-coupled latch)  <+  ip/driver_bank.sp
                                   | swp[33:0], swn[33:0], high level vhi
iref -----> bias_gen (mirrors, vb1 diode, VB2 replica, vhi servo) -- vb1, vb2, vhi --> current_array --> outp, outn
pd -------> power_down (clamps, cuts, precharge on release)                             ip/source_matrix.sp
                                                                                         ip/steering_cells.sp
```

| Pin | Direction | Function |
|---|---|---|
| code[7:0] | input | DAC code, sampled on the rising clk edge; code 255 steers all current to outp |
| clk | input | 50 MHz update clock |
| pd | input | power-down, active high, asynchronous |
| iref | input | 62.5 uA reference current sourced into the pin |
| outp, outn | output | differential current outputs into loads tied to vdd |
| vdd, vss | supply | 1.08 to 1.32 V |

The output changes at the falling clk edge after the code was sampled, so the latency is one
and a half periods plus one driver delay.

## Results

All figures come from the schematic with estimated wire loads. The typical, slow and fast
columns are from the CI run of commit 6d94c3f (`.ci/run` on a fresh clone, `signoff run
signoff/leesteer.toml`, SIGNOFF OPEN, 1 h 26 min on 8 cores). Mismatch rows give the worst of 8
fixed-seed samples at typical. The limits are the specification's; the last three rows are the
project's own.

| Row | Figure (bench) | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| full_scale_typ, full_scale | full-scale current (linearity) | 1.9 to 2.1 mA at typ, 1.8 to 2.2 mA | 2.031 mA | 1.969 mA | 2.085 mA |
| monotonic | smallest step (linearity) | at least 0 LSB | 0.960 LSB | 0.957 LSB | 0.963 LSB |
| inl | endpoint-fit INL (linearity) | at most 0.5 LSB | 0.068 LSB | 0.079 LSB | 0.061 LSB |
| inl_mismatch | INL, worst of 8 samples (linearity) | at most 1.0 LSB | 0.157 LSB | not run | not run |
| dnl_mismatch | DNL, worst of 8 samples (linearity) | at most 0.5 LSB | 0.130 LSB | not run | not run |
| settle | worst code step to 0.5 LSB (steps) | at most 20 ns | 5.58 ns | 7.20 ns | 6.08 ns |
| sfdr_5m | SFDR at 4.88 MHz, DC to 25 MHz (sfdr) | at least 48 dBc | 64.23 dBc | 64.19 dBc | 64.27 dBc |
| wakeup | PD release to both outputs within 1 LSB (wakeup) | at most 200 ns | 130.5 ns | 151.9 ns | 173.5 ns |
| pd_current | supply current in power-down (pd_current) | at most 10 uA at fast | not run | not run | 2.66 uA |
| power | supply power, full-scale sine (power) | at most 7 mW at typ | 3.16 mW | not run | not run |
| vhi_stability | vhi loop phase margin, lower of two loads (vhi_loop) | at least 45 deg | 69.8 deg | 79.3 deg | 67.3 deg |
| logic_bench, logic_reset | failures, unknown outputs (Icarus) | 0 | 0, 0 | | |
| model_agreement, logic_slack_slow, logic_slack_fast, logic_routing | | | open, not built | | |
| sfdr_1m (stretch) | SFDR at 0.98 MHz (sfdr_1m) | at least 60 dBc | 63.49 dBc | not run | not run |
| settle_fs (stretch) | full-scale step to 0.5 LSB (steps) | at most 5 ns | 5.58 ns, missed | 7.20 ns, missed | 6.08 ns, missed |
| iref_pin_in_pd | iref pin voltage in power-down (wakeup) | at most 1.08 V | 10.0 mV | 11.9 mV | 10.2 mV |
| source_saturation | unit source margin to saturation (headroom) | at least 50 mV | 64.2 mV | 62.9 mV | 65.9 mV |
| cascode_saturation | cascode margin to saturation (headroom) | at least 50 mV | 88.9 mV | 59.8 mV | 107.9 mV |

The power splits into 2.44 mW for the outputs, 0.65 mW for bias (which also feeds the switch
gates through vhi), 0.05 mW for the logic and 0.02 mW for the drivers' own supply. The
power-down current splits into 1.09 uA for the logic, 1.15 uA through the outputs, and 0.17, 0.10
and 0.15 uA for the drivers, bias and power_down. Both benches print the bench's input buffers
and reference apart, and leave them out.

The headroom bench at the same corners gives these operating points (V, one unary cell at full
scale with the drivers' average current on vhi):

| Node | Typical | Slow | Fast |
|---|---|---|---|
| V2, switch source | 0.569 | 0.486 | 0.659 |
| V3, source drain | 0.301 | 0.268 | 0.344 |
| VB2 | 0.752 | 0.779 | 0.734 |
| vhi | 0.966 | 0.952 | 0.981 |
| V2r against V2t | 0.530 / 0.523 | 0.444 / 0.463 | 0.623 / 0.602 |
| pass device margin to saturation | 0.102 | 0.013 | 0.188 |

The vhi servo and its decoupling changed after that run (a gain-boosted servo amplifier, a
weak-inversion pass device and about 50 pF of thin-oxide capacitance on vhi), and the short benches
were rerun with `signoff sim` (schematic). The full-scale step now drops vhi by about 22 mV instead
of 114 to 134 mV, and settle and settle_fs are 1.71, 2.27 and 1.42 ns at typical, slow and fast.
The vhi loop has 61.6, 67.8 and 59.4 degrees, the cascode margin 62.2, 55.0 and 69.5 mV, wake-up
at fast takes 179.5 ns, and the power-down current at fast is 5.77 uA. The design failures notes give the figures before and after.

## Crossings

`make crossings` runs headroom, vhi_loop, wakeup and steps at five crossings of the specification's
ranges, then linearity once at ss, 1.08 V, 85 C. Its corners live in benches/crossings.toml, which
includes the sign-off configuration, so CI's run never sees them. Rows with an `at` key also run
their own points at each crossing. The sign-off configuration itself holds the saturation margins,
the vhi loop and the pass device's margin at the slow corner at both ends of temperature and at the
fast corner at 1.08 V.

The first `make crossings` run (commit c40aab1, schematic) gave these figures. In that commit
the vhi precharge devices were six times wider, which lost the vhi_loop operating point at
slow (ss, 1.08 V, -20 C, wcs), so they went back to their former size. The rerun at slow then gives
67.8 degrees and a pass margin of +29.8 mV, and wake-up at ff, 1.08 V, 85 C takes 185.1 ns.

| Crossing | Source margin | Cascode margin | Pass margin | Phase margin | DC loop gain | Wake-up | vhi droop | settle_fs |
|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | 65.1 mV | 52.9 mV | -96.8 mV | 120.2 deg | 4.3 dB | 162.3 ns | 27.1 mV | 2.40 ns |
| ff, 1.08 V, 85 C | 59.3 mV | 61.4 mV | +7.4 mV | 66.3 deg | 31.2 dB | 178.0 ns | 23.7 mV | 1.70 ns |
| ss, 1.08 V, -20 C, passives bcs | 62.7 mV | 55.9 mV | +29.8 mV | 67.2 deg | 31.8 dB | 126.6 ns | 22.8 mV | 2.17 ns |
| ff, 1.32 V, 85 C, passives wcs | 63.7 mV | 68.0 mV | +242.3 mV | 60.1 deg | 39.7 dB | 98.1 ns | 22.6 mV | 1.67 ns |
| ff, 1.08 V, -20 C | 52.9 mV | 52.3 mV | +141.8 mV | 61.1 deg | 38.4 dB | 128.0 ns | 18.8 mV | 1.59 ns |

Linearity at ss, 1.08 V, 85 C gives a full scale of 1.971 mA, an INL of 0.044 LSB and a smallest
step of 0.987 LSB (schematic, without mismatch, about 35 minutes of one core). The whole target took
57 minutes on two cores and 4,760 s of CPU.

At ss, 1.08 V, 85 C the array needs vhi within about 48 mV of vdd, so the vhi pass device sits
about 100 mV into its linear region. The loop still regulates there with a small DC gain, and both
saturation margins hold. This stands open as vhi_pass_saturation_crossings_slow in
`signoff/pending`. A lower switch gate drive in the steering cells would close it.

In the CI run the operating points of linearity (slow, and mismatch samples 2, 3 and 8), sfdr
at slow and steps at slow converged only through ngspice's transient fallback (gmin and source
stepping failed, as the run logs show), which is harmless there because each transient runs a
lead-in before anything is measured. The vhi_loop bench at slow also took its operating point
from that fallback, and its AC result rests on it. The bench prints the switch gate level
(gate_swing_v, equal to vhi at every corner) to show that the drivers resolved, but the fallback
is still a caveat on that figure.

### Switch driver

Each switch driver is one latch, open while clk is low, that sets a cross-coupled latch and an
output stage on vhi (14 MOS, down from 21 in the master-slave driver it replaced). The selects
are already retimed by the logic's register, so the driver only has to close on the rising edge
before the register's new selects reach it. The driver_check bench runs the whole macro with the
synthesised logic as kit cells, steps every select both ways, and prints that hold margin (latch
clock at 10 % of its swing against the first select leaving 10 %), the cell-to-cell skew of the
switch-pair crossings on the falling edge, and the highest switch gate in power-down. These
figures come from `signoff sim signoff/leesteer.toml driver_check --corner typ` (and slow, fast)
on the schematic, with the final padding of the binary cells:

| Row | Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| driver_hold | hold margin | at least 20 ps | 139.0 ps | 251.7 ps | 87.1 ps |
| driver_skew | cell-to-cell skew | at most 20 ps | 5.7 ps | 4.9 ps | 10.0 ps |
| driver_pd_gates | highest switch gate in power-down | at most 10 mV | 0.08 mV | 0.03 mV | 0.11 mV |

The driver delay from the clk pin's falling edge to the last crossing is 637 ps at typical,
1020 ps at slow and 465 ps at fast. The whole-circuit decks run the RTL in d_cosim, whose
bridges put the selects only about 90 ps after the clk pin, against about 130 ps for the kit-cell
register at fast. In a scratch copy of driver_check on the RTL the same margin is 9.7, -14.5 and
14.5 ps at typical, slow and fast, and no switch pair flipped on a rising edge, so those decks
still sample on the falling edge. Note that 10 % is a strict point for the latch clock at slow,
where the threshold of the short clock devices is about half the swing.

With the one-latch driver the operating points of steps and vhi_loop at slow converge by gmin
stepping, without the transient fallback (`signoff sim signoff/leesteer.toml steps --corner slow`
and the same for vhi_loop, schematic), and vhi_loop gives the same phase margins as before (69.8,
79.3 and 67.3 degrees).

One whole-circuit linearity or sfdr run takes 28 to 36 minutes of one core, power about
9 minutes, wakeup and steps 2 to 3 minutes, driver_check about 2 minutes, and vhi_loop and
headroom under a minute.

## Source matrix layout

![Source matrix](doc/source_matrix.png)

`make layout` runs `layout/source_matrix.py`, which draws the matrix with klayout.db and writes
build/layout/source_matrix.gds. The 255 unit sources, the spare unit and a ring of 68 dummies are
18 x 18 instances of the kit's nmos PCell (W = 3 um, L = 4 um) on a pitch of 5.2 um by 5.1 um.
The block is 97.3 um wide and 110.0 um high, and `python3 layout/plot_source_matrix.py` redraws
the plot above.

Each unary cell takes four units in column c and their point mirror images in column 15 - c,
which puts two units in each quadrant. Inside a column the four units sit on rows whose mean is
the middle row, and successive thermometer cells alternate between outer and inner column pairs
so that a bowl-shaped gradient does not pile up along the code. The cells of 4, 2 and 1 units and
the spare unit fill rows 6 to 9 of the two middle columns. The 1-unit cell sits on a middle site,
half a pitch from the centre in each direction, because a single unit cannot reach the centre of
an even array. `tests/test_source_matrix_placement.py` checks the counts, centroids, symmetry and
uniqueness of the placement.

The gates are contacted below each row on a Metal1 vb1 strap, and the sources join a Metal1 vss
strap above each row that also carries a p+ substrate tie. Both straps are fed from Metal2 spines
at the left and right sides. Each drain crosses its own gate on Metal1 to its cell's Metal2 track,
which runs down the column to the bottom edge, and a Metal3 bus under the array joins a cell's two
columns. The spare unit and the ring have gate, drain and source on vss, so LVS drops them as it
drops the schematic's dummy of m = 69, and the schematic's 34 devices of m = 1 to 8 match the
drawn units after parallel devices merge.

| Port | Layer | Place |
|---|---|---|
| d0 to d33 | Metal2 | bottom edge, one track each |
| vb1 | Metal2 | left vb1 spine |
| vss | Metal2 | left vss spine |

The figures below come from `signoff run signoff/source_matrix.toml` on the extracted layout
(capacitance only), which ended in SIGNOFF PASS in 22 s of wall time.

| Check or row | Result | Time |
|---|---|---|
| DRC, kit's KLayout deck on one thread | no violation | 13 s |
| LVS, Magic and Netgen | 35 devices and 36 ports match | 2 s |
| extraction, capacitance only | 1,704 fF of wiring (source_matrix.wiring_fF) | 2 s |
| unary_drain_cap, worst unary drain at 5 MHz | 95.7 fF typ, 93.4 fF slow, 110.1 fF fast, at most 10 pF | 18 s for three corners |
| fault drain_on_neighbour_track | caught by LVS (7 and 9 units in two cells) | 2 s |

The unary_drain_cap limit keeps each unary cell's output impedance above the plan's 406 kohm at
5 MHz. That impedance is about A_cas x A_sw x |Zd|, where A_cas x A_sw is at least 279 (fast
corner) and Zd is the drain node. With half of the 406 kohm left to the switch source node,
|Zd| must stay above 2.9 kohm, which allows 10.9 pF beside the sources' own 66 kohm. The
derivation is written out in signoff/source_matrix.toml. The drawn drain is two orders of
magnitude below it, so the row guards against a gross wiring error rather than the track length.

`signoff/leesteer.toml` lists the matrix's layout, so every whole-circuit run simulates its
extracted netlist (324 devices and 630 capacitors). The typical steps bench with the extracted
matrix and every other block as a schematic (`signoff sim signoff/leesteer.toml steps --corner
typ --out build/layout_steps -j 1`) settled in 5.544 ns, in 239 s of CPU and 4 min 1 s of wall
time. The same bench on the schematic matrix at the same commit (`--schematic`) settled in
5.587 ns in 153 s of CPU, so the 324 extracted devices, which ngspice does not merge, cost the
steps bench about 57 % more CPU time.

## Commands

You need ngspice 45, Icarus Verilog 13, Yosys with read_slang, Python 3 with NumPy and pytest,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command.

Run the main job, the typical whole-circuit SFDR bench (about 30 minutes of one core):

    make sfdr

Run the tests (the measurement tests, the logic benches and the whole sign-off on 8 cores):

    make test

`make test` ends with `signoff run signoff/source_matrix.toml` and `signoff run
signoff/leesteer.toml`. Only a run whose last line reads
SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because the items listed in
`signoff/pending` (the model, the logic flow and the rows that need them) are not built yet. CI (`.ci/run`) installs what it needs and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit for each block, with the sizing reason beside each device |
| layout/ | the source matrix drawing script and the script that plots it |
| rtl/ | the decoder, register and reset synchroniser, their Icarus benches, synthesis and the d_cosim wrapper |
| benches/ | the ngspice decks of the sign-off, their shared harness, and `make_sine.py`, which writes the sine code sources |
| measure/ | INL and DNL, coherent SFDR and settling, with `python3 -m measure.NAME --help` |
| tests/ | pytest tests of the measurement code and the matrix placement, their input cases, and the planted faults |
| signoff/ | the sign-off configurations of the macro and the drawn matrix, the specification's locked limits, and the open items |
| doc/ | the design review table, the design failures met so far and the matrix plot |
