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
falling clk edge. The latency is therefore one and a half clock periods plus the driver delay,
which is 535 ps at typical, 825 ps at slow and 398 ps at fast, counted from the falling edge at
the clk pin.

Change the code on the falling clk edge, as the testbenches do. This gives the register 10 ns of
setup and 10 ns of hold. The register's own setup and hold times come from the logic flow, which is
not yet available, so no tighter figure can be given. Inside the macro the drivers' latch closes
101.9 ps (fast) to 278.1 ps (slow) before the register's new selects reach it.

The full-scale steps and the steps across mid-scale settle to 0.5 LSB within 1.97 ns of the
falling clk edge at each corner, well inside the 20 ns period.

![Full-scale steps](step.png)

*Differential output over three full-scale steps (code 0 to 255 and back) and the step to
mid-scale at 210 ns, with the error against each settled value and its 0.5 LSB band. From the
steps bench at typical in the CI run of 43812e6, extracted array (the other blocks as
schematics).*

### Power-down and wake-up

Assert pd to remove all bias currents. pd also resets the logic's register to code 0, holds the
driver latches open and pulls all switch gates low. With the clock stopped and the
reference switched off, the macro then draws 5.73 uA at the fast corner (1.32 V, 85 C). You
may leave the reference on in power-down. The pin is then shunted to vss and stays at 10 to
12 mV, and your source's 62.5 uA flows through the shunt.

Keep clk running when you release pd, because the release passes through a two-flop synchroniser.
Until the synchroniser lets go, the register holds code 0, so the current that comes up flows to
outn. Both outputs are within 1 LSB of their mid-scale values 159.3 ns after the release at
typical, 161.9 ns at slow and 181.4 ns at fast. These times are for a release just after a
rising clk edge, which makes the synchroniser wait the longest.

![Wake-up](wakeup.png)

*Both outputs at code 128 after pd is released at 101 ns, with each output's 1 LSB band
(7.8125 uA) around its settled value. The short marks every 20 ns come from the rising clk edges.
From the wakeup bench at typical in the CI run of 43812e6, extracted array (the other blocks as
schematics).*

### Reference current

Source 62.5 uA into iref from a current source tied to vdd. The pin sits near 0.62 V while the
macro runs (0.618 V at typical, 0.627 V at slow, 0.619 V at fast), so your source needs at least
0.45 V across it at the lowest supply. The full-scale current is nominally 255/8 times iref
(1.99 mA), and 2.03 mA was measured at typical. The testbenches give the source 2 Mohm and 1 pF
in parallel.

### Loads

Each output sinks current from its own 50 ohm load to vdd, with 2 pF to vss for the filter that
follows. At full scale 2 mA flows through one load, so that output sits about 100 mV below vdd.
No other load has been simulated. A larger load resistance lowers the outputs and takes headroom
from the current switches.

### Supply

The macro takes 3.18 mW at typical with a full-scale sine near 5 MHz: 2.44 mW for the outputs,
0.68 mW for bias (which also feeds the switch gates), 0.05 mW for the logic and 0.01 mW for the
drivers' own supply. It has one vdd and one vss, shared by the logic and the analog blocks.

## Main curves

![INL and DNL](inl_dnl.png)

*Endpoint-fit INL and DNL of each code without mismatch at typical, slow and fast, sampled just
before each switching edge of a ramp at 50 MS/s. From the linearity bench in the CI run of
43812e6, extracted array (the other blocks as schematics).*

![Output spectrum near 5 MHz](spectrum_5m.png)

*Spectrum of the differential output for a full-scale sine at 4.88 MHz (25 cycles in 256
updates), averaged over 32 points per update so that glitches and settling count, from DC to
25 MHz with the DC bin left out. The dashed line marks the largest spur. From the sfdr bench at
typical in the CI run of 43812e6, extracted array (the other blocks as schematics).*

The behavioural model is not yet available, so this datasheet does not yet show the model's INL
and DNL at each corner, its SFDR and its agreement with the transistors, its mismatch yield over
many seeds (model_yield.png) or its long spectra.

![Source matrix](source_matrix.png)

*The source matrix as drawn: 255 unit sources, one spare and a ring of dummies in
common-centroid order, 97.3 um by 110.0 um. Drawn layout from layout/source_matrix.py, plotted
from its GDS by layout/plot_source_matrix.py (no simulation).*

## Results

The figures below come from the CI run of commit 43812e6 (`signoff run signoff/leesteer.toml`),
which ended in SIGNOFF OPEN with 28 of 33 rows met and both planted faults caught. Corners are
typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives worst case) and fast (ff, 1.32 V,
85 C, passives best case). The Crossings column gives the rows that the same run also holds at
85 C on the slow process (ss, 1.08 V) and at 1.08 V on the fast process (ff, 85 C). The other end
of the slow crossing, -20 C, is the slow corner itself.

In the Source column, *extracted array* is the whole macro with the drawn source matrix simulated
from its extracted netlist (capacitance only) and every other block as a schematic, and
*schematic* is a one-cell bench built from schematics alone. signoff's own table marks all
transistor rows "met on the schematic", because the blocks other than the matrix are schematics.

| Row | Limit | Typical | Slow | Fast | Crossings | Source | Run |
|---|---|---|---|---|---|---|---|
| full_scale_typ (mA) | 1.9 to 2.1 | 2.029 | | | | extracted array | CI, 43812e6 |
| full_scale (mA) | 1.8 to 2.2 | 2.029 | 1.968 | 2.084 | | extracted array | CI, 43812e6 |
| monotonic, smallest step (LSB) | at least 0 | 0.983 | 0.980 | 0.988 | | extracted array | CI, 43812e6 |
| settle, worst code step to 0.5 LSB (ns) | at most 20 | 1.62 | 1.97 | 1.41 | | extracted array | CI, 43812e6 |
| sfdr_5m, SFDR at 4.88 MHz (dBc) | at least 48 | 64.20 | 64.15 | 64.25 | | extracted array | CI, 43812e6 |
| inl, without mismatch (LSB) | at most 0.5 | 0.048 | 0.058 | 0.039 | | extracted array | CI, 43812e6 |
| inl_mismatch, worst of 8 seeds (LSB) | at most 1.0 | 0.151 (sample 3) | | | | extracted array | CI, 43812e6 |
| dnl_mismatch, worst of 8 seeds (LSB) | at most 0.5 | 0.131 (sample 7) | | | | extracted array | CI, 43812e6 |
| wakeup, pd release to 1 LSB (ns) | at most 200 | 159.3 | 161.9 | 181.4 | | extracted array | CI, 43812e6 |
| pd_current (uA) | at most 10, at fast | | | 5.73 | | extracted array | CI, 43812e6 |
| power, full-scale sine (mW) | at most 7, at typical | 3.18 | | | | extracted array | CI, 43812e6 |
| vhi_stability, phase margin (deg) | at least 45 | 61.7 | 67.8 | 59.4 | 120.2 (ss), 66.3 (ff) | schematic | CI, 43812e6 |
| model_agreement, SFDR against transistors (dB) | at most 3, at typical | not measured | | | | model | none yet |
| logic_bench, failures | 0 | 0 | | | | RTL in Icarus | CI, 43812e6 |
| logic_reset, unknown outputs | 0 | 0 | | | | RTL in Icarus | CI, 43812e6 |
| logic_slack_slow, logic_slack_fast (ns) | at least 0 | not measured | | | | logic flow | none yet |
| logic_routing, violations | 0 | not measured | | | | logic flow | none yet |
| sfdr_1m, SFDR at 0.98 MHz, stretch (dBc) | at least 60 | 63.47 | | | | extracted array | CI, 43812e6 |
| settle_fs, full-scale step to 0.5 LSB, stretch (ns) | at most 5 | 1.62 | 1.97 | 1.41 | | extracted array | CI, 43812e6 |
| iref_pin_in_pd (mV) | at most 1080 | 10.0 | 11.9 | 10.2 | | extracted array | CI, 43812e6 |
| source_saturation, margin (mV) | at least 50 | 62.7 | 62.6 | 63.8 | 65.1 (ss), 59.3 (ff) | schematic | CI, 43812e6 |
| cascode_saturation, margin (mV) | at least 50 | 62.2 | 55.0 | 69.5 | 52.9 (ss), 61.4 (ff) | schematic | CI, 43812e6 |
| vhi_pass_saturation, margin (mV) | at least 0 | 144.0 | 29.8 | 242.3 | -96.8 (ss, missed), 7.4 (ff) | schematic | CI, 43812e6 |
| driver_skew (ps) | at most 20 | 1.6 | 6.5 | 8.1 | | extracted array | CI, 43812e6 |
| driver_hold (ps) | at least 20 | 157.0 | 278.1 | 101.9 | | extracted array | CI, 43812e6 |
| driver_pd_gates (mV) | at most 10 | 0.07 | 0.03 | 0.19 | | extracted array | CI, 43812e6 |

The mismatch rows are eight samples with fixed seeds at typical, untrimmed, in which each of the
255 drawn units takes its own draw. The wake-up, step and linearity figures at the crossings come
from `make crossings`, outside CI, and the Crossings section of the README lists them. The slowest
wake-up there is 187.1 ns at ff, 1.08 V, 85 C.

The logic flow is not yet available, so the logic's slack at the slow and fast Liberty corners and
its routing result are not given here.

## Limitations

- At ss, 1.08 V, 85 C the pass device of the switch-gate regulator (vhi) sits 96.8 mV into its
  linear region, so vhi_pass_saturation stays open there. `make crossings` shows the loop still
  regulating with about 4 dB of DC gain (commit c0540b6, schematic) and an INL of 0.045 LSB at
  that crossing (commit 43812e6, extracted array), and both saturation margins of the array hold.
- The regulator was sized for the switching current of a full-scale sine near 5 MHz (19 uA). A
  full-scale square wave at 25 MHz draws an estimated 64 uA, which lowers the cascode margin to
  44.1 mV at slow and 40.0 mV at ss, 1.08 V, 85 C against the 50 mV budget (scratch headroom runs
  with 65 uA on vhi, schematic).
- Every rising clk edge moves both outputs together by a few uA for about 150 ps. At code 128 it
  is +1.2 uA then -1.4 uA at typical (wakeup bench, CI run of 43812e6, extracted array), which
  makes the marks on the wake-up plot. Scratch runs of the whole macro with an earlier version of
  the driver gave 3.4 uA at fast.

## Regenerating the plots

The plots are drawn by doc/plot_datasheet.py from the waveforms of a sign-off run. It needs the
packages in requirements-doc.txt. Name the run in LABEL, and give the model's yield file in YIELD
with its run in YIELD_LABEL to add the yield histograms:

    make datasheet-plots RUN=build/signoff/leesteer LABEL="CI run of COMMIT, extracted array"
