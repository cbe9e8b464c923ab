# Leesteer

Leesteer is an 8-bit segmented current-steering DAC hard macro on IHP SG13G2 for the I and Q
baseband of a Bluetooth transmitter. It converts a code at 50 MS/s into a differential current of
2 mA full scale, which flows from two 50 ohm rsil loads tied to vdd, each shunted by 2 pF of
filter input capacitance. It runs from one 1.08 to 1.32 V supply on sg13_lv MOS over -20 to
85 C, and a PD pin removes all bias and brings the macro back within 200 ns. The same blocks also
make leesteer_iq, the I and Q pair on one shared reference with a two's complement input mode
(section I/Q pair).

The five most significant code bits drive 31 unary cells of 8 units through a thermometer
decoder, and the three least significant bits drive binary cells of 4, 2 and 1 unit. Every
unit is a 7.8125 uA cascoded NMOS source. The sources are sized from the Pelgrom bound
(W/L = 3/4 um), the cascodes and switches from their thresholds at the slow corner, and a
servo sets the driver high level vhi so that every cascode stays saturated. The sizing method
follows *Design strategy of current source in current-steering CMOS DAC*, section 3.

Every block is transistors and the logic is synthesisable SystemVerilog. The source matrix, the
steering cells and the driver bank are drawn, and every whole-circuit run simulates their
extracted netlists (capacitance only). bias_gen (the reference and the vhi servo) and power_down
are schematics with junction areas
from the kit's own formula (the kit's MOS subcircuit computes as, ad, ps and pd from W and the
finger count when an instance leaves them at 0) and estimated wire capacitors on their long nets
and on the routes between blocks (cwire_*). The kit's rsil resistors and cap_cmim capacitors are
used for the loads, filters and decoupling.

## Block diagram

```
code[7:0] --> decoder (5 MSB to 31 thermometer, 3 LSB binary) --> register (rising clk) --+
pd -------> reset synchroniser (asynchronous assert, two-flop release) ---------------------+  rtl/leesteer_logic.sv
                                                                                           | sel[33:0]
clk ------> clock gates and 34 switch drivers (one latch open while clk is low,          <+  ip/driver_bank.sp (drawn)
            cross-coupled latch, output stage on vhi)
                                   | swp[33:0], swn[33:0], high level vhi
iref -----> bias_gen (mirrors, vb1 diode, VB2 replica, vhi servo) -- vb1, vb2, vhi --> current_array --> outp, outn
pd -------> power_down (clamps, cuts, precharge on release)                             ip/source_matrix.sp (drawn)
                                                                                         ip/steering_cells.sp (drawn)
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

The typical, slow and fast columns come from the CI run of commit b40c748 (`.ci/run` on a fresh
clone with an empty HOME, on 8 cores with six simulations at a time; section Simulation cost).
`signoff run signoff/leesteer.toml` ended in SIGNOFF OPEN with 36 of 38 spec items met and
7 of 10 planted faults caught. The three others are pending: model_rate_after_store, aimed at an
open row, and both entries of iref_shunt_on_delayed_pd, which now stops the macro for good, so
that its bench gives no value. The configurations of the source matrix, the steering cells and
the driver bank each ended in SIGNOFF PASS. The spec items missed are model_spur_agreement and
model_spur_agreement_10m, and the stretch row settle_fs misses too (finding settle_fs_drawn).
Against the CI run of commit 36dd372 (on 8 cores, stopped during the pair's configuration) the
rows moved only where the sign-off's CPU changes touch them (section Simulation cost): the
mismatch samples, whose matrix cells now take one draw each, the wake-up rows by up to 1.9 ns
and the SFDR rows by up to 0.04 dB with the looser reltol, the driver hold at slow by 1.6 ps and
the model's fitted-spur gaps by about 0.4 dB.

Every whole-circuit bench (linearity, mismatch, steps, burst, sfdr, sfdr_1m, wakeup, pd_current,
power, driver_check, vhi_loop and the model's characterisation) simulates the extracted source
matrix (35 devices after the merge, one a cell and one for the dummies), steering cells (104
devices after the finger merge) and driver bank (526 devices after the merge), capacitance only,
with bias_gen and power_down as schematics. signoff's
table calls these rows "met on the schematic" because those two blocks are schematics, while its
netlist folder holds the three drawn blocks as extracted. The mismatch bench runs on the same
netlists, so each cell of the matrix and each merged transistor takes its own mismatch draw. A
cell's merged units draw the kit's spread for their summed area, which is the spread of the cell's
total current, as the schematic's m gives it. The samples' figures therefore differ from those of
earlier runs with the units drawn apart or the steering cells and drivers as schematics, even for
the same seed.

The mismatch bench (benches/held_walk.sp) stops the clock with clk low, so every driver latch is
open, and drives the 34 selects from bench sources through kit buffers. It holds 36 codes for
150 ns each: code 0, the binary cells of 1, 2 and 4 units alone, the unary cells added one at a
time, and code 255. `measure.linearity --walk` reads each level over the last 40 ns of its hold
and builds every code's level from the unary level below it and the steps of the binary cells
that it holds. It fails when a code of the walk is missing, repeated or out of order, when a
level still moves by more than 0.01 LSB across its read, or when code 255 built from the walk
lies more than 0.05 LSB from the held code 255. Against the ramp on the same netlist it agreed
within 0.0037 LSB at typical, fast and on all eight samples, and at slow within 0.0007 LSB of a
ramp run at half the clock rate (doc/simulator_settings.rst), both on the circuit of commit
4cd649c. The linearity bench runs the same walk at every corner for the static rows (inl,
monotonic and full scale), and `make linearity-ramp` keeps the ramp with the clock running. On
the drawn core the ramp reads INL of 0.086, 0.050 and 0.056 LSB at typical, slow and fast, up to
0.051 LSB more than the walk, because it also reads what is left of the select-edge glitch of the
drawn driver bank (doc/simulator_settings.rst). The
planted fault binary_drains_crossed crosses the drains of the two smallest binary cells in
ip/current_array.sp, so that code 1 carries two units and code 2 one. It is aimed at monotonic,
whose walk at three corners shows the falling step, rather than at dnl_mismatch, whose eight
samples would rerun the same walk eight times; it gave a DNL of 1.90 to 1.93 LSB on the eight
samples when it was aimed there (CI run of commit 36dd372, on 8 cores, stopped during the pair's
configuration). The headroom bench builds
its own one-cell circuit with bias_gen, so it is schematic. The model rows come from the
real-number model with parameters from the same run's block simulations.

| Row | Figure (bench) | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| full_scale_typ, full_scale | full-scale current (linearity, the walk) | 1.9 to 2.1 mA at typ, 1.8 to 2.2 mA | 2.039 mA | 1.967 mA | 2.103 mA |
| monotonic | smallest step (linearity, the walk) | at least 0 LSB | 0.992 LSB | 0.989 LSB | 0.995 LSB |
| inl | endpoint-fit INL (linearity, the walk) | at most 0.5 LSB | 0.035 LSB | 0.044 LSB | 0.026 LSB |
| inl_mismatch | INL, worst of 8 samples (mismatch, the walk) | at most 1.0 LSB | 0.130 LSB (sample 2) | not run | not run |
| dnl_mismatch | DNL, worst of 8 samples (mismatch, the walk) | at most 0.5 LSB | 0.106 LSB (sample 1) | not run | not run |
| settle | worst code step to 0.5 LSB of its code's level (steps) | at most 20 ns | 10.53 ns | 10.66 ns | 10.64 ns |
| sfdr_5m | SFDR at 4.88 MHz, DC to 25 MHz (sfdr) | at least 48 dBc | 62.50 dBc | 62.50 dBc | 62.63 dBc |
| wakeup | PD release to the currents through both loads within 1 LSB of the run's own code-128 level (wakeup) | at most 200 ns | 101.9 ns | 153.4 ns | 110.2 ns |
| pd_current | supply current in power-down (pd_current) | at most 10 uA at fast | not run | not run | 7.82 uA |
| power | supply power, full-scale sine (power) | at most 7 mW at typ | 3.26 mW | not run | not run |
| vhi_stability | vhi loop phase margin, lower of two loads (vhi_loop) | at least 45 deg | 56.1 deg | 59.6 deg | 61.4 deg |
| model_agreement | model SFDR against transistor SFDR (model) | at most 3 dB at typ | 1.72 dB | not run | not run |
| logic_bench, logic_reset | failures, unknown outputs (Icarus) | 0 | 0, 0 | | |
| logic_slack_slow, logic_slack_fast | worst setup or hold slack, 5 % derate (logic_flow) | at least 0 ns | 0.296 ns (slow Liberty), 0.124 ns (fast Liberty) | | |
| logic_routing | detailed-routing violations (logic_flow) | 0 | 0 | | |
| sfdr_1m (stretch) | SFDR at 0.98 MHz (sfdr_1m) | at least 60 dBc | 63.42 dBc | not run | not run |
| settle_fs (stretch) | full-scale step to 0.5 LSB (steps) | at most 5 ns | 10.53 ns, missed | 10.66 ns, missed | 10.64 ns, missed |

settle and settle_fs are set by a glitch of about 0.54 LSB at the rising clk edge 10 ns after
each step, not by the step's own settling: the select edge that follows each rising edge kicks
the held driver latches through the drawn driver bank's sel and selb tracks (design failures,
section Select edges kicking the drawn latch). On the schematic switching core the same steps
settle in 1.99, 2.53 and 1.79 ns.

The model bench gave 62.50 dBc on the transistors and 64.22 dBc on the model near 4.88 MHz, and
the model_10m bench 63.49 and 64.01 dBc near 9.96 MHz, each record at the corner's 1.2 V. With
the ideal codes fitted out the transistors' own largest spur is 66.8 dBc near 4.88 MHz and
67.1 dBc near 9.96 MHz, against 83.0 and 76.2 dBc in the model, whose coupling terms were fitted
on the former switching core. On that core the transistors gave 88.6 and 77.0 dBc. The two
model_spur_agreement rows are open for that reason.

The project's own rows, from the same run:

| Row | Figure (bench) | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| iref_pin_in_pd | iref pin voltage in power-down (wakeup) | at most 1.08 V | 10.0 mV | 11.9 mV | 10.2 mV |
| wakeup_after_pulse | release of a 40 ns pd pulse on a running macro to the currents through both loads within 1 LSB of their level before it (wakeup) | at most 200 ns | 75.1 ns | 86.1 ns | 109.2 ns |
| source_saturation | unit source margin to saturation (headroom) | at least 50 mV | 60.1 mV | 58.7 mV | 61.9 mV |
| cascode_saturation | cascode margin to saturation (headroom) | at least 50 mV | 66.2 mV | 57.4 mV | 75.9 mV |
| cascode_saturation_burst | lowest unary cascode margin 0.5 ns before each falling clk edge, 16-toggle full-scale burst and 2 us after (burst) | at least 50 mV | 72.3 mV | 64.4 mV | 82.0 mV |
| vhi_pass_saturation | pass device margin to saturation with 170 uA on vhi (vhi_loop) | at least 0 mV | 242.4 mV | 124.2 mV | 346.6 mV |
| driver_skew | spread of the 34 pair crossings (driver_check) | at most 20 ps | 7.1 ps | 12.8 ps | 5.9 ps |
| driver_hold | latch closing before the first select moves (driver_check) | at least 20 ps | 142.7 ps | 246.3 ps | 94.7 ps |
| driver_pd_gates | highest switch gate in power-down (driver_check) | at most 10 mV | 0.36 mV | 0.27 mV | 0.53 mV |
| model_inl | the model's INL over the ramp (model_cells) | at most 0.5 LSB | 0.041 LSB | 0.050 LSB | 0.031 LSB |
| model_spur_agreement | fitted-out spur near 4.88 MHz, model against transistors (model) | at most 3 dB at typ | 16.25 dB, open | not run | not run |
| model_spur_agreement_10m | fitted-out spur near 9.96 MHz, model against transistors (model_10m) | at most 3 dB at typ | 9.13 dB, open | not run | not run |
| *_crossings_slow | margins and phase margin at slow, 85 C | as above | | see Crossings | |
| *_crossings_fast | margins and phase margin at fast, 1.08 V | as above | | | see Crossings |

At the rows' own `at` points the same run gave the pass device +11.9 mV at ss, 1.08 V, 85 C
(vhi_pass_saturation_crossings_slow, met, where the former switching core left it 101.9 mV into
its linear region) and +114.5 mV at ff, 1.08 V, 85 C, a cascode margin of 66.7 mV at ss, 1.08 V,
85 C and 68.6 mV at ff, 1.08 V, 85 C, a source margin of 56.0 mV at ff, 1.08 V, 85 C, and phase
margins of 66.3 and 66.8 deg there.

The eight mismatch samples of the walk gave INL of 0.119, 0.130, 0.078, 0.095, 0.098, 0.097,
0.076 and 0.075 LSB and DNL of 0.106, 0.065, 0.064, 0.080, 0.082, 0.098, 0.073 and 0.066 LSB.

The steps bench prints the droop of vhi over the full-scale edges: 24.7, 24.8 and 26.2 mV at
typical, slow and fast. The burst bench's margin dips by 8.5, 8.5 and 9.5 mV from its level
before the burst, and the pass current rises by 135.9 to 137.0 uA over it. The driver_check bench
puts the switch-gate crossing at 0.71, 0.83 and 0.64 of vhi, with a driver delay of 887, 1461 and
627 ps from the clk pin's falling edge.

The power, 3.26 mW, splits into 2.45 mW for the outputs, 0.74 mW for bias (which also feeds the
switch gates through vhi), 0.06 mW for the logic and 0.02 mW for the drivers' own supply. The
power-down current, 7.82 uA, splits into 4.99 uA for bias_gen, 1.26 uA through the outputs,
1.09 uA for the logic, 0.31 uA for power_down and 0.17 uA for the drivers. bias_gen's share now
holds the servo tail's leakage through the pull-up that holds vpass at vdd, which moved from
power_down into each vhi servo with the I/Q pair (3.46 uA for power_down and 2.00 uA for bias_gen
before). No run has separated the rest of bias_gen's share. Both benches print the bench's input buffers and reference apart,
and leave them out.

The wake-up measure averages both outputs over four clock periods at code 128 (460 to 540 ns) and
checks that they sum to 1.8 to 2.2 mA and differ by 1 +- 0.5 LSB before it times each release
against that level. The steps measure judges each edge against the mean level of the other
windows at the same code. Both fail when an output never leaves its band or never comes back.

## I/Q pair

leesteer_iq is the transmitter's I and Q baseband pair: two channels built from the single
channel's blocks on one shared reference, in one macro. Each channel has its own driver bank,
vhi servo with its decoupling, steering cells and source matrix, so that one channel's switching
never moves the other's switch gates. The reference (iref input, mirrors, one vb1 diode of 80
units at 625 uA and the VB2 replica) drives both arrays' vb1 and vb2, which are gate lines only,
so each full scale is set by its own array and the two gains share every bias error. One
power_down serves both, with its pgate boost and vb1 precharge scaled for the doubled load. The
logic holds two decoders and registers and one reset synchroniser, so both channels leave
power-down on the same clock edge.

With twos high both codes are read as two's complement: each code's MSB is inverted ahead of its
decoder, so 0x80 (-128) is full scale on outn, 0x00 is mid-scale and 0x7f (+127) is full scale
on outp. With twos low the codes are offset binary, as in the single channel. Change twos only
while pd is asserted, because it is not timed against clk.

```
code_i[7:0] --+                                   +--> driver bank I --> steering I + matrix I --> outp_i, outn_i
code_q[7:0] --+--> two decoders and registers ----+     (vhi servo I, its decoupling)
twos, clk ----+    one reset synchroniser  (rtl/leesteer_iq_logic.sv)
pd -----------+                                   +--> driver bank Q --> steering Q + matrix Q --> outp_q, outn_q
                                                         (vhi servo Q, its decoupling)
iref --> reference (ip/reference.sp): vb1, vb2, v2t, pgate to both channels
pd ----> power_down (ip/power_down.sp): clamps, cuts, timed precharge on release
```

| Pin | Direction | Function |
|---|---|---|
| code_i[7:0], code_q[7:0] | input | I and Q codes, sampled on the rising clk edge |
| clk | input | 50 MHz update clock, shared |
| pd | input | power-down of both channels, active high, asynchronous |
| twos | input | high: two's complement codes; low: offset binary; static |
| iref | input | 62.5 uA reference current sourced into the pin, shared |
| outp_i, outn_i, outp_q, outn_q | output | each channel's differential current outputs into loads tied to vdd |
| vdd, vss | supply | 1.08 to 1.32 V |

ip/leesteer_iq.sp is the top, ip/leesteer_iq_core.sp its analog part. bias_gen of the single
channel is now its reference (ip/reference.sp, with 40 units) and one vhi servo
(ip/vhi_servo.sp), and the single channel's power_down takes the same file with its own sizes,
so both macros are built from the same blocks. Each array returns its vss to the point where the
vb1 diode sits, through straps estimated alike (0.1 ohm each), and the clock reaches both driver
banks on routes estimated alike, until the pair is drawn.

### Results of the pair

The figures come from the CI run of commit b40c748 named in Results, with the switching core
extracted in both channels and the reference, the servos and power_down as schematics. `signoff
run signoff/leesteer_iq.toml` ended there in SIGNOFF PASS, with 17 of 17 spec items met and 3 of 3 planted faults caught.

| Row | Figure (bench, input format) | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| iq_gain_match | abs(FS_I / FS_Q - 1), each FS the swing D(255) - D(0) (iq_gain, offset binary, clock stopped) | at most 0.3 % | under 1e-9 % | under 1e-9 % | under 1e-9 % |
| iq_gain_match_mismatch | the same, worst of 8 samples (iq_gain_mismatch) | at most 0.3 % | 0.138 % (sample 8) | not run | not run |
| iq_skew | largest gap between I's and Q's midpoint crossings, one rising and one falling full-scale step (iq_skew, two's complement 0x80 and 0x7f) | at most 10 ps | under 0.01 ps | under 0.01 ps | under 0.01 ps |
| iq_image_rejection | wanted tone over image of I + jQ, 5.47 MHz (iq_image, two's complement) | at least 55 dB | 123.8 dB | not run | not run |
| iq_isolation_q255 | I's full-scale tone over Q's output at I's frequency, Q at 255 (iq_isolation, offset binary, shared package) | at least 75 dBc | 112.7 dBc | not run | not run |
| iq_isolation_qmid | the same, Q at 128 | at least 75 dBc | 157.9 dBc | not run | not run |
| iq_wakeup | pd release to the current through every load of both channels within 1 LSB of its running level (iq_wakeup, two's complement 0x00) | at most 200 ns | 109.6 ns | 156.3 ns | 103.4 ns |
| iq_wakeup_after_pulse | release of a 40 ns pd pulse on the running pair, the same band (iq_wakeup) | at most 200 ns | 101.5 ns | 103.5 ns | 109.5 ns |
| iq_wakeup_after_short_pulse | release of a 15 ns pd pulse on the running pair, 0.3 ns after a rising clk edge, the same band (iq_wakeup) | at most 200 ns | 116.1 ns | 113.5 ns | 124.2 ns |
| iq_pd_current | supply current in power-down, clock stopped, reference off (iq_pd_current) | at most 20 uA at fast | not run | not run | 15.35 uA |
| iq_power | supply power, cosine on I and sine on Q at full scale, logic as kit cells (iq_power, offset binary) | at most 14 mW at typ | 6.45 mW | not run | not run |
| iq_logic_bench, iq_logic_reset, iq_logic_split_release | failures over both modes and channels, unknown outputs after reset, releases where the channels part (Icarus) | 0 | 0, 0, 0 | | |
| iq_logic_slack_slow, iq_logic_slack_fast | worst setup or hold slack, 5 % derate (iq_logic_flow) | at least 0 ns | 0.295 ns (slow Liberty), 0.124 ns (fast Liberty) | | |
| iq_logic_routing | detailed-routing violations (iq_logic_flow) | 0 | 0 | | |

Each channel's swing D(255) - D(0) is 4.071, 3.927 and 4.199 mA at typical, slow and fast, so
each full scale is 2.036, 1.963 and 2.100 mA. Without mismatch the two channels' netlists, clock
routes and vss returns are alike, so the gain match, skew and image rejection at the corners read
the simulator's resolution. They show that the channels share every bias error and the clock, not
what a drawing of the pair will add. The eight samples give 0.128, 0.081, 0.008, 0.102, 0.064,
0.055, 0.075 and 0.138 %, all but the second and seventh with Q the larger, with a root mean
square of 0.091 %, near the 0.09 % (one sigma) that the arrays' unit mismatch predicts. With each
unit drawing its own mismatch (the CI run of commit 36dd372) the same seed gave 0.016 to 0.092 %,
a spread smaller than that prediction, which no run explained.

The wake-up bench prints pgate and vb1 when the precharge pulse ends: the pulse lasts 54.8, 56.2
and 55.7 ns, pgate is then at 0.614, 0.449 and 0.793 V against 0.661, 0.486 and 0.849 V while
running, and vb1 at 0.463, 0.467 and 0.434 V against 0.463, 0.498 and 0.430 V. The wake-up rows
hold for a pd of any length: copies of the bench with the last pulse 1, 2, 5, 8, 25 and 100 ns
long (on the working tree that became commit 36dd372) woke the pair in at most 139.9 ns, at fast
after 5 ns, and every release stayed within the 156.3 ns of a long power-down at slow (design
failures, section Wake-up after a short pd on the pair).

The isolation record feeds vdd and vss through one package model shared by both channels: a bond
wire of 1 nH and 100 mohm on each pin, 10 ohm across each wire for its loss above about 1.6 GHz,
and an ideal board supply to which the loads also return. Q's tone at I's frequency is 4.61 nA
with Q at 255 and 0.025 nA at mid-scale. Lossless wires gave 106.8 and 151.7 dBc at twice the
CPU time.

Planted faults of the pair: q_return_strap_narrow (Q's vss strap a tenth as wide) gave gain match
of 1.39, 1.56 and 1.20 %; q_clock_route_long (Q's clock route taken round the macro) gave skew
of 444, 458 and 441 ps; twos_q_msb_kept (Q's MSB not inverted in two's complement) gave 5,349
failures in the logic bench. The image, isolation, wake-up, pd-current and power rows of the pair
have no planted fault of their own, because each would rerun the pair's dearest records. The
single channel's release_timer_capacitor_long plants a late wake-up in the same power_down and
is caught on both of its wake-up rows; on the pair the same patch gave 249.9, 244.1 and 264.2 ns
after a long power-down and 240.7, 216.7 and 261.9 ns after a 15 ns pulse (`signoff sim` of
iq_wakeup with the patch applied, on the working tree that became commit 36dd372), and the
short-pulse row read 220.0, 200.2 and 239.9 ns on the circuit before its fix (design failures,
section Wake-up after a short pd on the pair).

## vhi regulator

vhi, the drivers' high level, comes from a servo in bias_gen. A replica cell (a unit source on
vb1, a cascode on vb2 and a switch at the unary density with its gate on vhi) gives the switch
source V2r, and a follower on vb2 run far below threshold gives the target V2t, one cascode
threshold under vb2 plus a margin. An NMOS pair with a 70 uA tail compares the two and drives a
PMOS pass mirror from vdd, whose pass device (54 fingers of 8/0.3 um) is 18 times its diode. The
sense side's diode returns 0.7 of its current to the mirror diode, so the pass mirror can be that
large at a modest tail current. The return acts at every frequency, so the gain at the crossover
equals the DC gain and a step of the drivers' load leaves no slow tail on vhi. A 62.5 uA bleed
keeps the pass device conducting while every driver is idle, and about 160 pF of MIM and
thin-oxide capacitance decouple vhi and hold the crossover near 9 MHz.

The switches are 64/0.3 um, drawn as one finger each, so that they need about 0.31 V of gate drive
at ss and 85 C and vhi can stay far enough under vdd for the pass device to saturate there. The
drivers' output stages, the decoupling, the precharge and the servo were sized with them (design
failures, section Switching core sized for the vhi pass device).

The drivers draw their switch-gate charge from vhi. The heaviest pattern is a full-scale square
wave at 25 MHz (codes 0 and 255 in turn), where every cell toggles at each falling clk edge. The
vhi_toggle bench runs that pattern on the whole macro and prints the rise of the pass device's
current over eight periods (driver_load_ua) and the shift of the mean vhi. Its configuration
includes the crossings, and it stays out of CI:

    signoff sim benches/vhi_toggle.toml vhi_toggle --corner typ,slow,fast,ss_hot_low,ff_hot_low,ff_cold_low,ss_cold_low_bcs,ff_hot_high_wcs --out build/vhi_toggle -j 2

| Corner or crossing | driver_load_ua | Mean vhi shift |
|---|---|---|
| typical | 139.9 uA | -14.1 mV |
| slow | 139.7 uA | -14.7 mV |
| fast | 142.2 uA | -15.7 mV |
| ss, 1.08 V, 85 C | 146.8 uA | -21.6 mV |
| ff, 1.08 V, 85 C | 140.6 uA | -18.5 mV |
| ff, 1.08 V, -20 C | 126.6 uA | -11.1 mV |
| ss, 1.08 V, -20 C, passives bcs | 138.6 uA | -14.6 mV |
| ff, 1.32 V, 85 C, passives wcs | 143.9 uA | -15.8 mV |

These come from the command above on commit 246ad7c (every drawn block extracted; that commit's
driver bank had the track order that the design failures notes call the second arrangement). The
same bench on the schematic switching core before the servo was resized gave 155.0 to 165.6 uA.
The headroom and vhi_loop benches load vhi with 170 uA, above every figure of the table. A
full-scale sine near 5 MHz draws about a third of that.

The burst bench runs the whole macro through 16 toggles of the square wave and then 2 us of
code 0, and takes the lowest cascode margin of the 31 unary cells 0.5 ns before each falling clk
edge, when the outputs are read. It reads each cascode through a sense replica, a device of the
cascode's size at a millionth of its current placed across the cascode's own nodes, which gives the
same Vds and Vdsat and also works on the extracted steering cells. The nanoseconds after each edge
are left out, because the switch-gate crossing takes V2 down briefly on every full-scale update,
and the settle and sfdr rows judge that part. The run fails unless the pass current rises by 80 to
250 uA over the burst and falls back after it.

The figures below come from the CI run named in Results (headroom schematic with bias_gen, the
rest of vhi_loop on the drawn core). The pass margin, the phase margin and the DC loop gain are
given with the bleed alone and with the 170 uA load.

| Figure (bench) | Typical | Slow | Fast |
|---|---|---|---|
| V2, V3 and VB2 (headroom) | 0.544, 0.297, 0.749 V | 0.480, 0.264, 0.774 V | 0.625, 0.341, 0.733 V |
| vhi with the load (headroom) | 0.831 V | 0.846 V | 0.826 V |
| servo error V2r - V2t (headroom) | +4.8 mV | -2.0 mV | +12.1 mV |
| pass margin, bleed / load (vhi_loop) | +237.8 / +242.4 mV | +119.3 / +124.2 mV | +340.0 / +346.6 mV |
| phase margin, bleed / load (vhi_loop) | 56.1 / 63.3 deg | 59.6 / 67.9 deg | 62.1 / 61.4 deg |
| DC loop gain, bleed / load (vhi_loop) | 49.4 / 41.9 dB | 46.7 / 37.0 dB | 44.1 / 42.4 dB |

## Crossings

`make crossings` runs headroom, vhi_loop, wakeup, steps and burst at five crossings of the
specification's ranges, then linearity once at ss, 1.08 V, 85 C. Its corners live in
benches/crossings.toml, which includes the sign-off configuration, so CI's run never sees them.
Rows with an `at` key also run their own points at each crossing. The sign-off configuration
itself holds the saturation margins, the vhi loop and the pass device's margin at the slow corner
at both ends of temperature and at the fast corner at 1.08 V.

The table comes from `make crossings` on the tree of commit 36dd372 (every drawn block
extracted, headroom schematic with bias_gen, 170 uA on vhi), run beside that commit's CI. The pass
margin is taken with the load on, the phase margin is the lower of the two loads and the DC loop
gain is the one with the load. Every row is met at every crossing except the stretch row
settle_fs, which the select-edge glitch sets there as at the corners (finding settle_fs_drawn).
The source margin at ff, 1.08 V, -20 C is 0.5 mV above its row, because the smaller mirror units
of the reference lower vb2 by about 4 mV (design failures, section Wake-up after a short pd on
the pair). These runs, and the pair's below, simulated the matrix's 324 units apart and the
wake-up decks at reltol 1e-3, as before the CPU changes of the sign-off (section Simulation
cost); they were not rerun since.

| Crossing | Source margin | Cascode margin | Burst margin | Pass margin | Phase margin | DC loop gain | Wake-up | After a 40 ns pd | vhi droop | settle_fs |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | 60.5 mV | 66.7 mV | 73.5 mV | +11.9 mV | 66.3 deg | 31.3 dB | 139.3 ns | 123.7 ns | 32.2 mV | 10.64 ns |
| ff, 1.08 V, 85 C | 56.0 mV | 68.6 mV | 75.1 mV | +114.5 mV | 66.8 deg | 37.7 dB | 130.9 ns | 123.3 ns | 28.2 mV | 10.52 ns |
| ss, 1.08 V, -20 C, passives bcs | 58.8 mV | 58.2 mV | 65.2 mV | +124.2 mV | 59.2 deg | 37.0 dB | 152.3 ns | 85.0 ns | 24.9 mV | 10.89 ns |
| ff, 1.32 V, 85 C, passives wcs | 61.8 mV | 74.7 mV | 80.5 mV | +346.6 mV | 61.7 deg | 42.4 dB | 112.2 ns | 109.2 ns | 26.0 mV | 10.46 ns |
| ff, 1.08 V, -20 C | 50.5 mV | 57.5 mV | 63.7 mV | +228.6 mV | 54.9 deg | 41.1 dB | 99.2 ns | 71.1 ns | 20.5 mV | 10.53 ns |

The pair's wake-up at the same crossings (`signoff sim` of iq_wakeup on a configuration that adds
these corners to signoff/leesteer_iq.toml, on the working tree that became commit 36dd372) is
141.7, 130.8, 154.9, 102.3 and 104.6 ns in the order of the table, 79.8, 113.0, 103.9, 108.1 and
92.2 ns after a 40 ns pd and 127.9, 113.5, 113.9, 124.9 and 105.3 ns after a 15 ns pd.

The lowest phase margin of the rows' own `at` points is 49.2 deg, at ff, 1.32 V, -20 C with wcs
passives. The burst margin dips by 6.6 to 14.0 mV from its level before the burst, most at ss,
1.08 V, 85 C. The walk at ss, 1.08 V, 85 C gave INL of 0.035 LSB, a smallest step of 0.992 LSB
and a full scale of 1.971 mA.

## Switch driver

Each switch driver is one latch, open while clk is low, that sets a cross-coupled latch and an
output stage on vhi (15 MOS, against 21 in the master-slave driver it replaced). Each side of
the latch is pulled to its select level through its own clock device, q from the select and qb
from a select inverter as strong as the kit buffer that drives the select, so a cell switches
towards outp as it switches towards outn. The selects are already retimed by the logic's
register, so the driver only has to close on the rising edge before the register's new selects
reach it. The clock gate of each branch is a NAND of clk and not pd, and pd holds the latches open
while the logic's reset holds every select at 0, cuts the output stage from vhi and pulls both
switch gates low. The output stages are sized for the 64/0.3 um switches (12 um head, 8 um
pull-ups, 1.2/0.3 um pull-downs), while the latch pass devices stay at 0.3 um, because wider ones
kicked the held latch with the closing clock edge.

The driver_check bench runs the whole macro with the synthesised logic as kit cells, steps every
select both ways, and prints the hold margin (latch clock at 10 % of its swing against the first
select leaving 10 %), the cell-to-cell skew of the switch-pair crossings on the falling edge and
the highest switch gate in power-down. Its figures are in the results above. In the
whole-circuit decks the logic is RTL in d_cosim, whose output delay of 100 ps stands for the
register's clock-to-output (about 130 ps for the kit-cell register at fast), so those decks keep
the hold margin that the circuit has.

## Logic flow

`make logic-flow` runs `flow/logic_flow.sh`, which takes rtl/leesteer_logic.sv through the stock
OpenROAD flow scripts at `$FLOW_HOME` on the ihp-sg13g2 platform, from the platform's own Yosys
synthesis (with read_slang) to detailed routing, on one thread. Everything it writes lands in
build/flow. It then runs `flow/report.tcl` in OpenROAD, which extracts the routed wires with the
platform's OpenRCX rules and times the block at the kit's slow and fast Liberty corners in one
session, with the 5 % derate of the constraints. The script prints `route_violations`,
`slack_slow_ns` and `slack_fast_ns`, each slack being the worse of setup and hold at its corner.
It exits non-zero when a step fails or a figure can't be read. The logic_flow bench in
signoff/leesteer.toml runs it once, since it covers both corners itself.

The flow reads the kit's Liberty from `$PDK_ROOT`, which is a newer revision than the platform's
copies, with CORNERS = slow fast so that repair sees both corners, and a hold margin of 50 ps.
The clock tree keeps to Liberty's fanout limit of 8 (CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100).
The routing tracks of Metal1 to Metal5 sit on the cells' 0.48 um by 0.42 um grid, the global
router's layer adjustment is 0.3, and only fill_1 and fill_2 cells fill the rows. The block is
109.5 um square at 42 % utilisation.

The constraints are in flow/constraint.sdc. Ports are timed at the pins, because the drivers take
their clock from the same clk pin as the register.

| Port or item | Constraint | Reason |
|---|---|---|
| clk | 20 ns, driven by a kit buf_4 with 0.1 ns edges | the 50 MHz clock and the bench's clock buffer |
| all cells and nets | derate 0.95 early, 1.05 late | the specification's 5 % margin |
| code[7:0] | input delay 0.2 ns max and 0 min after the falling clk edge, driven by a kit buf_1 with 0.1 ns edges | the source launches code on the falling edge through a buf_1, 0.14 ns into 5 fF at slow, and the clk pin's slower buf_4 is given no credit |
| pd | false path, driven by a kit buf_1 | pd is asynchronous, asserting through the flops' reset pins, and the two-flop synchroniser retimes its release |
| sel[33:0] | output delay 0.3 ns max before the falling clk edge | each driver latch opens on the falling edge, and its select inverter (a buf_1 output stage, under 0.14 ns at slow) must settle first |
| sel[33:0] | output delay -0.15 ns min at the rising clk edge | the latch closes one clock NAND after the rising edge, about 30 ps at fast (the register's 130 ps clock-to-output less driver_check's 102 ps hold margin) |
| sel[33:0] | load 2.5 fF | one kit buf_1 input, the largest of the three corners (2.47 fF at fast) |

These figures come from `signoff sim signoff/leesteer.toml logic_flow --corner typ --out
build/flowcheck -j 1` on commit 0c5f0e8, on the routed layout with extracted wires, and the CI run of commit 8628e60 gave the same figures. The slow
and fast corners share one extraction, since the platform has one set of rules.

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack (sel[31] before the falling edge) | 8.874 ns | 9.360 ns |
| worst hold slack (release_sync[0] to release_sync[1]) | 0.296 ns | 0.124 ns |
| hold slack of the selects at the rising edge | 0.55 ns | 0.14 ns |
| slack_slow_ns, slack_fast_ns | 0.2956 ns | 0.1244 ns |
| route_violations | 0 | |

The routed block holds 36 flip-flops, 9 clock buffers and 4 clock inverters, 51 buffers from
timing and port repair and 48 other gates. The run took 43.3 s of user and 11.1 s of system CPU
time with 50.6 s of wall time, of which the report took 0.3 s. The flow's 16 steps log 26.7 s of
user and 2.3 s of system time between them, and the rest goes to the flow's make and Python runs
around the steps.

`make iq-logic-flow` runs the same script on the pair's logic (rtl/leesteer_iq_logic.sv) with
flow/iq_config.mk and flow/iq_constraint.sdc, in build/flow_iq. Its constraints are the single
channel's, applied to both codes and both sets of selects, and twos is a false path like pd,
because it may change only while pd is asserted. The routed block holds 297 cells on a die
138.55 um square at 50 % utilisation, 162 of them from synthesis (70 flip-flops) and the rest
clock tree and repair buffers. It gives 0 routing violations and slacks of 0.295 ns (slow
Liberty) and 0.124 ns (fast Liberty), with about 78 s of CPU time (the pair's signoff run on the
tree of commit 0ddf61a, and a run of `make iq-logic-flow` on the tree before it).

## Model

model/leesteer_model.sv is a real-number SystemVerilog model of the macro for system
simulation. Its top, leesteer_model, has the macro's pins (clk, pd, code[7:0]) and two real
outputs, ioutp and ioutn, the currents in amperes drawn through the outp and outn loads. It runs
the logic's own RTL (rtl/leesteer_logic.sv) ahead of leesteer_core_model, which stands for the
drivers, the cells and the loads. The core reads its parameters at time 0 from the file named by
the plusarg `+params=FILE` (default model_params.txt) and stops with a fatal error if any is
missing.

The core follows these equations:

- The drivers' latch is open while clk is low and is cleared by pd, so the code that the register
  takes on a rising edge reaches the cells on the next falling edge.
- Each output draws I = (A + G (vdd - v0)) / (1 + G r_load), where A is the sum of the currents
  i_cell of the cells steered to it, G is the sum of g_on over those cells and of g_off over the
  others, and v0 is the output level at which the cells were characterised.
- A change of the latched selects moves the outputs t_delay later (t_delay_fall when fewer units
  are on) as a first-order step with the time constant tau_out (tau_out_fall).
- Each switching edge starts a droop of vhi_droop_per_cell times the cells that toggle, shaped as
  the servo's damped pole pair, e^(-t/tau_vhi) (cos wt + sin wt / (w tau_vhi)) with w = 2 pi
  f_vhi. Both outputs scale by (1 + vhi_coupling x droop + vhi_rate_coupling x d(droop)/dt).
- While pd is high both outputs carry no current. The bias comes back at once when pd falls, so
  the model does not show the wake-up time, which only the transistor benches give.

The outputs are evaluated on a 78.125 ps grid (256 points an update period), and the event
`core.sampled` marks each new value.

| Parameter | Meaning | Measured by |
|---|---|---|
| i_cell_K (K = 0 to 33) | current of cell K steered to one output at v0 | benches/model/cells_dc.sp, a 0 V source in each cell's drain |
| g_on_K, g_off_K | conductance that cell K presents to the output it is steered to, and to the other one | the same deck, each output raised by 20 mV |
| r_load, v0 | one rsil load's resistance with 1 mA in it, and the mid-scale output level | the same deck |
| t_delay, tau_out, t_delay_fall, tau_out_fall | clk pin's fall to 50 % of the differential step, and 10 to 90 % time over ln 9 | benches/model/steps.sp, the first full-scale rise and fall |
| vhi_droop_per_cell, tau_vhi, f_vhi | vhi's drop over the rising full-scale edge over 34 cells, and the pole pair fitted to its recovery | benches/model/steps.sp, each full-scale step held 100 ns |
| vhi_coupling | relative change of the output per volt of switch-gate level | benches/model/cells_dc.sp, the gates 20 mV lower |
| vhi_rate_coupling | relative change of the output per V/s of vhi's slope, fitted to both step tails with vhi_coupling fixed | benches/model/steps.sp |

A binary cell's driver draws about the gate charge of a unary one, so the droop counts cells, not
units. The switches' common-source nodes follow vhi, so the output follows vhi's rate more than its
level, with the same rate coupling on the rise and the fall. A level coupling fitted to the step
tails alone moved with the window and matched no two records, which the design failures notes
describe (Model spur off its fitting record).

The characterised parameters of the CI run of commit 8628e60 (model_cells, extracted matrix, the
other blocks as schematics):

| Parameter | Typical | Slow | Fast |
|---|---|---|---|
| i_cell, unary (every unary cell alike without mismatch) | 63.685 uA | 61.768 uA | 65.393 uA |
| i_cell, binary 0, 1, 2 | 7.885, 15.802, 31.708 uA | 7.623, 15.300, 30.729 uA | 8.119, 16.251, 32.582 uA |
| output resistance of a unary cell, 1 / g_on | 25.8 Mohm | 26.4 Mohm | 25.5 Mohm |
| r_load | 49.90 ohm | 48.09 ohm | 51.41 ohm |
| t_delay, tau_out (rise) | 606 ps, 100 ps | 835 ps, 120 ps | 477 ps, 97 ps |
| vhi droop over 34 cells, f_vhi, tau_vhi | 11.0 mV, 10.35 MHz, 22.6 ns | 10.9 mV, 10.05 MHz, 19.3 ns | 11.0 mV, 9.70 MHz, 24.9 ns |
| vhi_coupling, vhi_rate_coupling | 0.0129 per volt, 1.19 ns | 0.0140 per volt, 1.28 ns | 0.0118 per volt, 1.04 ns |

g_off comes out at a few pS of either sign, the resolution of the DC solution, and the fall
figures of delay and time constant lie within 2 ps of the rise ones. The droop in this table is
the height of the ring fitted to vhi's whole recovery, not its deepest point, which the steps
bench prints (14.7 mV at typical).

model/characterise.py runs both decks on the corner's netlist (the extracted matrix, the other
blocks as schematics) in the command bench's own folder. Two command benches use it:

| Bench | Corners | What it runs | Rows |
|---|---|---|---|
| model_cells | typ, slow, fast | characterisation, then the model over the 256-code ramp, measured as the linearity bench is | model_inl, the project's own: the model's INL at most 0.5 LSB |
| model | typ | characterisation, the sfdr record near 4.88 MHz (benches/sfdr.sp) on the transistors, and the same codes on the model | model_agreement (the specification's 3 dB on SFDR), and the project's own model_spur_agreement: the largest spur with the ideal codes fitted out, within 3 dB |
| model_10m | typ | characterisation, a 51-cycle record near 9.96 MHz (benches/model/sfdr_10m.sp) on the transistors, and the same codes on the model | the project's own model_spur_agreement_10m, the same 3 dB on the fitted-out spur |

Both record decks set no vdd of their own and print the supply that they ran at, and both model
benches fail when it is not the corner's. A deck's own `.param vdd` would otherwise follow the
signoff header in the deck that the bench builds, and ngspice keeps the last value.

The fitted-out rows are there because both SFDR figures sit near the record's 8-bit floor of 63.9 dBc,
where a model with ideal cells would agree too. measure/spectrum.py fits the ideal codes, held
over each update, to the record with a gain and a delay taken at the fundamental, and reports the
largest spur of what is left from DC to 25 MHz. At typical the transistors' largest such spur is
the third harmonic on both records, which the model reproduces only through vhi's ring and the
rate coupling. The second record was never used to fit a parameter.

The model fault, tests/faults/unary_cell_missing_unit.patch, leaves out the via from one unit's
drain to its cell's track in layout/source_matrix.py and writes ip/source_matrix.sp to match, so
the first unary cell, which switches in at code 8, carries seven units in both views. It is aimed
at model_inl. The schematic is patched too because the whole-circuit configuration simulates the
matrix's merged extraction, which `make merged` writes only for a layout that matches the
schematic; a drawing error alone is the source matrix's own LVS fault. The second model fault,
tests/faults/model_rate_after_store.patch, stores vhi's droop as the previous one before the model
takes its rate, so the rate coupling drops out. It is aimed at model_spur_agreement_10m, so its
reruns simulate only the 9.96 MHz record.

Two make targets use the model outside CI, and their results are recorded in the datasheet:

    make model-spectra   # 4,096-update records at six frequencies from 1 to 24.4 MHz, each corner
    make model-yield     # INL and DNL over 10,000 seeds, unit spread from the mismatch samples
    make model-corners   # the 9.96 MHz record on transistors and model at slow and fast

On commit af59c55 every long record held an SFDR within 0.06 dB of its record's 8-bit floor
(64.3 to 68.7 dBc). On commit ae23f79 all 10,000 seeds met both mismatch limits, with a worst INL
of 0.328 LSB and a worst DNL of 0.211 LSB at a unit spread of 0.92 %. `make model-corners` on
commit ae23f79 put the model's fitted-out spur near 9.96 MHz at 78.07 and 80.77 dBc against 77.01
and 77.64 dBc on the transistors at slow and fast, 1.07 and 3.14 dB apart, so the target exits
non-zero on the fast corner, where the sign-off's row (held at typical) would miss its 3 dB. The
model reads the circuit's own spurs near 10 MHz optimistic at every corner, by about 2 dB at
typical. The datasheet gives the tables.

## Mismatch over 64 samples

The 64 mismatch samples of the walk at typical on seed 64 (`make mismatch-64` on the working tree that became
commit ae23f79, extracted matrix, the other blocks as schematics) give an INL with a mean of
0.134 LSB and a worst sample of 0.206 LSB, and a DNL with a mean of 0.095 LSB and a worst sample
of 0.168 LSB. No sample exceeds 0.25 LSB in either. The run took 95.6 CPU-minutes (24 min 32 s
with four samples at a time).

| Typical | Mean (LSB) | Worst (LSB) | Above 0.25 LSB |
|---|---|---|---|
| transistors, 64 samples of the walk, INL | 0.134 | 0.206 | 0 of 64 |
| transistors, 64 samples of the walk, DNL | 0.095 | 0.168 | 0 of 64 |
| model, 10,000 seeds, INL | 0.137 | 0.328 | 91 (0.91 %) |
| model, 10,000 seeds, DNL | 0.098 | 0.211 | 0 |

The model's seeds come from `make model-yield` on commit ae23f79, with a unit spread of 0.92 %
(one sigma) taken from the sign-off's eight samples. The means and spreads agree within 4 % in
INL and DNL. The two disagree in INL's tail: the transistors' worst of 64 samples, 0.206 LSB,
lies below the tenth percentile (0.217 LSB) of the worst of 64 seeds in the model, whose median
is 0.248 LSB. The model therefore reads the tail of INL a little pessimistic. The DNL's worst,
0.168 LSB, lies inside the model's range for 64 seeds (0.146 to 0.179 LSB from the tenth to the
ninetieth percentile). The cause of the INL difference was not examined.

## Simulation cost

The clocked transient benches run trapezoidal integration with a 2 ns cap on the time step: the
wake-up, sfdr and sfdr_1m decks at reltol = 2e-3, the others (burst, steps, the pair's image,
isolation, skew and power records, the model's record near 9.96 MHz) at 1e-3, and the sfdr, image,
isolation and 9.96 MHz decks also raise the charge tolerance to 1e-13 C. The held-code walk runs
trapezoidal integration at 1e-3 with a 10 ns cap, and the power deck gear at 1e-3. The short
ones (driver_check, pd_current, vhi_loop, iq_gain, iq_pd_current) keep gear at reltol = 1e-4.
doc/simulator_settings.rst compares each loosened setting with the tighter one on the same
netlist at typical and slow and, for the walk, over the mismatch samples. KLU is not used.

CPU time of the CI run of commit b40c748 (`.ci/run` on a fresh clone with an empty HOME, 93 min
of wall time on 8 cores with six simulations at a time, exit 0), from `benches/cpu_report.py`,
which `make test` runs after the sign-off. The bench times are ngspice's analysis time from each
run's logs (`rusage time`), and the totals are the user and system time of each `signoff run`,
from `/usr/bin/time`. Six runs at once on this host cost each run more CPU time than fewer would
(the CI run of commit 6748f32 found up to 60 % more with eight at once), so these figures lean
high.

| Bench | Runs | CPU s | s a run |
|---|---|---|---|
| sfdr | 3 | 2,169 | 723 |
| iq_wakeup | 3 | 1,352 | 451 |
| burst | 3 | 1,308 | 436 |
| iq_isolation (two records of 64 updates, package) | 1 | 1,301 | 1,301 |
| sfdr_1m | 1 | 1,129 | 1,129 |
| iq_power (kit-cell logic of both channels) | 1 | 1,096 | 1,096 |
| model_10m, and the model fault's rerun of it | 2 | 1,738 | 869 |
| wakeup, and the four wake-up faults' reruns of it | 15 | 1,828 | 122 |
| model (characterisation and the record near 4.88 MHz) | 1 | 852 | 852 |
| iq_image (one record of 64 updates) | 1 | 851 | 851 |
| driver_check | 3 | 809 | 270 |
| iq_skew, and the skew fault's reruns of it | 6 | 1,110 | 185 |
| linearity, mismatch and the crossed-drains fault's reruns (the walk) | 14 | 954 | 68 |
| power | 1 | 460 | 460 |
| driver_skew (driver_bank) | 3 | 390 | 130 |
| model_cells, and the unit fault's reruns of it | 6 | 381 | 64 |
| iq_gain, iq_gain_mismatch and the return-strap fault's reruns | 14 | 510 | 36 |
| steps | 3 | 211 | 70 |
| vhi_loop, and the decoupling fault's reruns of it | 9 | 243 | 27 |
| iq_pd_current, pd_current | 2 | 200 | 100 |
| matrix_drain, steering_bus, headroom and the V2 target fault's reruns | 15 | 25 | 2 |
| ngspice in all | | 18,918 | |
| `signoff run` of leesteer, leesteer_iq | | 12,715, 6,803 | |
| `signoff run` of the driver bank, the source matrix and the steering cells | | 447, 74, 68 | |

As measured here the whole sign-off took 335.1 CPU-minutes, over the budget of 220, and
signoff/pending keeps ci_cpu open. The CI run of commit 36dd372 on 8 cores, six at a time with
other runs beside, had taken 24,929 s for leesteer alone against 12,715 s here, and on a machine
of 2 cores that commit's CI stopped at its limit of 7,200 s as the pair's configuration began.
The cuts since, none of which shortens a
record, a code or a sample, are recorded in the design failures notes (section The pair's
simulation cost): the matrix's units merged one device a cell, the walk and the clocked records
at looser settings checked against tight runs, two faults aimed at shorter benches, the pair's
short-pulse fault dropped, and the longest benches started first. No CI run on 2 cores has been
made since, so whether the sign-off now ends inside 120 minutes there is not known.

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

`signoff/leesteer.toml` lists the matrix's layout and its merged extraction, so every
whole-circuit run simulates the drawn matrix with its 630 capacitors. Magic writes each unit as a
device (324 with the ring), and ngspice merges no parallel devices, so layout/merge_fingers.py
writes the units of each cell, which share all four nets, as one device, and the ring's dummies
as another: 35 devices in all. Unmerged, the drawn matrix had cost about 30 % on a ramp of the
whole macro (typical linearity deck, 537.8 s of analysis against 414.7 s with `--schematic`, on
commit ae23f79). With the merge the typical sfdr deck took 875 s against 1,075 s unmerged and the
steps deck 79.0 s against 100.8 s, with the same figures (`signoff sim` of each, merged and
unmerged side by side, on the tree of commit 36dd372). Budget a drawn block's extraction from a
whole-circuit record, and count the devices that its extraction gives.

## Switching core layout

layout/steering_cells.py and layout/driver_bank.py draw the steering cells and the switch drivers
as one column per cell at the source matrix's drain pitch: the matrix's width over 36 columns,
2.7 um, with the 34 cells in the order of the matrix's drain labels along its edge and a dummy
column at each end. Each script reads its devices' sizes from the block's netlist, so a width
changed in ip/ is drawn by `make layout`. Both use the kit's PCells one at a time.

In the steering cells each transistor is one finger with its gate running along the column. The
cascode sits at the bottom with its source on the dK pin, and the two 64/0.3 um switches share one
active strip, with V2 on the middle diffusion and each drain on an outer one. The outp and outn
buses run across the row on Metal3 between vss shields, with their pins in the middle of the row.
A narrow-finger drawing was tried first and raises the switch's threshold (design failures,
section Narrow switch fingers in the first drawing). The block is 99.8 x 78.8 um.

The driver bank stacks each cell's driver in its column: the latch band on vdd above the output
band on vhi, with sel at the top edge and swp and swn at the bottom edge, 0.72 and 1.56 um into
each column, where the steering cells take them at 0.30 and 2.40 um, so the assembly joins each
pair with a short jog. The clk pin sits at the middle of the top edge, and a Metal3 trunk of
equal length reaches the two branch gates at the centres of the halves. Each branch line runs
over the latch clock devices of its own 17 columns, so each latch's tap is short. The block is
97.2 x 55.6 um.

| Block | Port | Layer | Place |
|---|---|---|---|
| steering_cells | d0 to d33 | Metal2 | bottom edge, one column each |
| steering_cells | swp0 to swp33, swn0 to swn33 | Metal2 | top edge, 0.30 and 2.40 um into each column |
| steering_cells | outp, outn | Metal3 | middle of the row |
| steering_cells | vb2 | Metal3 | left end |
| steering_cells | vss | Metal2 | left end |
| driver_bank | sel0 to sel33 | Metal2 | top edge, one column each |
| driver_bank | clk | Metal3 | middle of the top edge |
| driver_bank | pd | Metal2 | top edge, beside the pd buffers |
| driver_bank | swp0 to swp33, swn0 to swn33 | Metal2 | bottom edge, 0.72 and 1.56 um into each column |
| driver_bank | vdd, vhi, vss | Metal1 | rails, pins at the left end |

![Steering cells](doc/steering_cells.png)

![Driver bank](doc/driver_bank.png)

Each block has its own configuration of kind analog (signoff/steering_cells.toml and
signoff/driver_bank.toml) with DRC, LVS, capacitance-only extraction at the three corners, one
row of the project's own on the block alone, and a planted layout fault:

| Check or row | steering_cells | driver_bank |
|---|---|---|
| DRC, kit's KLayout deck | no violation | no violation |
| LVS, Magic and Netgen | match | match |
| extraction, capacitance only | 1,053 fF of wiring | 1,494 fF of wiring |
| own row | bus_cap_match, abs(C_outp / C_outn - 1) at 5 MHz with every switch off: 0.0018, 0.0018 and 0.0019 % at typ, slow and fast (C_outp 1,940 fF at typ), at most 5 % | driver_skew, spread over the 34 drivers of each gate's half-vhi crossing after the falling clk edge, a unary cell on every driver: 4.01, 8.44 and 2.72 ps at typ, slow and fast, at most 20 ps |
| planted fault | drain_on_wrong_bus (one outp drain on the outn bus), caught by LVS | switch_gate_on_neighbour (swp13 drawn on cell 21's track), caught by LVS |

Magic writes every finger as a device, and ngspice evaluates each one, so layout/merge_fingers.py
writes each extraction back with one device a transistor (fingers that share all four nets, the
model and L become one device with the summed width and junctions and ng set to the finger
count). `make merged` runs `signoff extract` and the merge into build/merged/, and the whole-circuit
configuration names those netlists as the blocks' extractions, which signoff checks against the
schematic and against Magic's capacitance. The driver bank's 1,107 fingers become 526 devices and
the steering cells' 108 become 104. A 64/0.3 um device written as 34 fingers and as one merged
device gave the same drain current within 1e-8. The same merge writes the source matrix's units
of one cell as one device (its 324 devices become 35; section Source matrix layout).

## Commands

You need ngspice 45, Icarus Verilog 13 (for the logic benches and the model), Yosys with read_slang, Python 3 with NumPy and pytest,
KLayout's Python module (`$PYTHON_EXE` on this machine), GNU time, the IHP SG13G2 kit under
`$PDK_ROOT`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow),
and `signoff`, the project's sign-off command.

Run the main job, the typical whole-circuit SFDR bench (about 9 minutes of one core):

    make sfdr

Draw the source matrix, the steering cells and the driver bank (build/layout/*.gds, never
committed), then extract the two column blocks and merge their fingers (build/merged/*.spice):

    make layout
    make merged

Run the short benches and the burst at the crossings and linearity at the worst one (about
30 minutes on 8 cores, outside CI):

    make crossings

Hold every code in one DC sweep at typical, the static reference of the linearity ramp (about
one CPU-minute, outside CI):

    make held-codes

Run the eight mismatch samples of the sign-off on the linearity ramp, the reference of the
mismatch bench's walk (about 60 CPU-minutes, outside CI, runs in build/mismatch_ramp):

    make mismatch-ramp

Run the 256-code ramp with the clock running at typical, slow and fast, the reference of the walk
that the static rows read (about 25 CPU-minutes, outside CI, runs in build/linearity_ramp):

    make linearity-ramp

Run 64 mismatch samples of the walk at typical on a seed of their own (MISMATCH_SEED, default 64)
and print the worst, the mean and the count above 0.25 LSB of INL and DNL (about 95 CPU-minutes,
outside CI, runs in build/mismatch_64):

    make mismatch-64

Run the logic through the stock OpenROAD flow and print its routing and slack figures (about one
CPU-minute):

    make logic-flow

Run the model's long spectra and its INL and DNL yield (a few minutes each, outside CI, results
in build/model_targets and recorded in the datasheet):

    make model-spectra
    make model-yield

Run the pair's logic through the same flow (about one CPU-minute), and redraw the pair's two
plots from a run of its configuration (outside CI):

    make iq-logic-flow
    make iq-plots IQ_RUN=build/signoff/leesteer_iq LABEL="signoff run of leesteer_iq on COMMIT"

Redraw the datasheet's plots (doc/datasheet.md) from a sign-off run, naming the run in LABEL
(needs the packages in requirements-doc.txt, outside CI):

    make datasheet-plots RUN=build/signoff/leesteer LABEL="CI run of COMMIT, extracted array"

Run the tests (the measurement and placement tests, the logic benches and the whole sign-off of
every configuration, then the CPU report):

    make test

`make test` ends with `signoff run` of signoff/driver_bank.toml, signoff/leesteer.toml,
signoff/leesteer_iq.toml, signoff/source_matrix.toml and signoff/steering_cells.toml, and then
prints the CPU time by bench and in total. Only a run whose last line reads SIGNOFF PASS is signed off. Today the macro's run
ends in SIGNOFF OPEN, because the items listed in `signoff/pending` are open: the model's two
fitted-spur rows on the drawn core and the fault aimed at one of them, not yet attempted, the two
entries of the reference-shunt fault, which now stops the macro for good so that its bench gives
no value, and the findings settle_fs_drawn, driver_crossing and binary_gate_skew, each missed
after three recorded attempts. The list also holds ci_cpu: with the pair the whole sign-off is
over its budget of 220 CPU-minutes. CI (`.ci/run`) installs what it
needs, calls `make test` and prints `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit for each block, with the sizing reason beside each device, the single channel's core and the pair's top and core |
| layout/ | the drawing scripts of the source matrix, the steering cells and the driver bank, the scripts that plot them, and the finger merge of the extracted netlists |
| rtl/ | the decoder, register and reset synchroniser of the channel and of the pair, their Icarus benches, synthesis and the d_cosim wrappers |
| model/ | the real-number SystemVerilog model, its testbenches, the characteriser and the model benches and targets |
| flow/ | the OpenROAD flow script for the logic, its settings, constraints, track and routing set-up, and the timing report |
| benches/ | the ngspice decks of the sign-off (the held-code walk among them) and of the pair (iq_*.sp, their harness and the pair's code sources), the model's characterisation decks (benches/model), their shared harness, `make_sine.py` (the sine code sources), the crossings, held-code, mismatch-ramp and linearity-ramp configurations, the drawn blocks' own benches (matrix_drain, steering_bus, driver_skew), the held-code sweep, the square-wave load bench with its configuration, the CPU report and the mismatch samples' spread |
| measure/ | INL and DNL (from a ramp, a DC sweep or a walk of held codes), coherent SFDR, settling, wake-up, the burst margin and the pair's gain match, skew, image rejection and isolation, with `python3 -m measure.NAME --help` |
| tests/ | pytest tests of the measurement code, the model and its characteriser and the matrix placement, their input cases, and the planted faults |
| signoff/ | the sign-off configurations of the macro, the pair and the three drawn blocks, the specification's locked limits, and the open items |
| doc/ | the datasheet and its plot scripts, the design review table, the design failures met so far, the simulator-setting comparison, the plots of the three drawn blocks and the pair's two plots |
