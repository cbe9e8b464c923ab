# Leesteer datasheet

Leesteer is an 8-bit current-steering DAC hard macro on IHP SG13G2 for the I and Q baseband of a
Bluetooth transmitter. It converts a code at 50 MS/s into a differential current of 2 mA full
scale, which you take from two 50 ohm loads tied to vdd. The five most significant bits drive 31
unary cells through a thermometer decoder and the three least significant bits drive binary
cells, so the codes are built from 255 matched unit sources of 7.8125 uA. A pd pin removes all
bias, and the macro returns to mid-scale within 200 ns of its release.

The macro runs from one supply on sg13_lv MOS only. Its logic (decoder, retiming register and
reset synchroniser) is synthesisable SystemVerilog, and the analog blocks are transistors.

## Pins

| Pin | Direction | Function |
|---|---|---|
| code[7:0] | input | DAC code, sampled on the rising clk edge. Code 255 steers all current to outp, code 0 all to outn |
| clk | input | update clock, 50 MHz |
| pd | input | power-down, active high, asserted asynchronously and released through a two-flop synchroniser |
| iref | input | reference current of 62.5 uA, sourced into the pin |
| outp, outn | output | differential current outputs, each sinking current from its load |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

The code, clk and pd inputs are CMOS at vdd levels. The testbenches drive them through kit buffer
cells (sg13g2_buf_4 for clk, sg13g2_buf_1 for the others) behind 100 ohm, so they see real edges.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V (1.2 V typical) |
| Temperature | -20 to 85 C (27 C typical) |
| Update rate | 50 MS/s, clk at 50 MHz with a 50 % duty cycle |
| Reference current | 62.5 uA into iref, 2 Mohm and 1 pF across the source |
| Load on each output | 50 ohm rsil (w = 2 um, l = 13.1 um) to vdd, and 2 pF cap_cmim (36.5 um square) to vss |
| Full-scale output | 2 mA differential, about 100 mV across each load |

The results below hold for these conditions. Other duty cycles, reference impedances and loads
have not been simulated.

## Using the macro

### Clock and code timing

The logic's register samples the code on the rising clk edge. Each switch driver is a latch that
is open while clk is low, so the new code reaches all current cells at once on the following
falling clk edge. The latency is therefore one and a half clock periods plus the driver delay to
the switch-gate crossing, 887 ps at typical, 1461 ps at slow and 627 ps at fast, counted from the
falling edge at the clk pin (the driver_check bench in the CI run of b40c748). The output passes
its midpoint later, most on full-scale steps.

Change the code on the falling clk edge, as the testbenches do. The logic was placed and routed
by the stock OpenROAD flow with the code arriving up to 0.2 ns after the falling edge, and it
has 8.874 ns of setup slack at the slow Liberty corner and 9.360 ns at the fast one from the code
pins to the register, with a 5 % derate (the logic_flow bench in the CI run of 8628e60). Inside the macro the drivers' latch closes 94.7 ps
(fast) to 246.3 ps (slow) before the register's new selects reach it (driver_check, CI run of
b40c748).

Every code step settles to 0.5 LSB within 10.53 ns of the falling clk edge at typical, 10.66 ns
at slow and 10.64 ns at fast, inside the 20 ns period (the steps bench in the CI run of b40c748).
The step itself settles much sooner, and the glitch that follows the next rising clk edge
(Limitations) sets these figures.

![Full-scale steps](step.png)

*Differential output over three full-scale steps (code 0 to 255 and back) and the step to
mid-scale at 210 ns, with the error against the level that the run holds at each code and its
0.5 LSB band. From the steps bench at typical in the CI run of 8628e60, extracted array (the
other blocks as schematics). It shows the switching core before it was drawn, which has no such
glitch.*

### Power-down and wake-up

Assert pd to remove all bias currents. pd also resets the logic's register to code 0, holds the
driver latches open and pulls all switch gates low. With the clock stopped and the
reference switched off, the macro then draws 7.82 uA at the fast corner (1.32 V, 85 C). You
may leave the reference on in power-down. The pin is then shunted to vss and stays at 10 to
12 mV, and your source's 62.5 uA flows through the shunt.

Keep clk running when you release pd, because the release passes through a two-flop synchroniser.
Until the synchroniser lets go, the register holds code 0, so the current that comes up flows to
outn. The currents through both loads are within 1 LSB of the level that they hold while running
at code 128 101.9 ns after the release at typical, 153.4 ns at slow and 110.2 ns at fast. These
times are for a release just after a rising clk edge, which makes the synchroniser wait the
longest. The current at each output pin also carries a short spike at each rising clk edge, which
the filter capacitance takes, so read the wake-up on the load current. A pd of any length gives
the whole precharge: after a 40 ns pulse on a running macro the load currents are back within
1 LSB of their level before the pulse after 75.1 ns at typical, 86.1 ns at slow and 109.2 ns at
fast, and pulses of 1, 2, 5, 15 and 100 ns took at most 119.9 ns at any of the three corners. The
precharge pulse after a release is timed by a copy of iref and lasts about 56 ns at every corner.
The long power-down and the 40 ns pulse come from the CI run of commit b40c748, the other pulses
from copies of the wakeup bench on the tree of commit 36dd372 (the matrix's units simulated apart,
reltol 1e-3), and the plot below comes from an older circuit
whose wake-up was slower.

![Wake-up](wakeup.png)

*Both outputs at code 128 after pd is released at 101 ns and after a 40 ns pd pulse from 541 to
581 ns, with each output's 1 LSB band (7.8125 uA) around the level that the macro holds from
460 to 540 ns (hatched). Grey spans are pd high. The short marks every 20 ns come from the rising
clk edges. From the wakeup bench at typical in the CI run of 8628e60, extracted array (the other
blocks as schematics).*

### Reference current

Source 62.5 uA into iref from a current source tied to vdd. The pin sits near 0.62 V while the
macro runs (0.618 V at typical, 0.627 V at slow, 0.619 V at fast), so your source needs at least
0.45 V across it at the lowest supply. The full-scale current is nominally 255/8 times iref
(1.99 mA), and 2.04 mA was measured at typical. The testbenches give the source 2 Mohm and 1 pF
in parallel.

### Loads

Each output sinks current from its own 50 ohm load to vdd, with 2 pF to vss for the filter that
follows. At full scale 2 mA flows through one load, so that output sits about 100 mV below vdd.
No other load has been simulated. A larger load resistance lowers the outputs and takes headroom
from the current switches.

### Supply

The macro takes 3.26 mW at typical with a full-scale sine near 5 MHz: 2.45 mW for the outputs,
0.74 mW for bias (which also feeds the switch gates), 0.06 mW for the logic and 0.02 mW for the
drivers' own supply (the power bench in the CI run of b40c748). It has one vdd and one vss, shared by the logic and the analog blocks.

## Main curves

![INL and DNL](inl_dnl.png)

*Endpoint-fit INL and DNL of each code without mismatch at typical, slow and fast, sampled just
before each switching edge of a ramp at 50 MS/s. From the linearity bench in the CI run of
8628e60, extracted array (the other blocks as schematics).*

![Output spectrum near 5 MHz](spectrum_5m.png)

*Spectrum of the differential output for a full-scale sine at 4.88 MHz (25 cycles in 256
updates), averaged over 32 points per update so that glitches and settling count, from DC to
25 MHz with the DC bin left out. The dashed line marks the largest spur. From the sfdr bench at
typical in the CI run of 8628e60, extracted array (the other blocks as schematics).*

### The model

model/leesteer_model.sv is a real-number SystemVerilog model of the macro for system simulation.
Instantiate leesteer_model with the pins clk, pd and code[7:0]. Its real outputs ioutp and ioutn
are the currents in amperes drawn through the outp and outn loads. It reads its parameters at
time 0 from the file given by `+params=FILE`. Make that file for the corner you want with
`signoff sim signoff/leesteer.toml model_cells --corner CORNER`, which writes model_params.txt
in the run folder from block simulations of that corner. The model holds each cell's current and
output conductance against the 50 ohm loads, the clock-to-output delay, the output's settling and
the droop of the switch-gate level, and it runs the logic's own RTL. It gives no wake-up
transient, so its outputs carry current as soon as the logic's synchroniser lets go.

The model's INL over the 256-code ramp is 0.045, 0.054 and 0.035 LSB at typical, slow and fast
(model_cells in the CI run of 8628e60), against 0.042, 0.058 and 0.036 LSB on the transistors.
On the 4.88 MHz record at typical its SFDR is 64.187 dBc against 64.199 dBc on the transistors,
and with the ideal codes fitted out its largest spur is 88.72 dBc against 88.61 dBc. On the
9.96 MHz record the figures are 63.952 against 63.954 dBc and 78.89 against 76.96 dBc, each
fitted-out spur the third harmonic.

Long records of 4,096 updates from the model, with each corner's parameters (`make
model-spectra` on commit af59c55, parameters from `signoff sim ... model_cells` of the same
commit):

| Frequency (MHz) | SFDR typ / slow / fast (dBc) | 8-bit floor of the record (dBc) | Fitted-out spur typ / slow / fast (dBc) |
|---|---|---|---|
| 1.01 | 68.36 / 68.35 / 68.37 | 68.40 | 90.9 / 89.3 / 92.8 |
| 4.99 | 68.69 / 68.69 / 68.68 | 68.67 | 84.5 / 84.9 / 83.8 |
| 10.00 | 68.28 / 68.27 / 68.29 | 68.30 | 75.9 / 75.1 / 78.0 |
| 15.00 | 66.99 / 66.98 / 67.00 | 67.03 | 73.6 / 73.0 / 75.8 |
| 20.01 | 65.72 / 65.71 / 65.73 | 65.76 | 71.3 / 71.3 / 76.9 |
| 24.40 | 64.35 / 64.33 / 64.35 | 64.38 | 74.7 / 74.2 / 82.0 |

Every record holds the specification's 48 dBc, and none failed. The SFDR lies within 0.06 dB of
the ideal 8-bit floor of its record, so the quantiser sets it. From 5 MHz up the largest spur with
the ideal codes fitted out is the third harmonic (aliased above 8.3 MHz). It comes from the ring
of vhi after each update and the rate at which the switches' source nodes follow it, and it grows
with frequency because more cells toggle at each update.

Near 10 MHz the model was checked against the transistors at every corner on a 256-update record
of 51 cycles (9.96 MHz). With the ideal codes fitted out the model gave 78.89, 78.07 and 80.77 dBc
against 76.96, 77.01 and 77.64 dBc on the transistors at typical, slow and fast (the CI run of
8628e60 at typical, `make model-corners` on commit ae23f79 at slow and fast, extracted array).
At fast the two lie 3.14 dB apart, so the target exits non-zero there, while the sign-off holds
this row at typical only. Every record ran at its corner's supply. The other frequencies of the
table are the model's alone, with no transistor check, and the long records predate the servo
without the low-pass of commit 4e23e80.

Near 10 MHz the model reads the circuit's own spurs optimistic, by about 2 dB at typical. With the ideal
codes fitted out it was 1.93 dB cleaner than the transistors on the 9.96 MHz record (78.89 against
76.96 dBc, row model_spur_agreement_10m in the CI runs of 8628e60 and 4cd649c), and case G4 of the design review found
2.31 and 2.33 dB of the same sign on two records between 8 and 12 MHz (its runs, which were not
repeated here). Its SFDR agrees within 0.04 dB on those records, because the quantiser's floor
sets it there.

Over 10,000 seeds at typical (`make model-yield` on commit ae23f79) every seed met both of the
specification's mismatch limits, so the model's yield is 100 % for INL at most 1.0 LSB and DNL at
most 0.5 LSB. The unit spread, 0.92 % (one sigma), comes from the eight fixed-seed mismatch
samples' cell currents, with each sample's common gain taken out.

The 64 mismatch samples of the walk at typical on seed 64 (`make mismatch-64` on the working tree that became
commit ae23f79, extracted matrix, the other blocks as schematics) give an INL with a mean of
0.134 LSB and a worst sample of 0.206 LSB, and a DNL with a mean of 0.095 LSB and a worst sample
of 0.168 LSB. No sample exceeds 0.25 LSB in either. The run took 95.6 CPU-minutes (24 min 32 s
with four samples at a time).

| INL and DNL over samples or seeds, typical | Mean (LSB) | Worst (LSB) | Above 0.25 LSB |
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

![Model INL and DNL over seeds](model_yield.png)

*Histograms of the model's INL and DNL over 10,000 seeds at typical, each unit drawn with the
spread taken from the eight mismatch samples' cell currents. From `make model-yield` on commit
0579100, model.*

![Source matrix](source_matrix.png)

*The source matrix as drawn: 255 unit sources, one spare and a ring of dummies in
common-centroid order, 97.3 um by 110.0 um. Drawn layout from layout/source_matrix.py, plotted
from its GDS by layout/plot_source_matrix.py (no simulation).*

## Results

The figures below come from the CI run of commit b40c748 (`signoff run signoff/leesteer.toml`),
which ended in SIGNOFF OPEN with 36 of 38 spec items met and 7 of 10 planted faults caught (the
other three are pending: the one aimed at an open row and both entries of the reference-shunt
fault, whose bench gives no value). The two items missed
are the model's fitted-spur agreement rows (Limitations). Corners are typical (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, -20 C, passives worst case) and fast (ff, 1.32 V, 85 C, passives best case). The
Crossings column gives the rows that the same run also holds at 85 C on the slow process
(ss, 1.08 V) and at 1.08 V on the fast process (ff, 85 C). The other end of the slow crossing,
-20 C, is the slow corner itself.

In the Source column, *drawn core* is the whole macro with the source matrix, the steering cells
and the driver bank simulated from their extracted netlists (capacitance only) and bias_gen and
power_down as schematics, and *schematic* is a one-cell bench built from schematics alone.
*Model* is the real-number model with its parameters from the same run's block simulations of
that corner. signoff's own table marks all transistor rows "met on the schematic", because
bias_gen and power_down are schematics.

| Row | Limit | Typical | Slow | Fast | Crossings | Source | Run |
|---|---|---|---|---|---|---|---|
| full_scale_typ (mA) | 1.9 to 2.1 | 2.039 | | | | drawn core, held-code walk | CI, b40c748 |
| full_scale (mA) | 1.8 to 2.2 | 2.039 | 1.967 | 2.103 | | drawn core, held-code walk | CI, b40c748 |
| monotonic, smallest step (LSB) | at least 0 | 0.992 | 0.989 | 0.995 | | drawn core, held-code walk | CI, b40c748 |
| settle, worst code step to 0.5 LSB (ns) | at most 20 | 10.53 | 10.66 | 10.64 | | drawn core | CI, b40c748 |
| sfdr_5m, SFDR at 4.88 MHz (dBc) | at least 48 | 62.50 | 62.50 | 62.63 | | drawn core | CI, b40c748 |
| inl, without mismatch (LSB) | at most 0.5 | 0.035 | 0.044 | 0.026 | | drawn core, held-code walk | CI, b40c748 |
| inl_mismatch, worst of 8 seeds, held-code walk (LSB) | at most 1.0 | 0.130 (sample 2) | | | | drawn core | CI, b40c748 |
| dnl_mismatch, worst of 8 seeds, held-code walk (LSB) | at most 0.5 | 0.106 (sample 1) | | | | drawn core | CI, b40c748 |
| wakeup, pd release to 1 LSB of the running level, load currents (ns) | at most 200 | 101.9 | 153.4 | 110.2 | | drawn core | CI, b40c748 |
| pd_current (uA) | at most 10, at fast | | | 7.82 | | drawn core | CI, b40c748 |
| power, full-scale sine (mW) | at most 7, at typical | 3.26 | | | | drawn core | CI, b40c748 |
| vhi_stability, phase margin (deg) | at least 45 | 56.1 | 59.6 | 61.4 | 66.3 (ss), 66.8 (ff) | drawn core | CI, b40c748 |
| model_agreement, SFDR against transistors (dB) | at most 3, at typical | 1.72 | | | | model and drawn core | CI, b40c748 |
| logic_bench, failures | 0 | 0 | | | | RTL and the model's core in Icarus | CI, b40c748 |
| logic_reset, unknown outputs | 0 | 0 | | | | RTL in Icarus | CI, b40c748 |
| logic_slack_slow, logic_slack_fast (ns) | at least 0 | 0.296 (slow Liberty), 0.124 (fast Liberty) | | | | routed logic, extracted wires | CI, b40c748 |
| logic_routing, violations | 0 | 0 | | | | routed logic | CI, b40c748 |
| sfdr_1m, SFDR at 0.98 MHz, stretch (dBc) | at least 60 | 63.42 | | | | drawn core | CI, b40c748 |
| settle_fs, full-scale step to 0.5 LSB, stretch (ns) | at most 5 | 10.53, missed | 10.66, missed | 10.64, missed | | drawn core | CI, b40c748 |
| iref_pin_in_pd (mV) | at most 1080 | 10.0 | 11.9 | 10.2 | | drawn core | CI, b40c748 |
| wakeup_after_pulse, after a 40 ns pd (ns) | at most 200 | 75.1 | 86.1 | 109.2 | | drawn core | CI, b40c748 |
| source_saturation, margin (mV) | at least 50 | 60.1 | 58.7 | 61.9 | 60.5 (ss), 56.0 (ff) | schematic | CI, b40c748 |
| cascode_saturation, margin (mV) | at least 50 | 66.2 | 57.4 | 75.9 | 66.7 (ss), 68.6 (ff) | schematic | CI, b40c748 |
| cascode_saturation_burst, margin before each edge (mV) | at least 50 | 72.3 | 64.4 | 82.0 | | drawn core | CI, b40c748 |
| vhi_pass_saturation, margin with 170 uA (mV) | at least 0 | 242.4 | 124.2 | 346.6 | 11.9 (ss), 114.5 (ff) | drawn core | CI, b40c748 |
| driver_skew, pair crossings (ps) | at most 20 | 7.1 | 12.8 | 5.9 | | drawn core | CI, b40c748 |
| driver_hold (ps) | at least 20 | 142.7 | 246.3 | 94.7 | | drawn core | CI, b40c748 |
| driver_pd_gates (mV) | at most 10 | 0.36 | 0.27 | 0.53 | | drawn core | CI, b40c748 |
| model_inl, the model's INL over the ramp (LSB) | at most 0.5 | 0.041 | 0.050 | 0.031 | | model | CI, b40c748 |
| model_spur_agreement, fitted-out spur near 4.88 MHz (dB) | at most 3, at typical | 16.25, open | | | | model and drawn core | CI, b40c748 |
| model_spur_agreement_10m, fitted-out spur near 9.96 MHz (dB) | at most 3, at typical | 9.13, open | | | | model and drawn core | CI, b40c748 |

The headroom and vhi_loop benches load vhi with 170 uA, above the 127 to 147 uA that the drivers
draw for a full-scale square wave at 25 MHz on the drawn core. The mismatch rows are eight samples
with fixed seeds at typical, untrimmed, in which each cell of the drawn matrix (its units merged
into one device, with the spread of their summed area) and each merged transistor takes its own
draw. Each sample holds 36 codes with the clock stopped and builds every other code from
them, and the linearity rows at every corner read the same walk. The wake-up, step and burst
figures at the crossings come from `make crossings`, outside CI, and the Crossings section of the
README lists them.

In the model and model_10m benches the transistors gave an SFDR of 62.50 dBc and the model
64.22 dBc near 4.88 MHz, and 63.49 and 64.01 dBc near 9.96 MHz. With the ideal codes fitted out,
the transistors' largest spur was 66.8 dBc near 4.88 MHz and 67.1 dBc near 9.96 MHz, against
83.0 and 76.2 dBc in the model.

## I/Q pair

leesteer_iq holds an I and a Q channel on one shared reference, one power-down and one logic
block. Each channel behaves as the single channel does, with its own outputs and 50 ohm loads.
Drive twos high to give both codes in two's complement, as a baseband does (0x80 is -128, full
scale on outn; 0x00 is mid-scale), or low for offset binary. Change twos only while pd is
asserted. Both channels leave power-down on the same clock edge.

| Figure | Condition | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| Gain match abs(FS_I / FS_Q - 1) | swings D(255) - D(0), offset binary, no mismatch | at most 0.3 % | under 1e-9 % | under 1e-9 % | under 1e-9 % |
| Gain match, worst of 8 mismatch samples | the same, at typical | at most 0.3 % | 0.138 % | | |
| I/Q skew | midpoint crossings of common full-scale steps, two's complement | at most 10 ps | under 0.01 ps | under 0.01 ps | under 0.01 ps |
| Image rejection | cosine on I, sine on Q, 5.47 MHz, two's complement | at least 55 dB | 123.8 dB | | |
| Isolation, Q at 255 | I at full scale near 5.47 MHz, shared package, offset binary | at least 75 dBc | 112.7 dBc | | |
| Isolation, Q at 128 | the same | at least 75 dBc | 157.9 dBc | | |
| Wake-up, both channels | pd release to the current through every load within 1 LSB, two's complement 0x00 | at most 200 ns | 109.6 ns | 156.3 ns | 103.4 ns |
| Wake-up after a 40 ns pd pulse | the same band | at most 200 ns | 101.5 ns | 103.5 ns | 109.5 ns |
| Wake-up after a 15 ns pd pulse | the same band, released 0.3 ns after a rising clk edge | at most 200 ns | 116.1 ns | 113.5 ns | 124.2 ns |
| Power-down current | clock stopped, reference off | at most 20 uA | | | 15.35 uA |
| Power | full-scale cosine and sine, logic as kit cells | at most 14 mW | 6.45 mW | | |

The two channels' netlists, clock routes and vss returns are alike until the pair is drawn, so
without mismatch the channels agree to within the simulator's resolution: the gain match, skew
and image rejection at the corners show what the two channels share, not what a drawing adds.
The mismatch samples give the random part of the gain match. The wake-up figures hold for a pd of
any length: pulses of 1, 2, 5, 8, 25 and 100 ns woke the pair in at most 139.9 ns at any of the
three corners (copies of the wake-up bench on the tree of commit 36dd372). The figures in the
table come from `signoff run signoff/leesteer_iq.toml` in the CI run of commit b40c748, with the
switching core extracted and the reference, servos and power-down as schematics.

![I/Q spectrum](iq_spectrum.png)

*Complex spectrum of I + jQ with a cosine on I and a sine on Q of 7 cycles in 64 updates
(5.47 MHz), two's complement, with the wanted tone and its image marked. From the signoff run of leesteer_iq on the tree of commit 0ddf61a, extracted switching core.*

![I/Q gain match](iq_gain_match.png)

*Gain match 100 (FS_I / FS_Q - 1) of the eight mismatch samples at typical and of the three
corners, against the 0.3 % limit, from codes 0 and 255 held with the clock stopped. From the signoff run of leesteer_iq on the tree of commit 0ddf61a, extracted switching core.*

Ports are the single channel's with a suffix for each channel (code_i, code_q, outp_i, outn_i,
outp_q, outn_q), plus twos. The pair's wake-up at the crossings of supply and temperature is in
the README's Crossings section. The gain trim is not built.

## Limitations

- A glitch of about 0.54 LSB follows every rising clk edge that moves the selects, 10 ns after
  the output update. The select tracks of the drawn driver bank run beside the latch nodes and
  kick the held latches. It sets settle and settle_fs (10.5 to 10.7 ns, where the schematic core
  settles in 2.5 ns or less) and is the likely cause of the circuit's own spur at 66.8 dBc near
  4.88 MHz with the ideal codes fitted out. SFDR stays at 62.49 dBc, above the 48 dBc limit.
- The model's coupling terms were fitted on the former switching core, so with the ideal codes
  fitted out it reads the drawn core's own spurs 15.8 dB (near 4.88 MHz) and 8.8 dB (near
  9.96 MHz) too clean. Its SFDR agrees within 1.7 dB. Treat its long spectra as optimistic until
  it is refitted.
- The switch gates cross at 0.64 to 0.84 of vhi, so both switches of a cell are nearly off at the
  crossing and the cell's common-source node dips on each switching. Higher crossings were
  reached in recorded attempts but not adopted (design failures notes).
- Binary cells 0 and 1 carry an eighth and a quarter of the unary current through the same
  switch, so their switch gates cross half of vhi up to 22 ps early (rising) and 24 ps late
  (falling) at slow. Their pair crossings stay within 13.8 ps of the unary cells'.
- The model gives no wake-up transient. Its bias returns at once when pd falls.

The plots of the Main curves section were drawn from the CI runs named in their captions, on the
schematic steering cells and drivers, and were not redrawn for the drawn core.

## Regenerating the plots

The plots are drawn by doc/plot_datasheet.py from the waveforms of a sign-off run. It needs the
packages in requirements-doc.txt. Name the run in LABEL, and give the model's yield file in YIELD
with its run in YIELD_LABEL to add the yield histograms:

    make datasheet-plots RUN=build/signoff/leesteer LABEL="CI run of COMMIT, extracted array"

The pair's two plots are drawn by doc/plot_iq.py from a run of signoff/leesteer_iq.toml:

    make iq-plots IQ_RUN=build/signoff/leesteer_iq LABEL="signoff run of leesteer_iq on COMMIT"
