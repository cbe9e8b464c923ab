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

This is a first cut. Every block is transistors and the logic is synthesisable SystemVerilog,
but nothing is drawn yet, so every figure below is from the schematic with estimated wire loads.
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

RESULTS_TABLE

## Commands

You need ngspice 45, Icarus Verilog 13, Yosys with read_slang, Python 3 with NumPy and pytest,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command.

Run the main job, the typical whole-circuit SFDR bench (about 30 minutes of one core):

    make sfdr

Run the tests (the measurement tests, the logic benches and the whole sign-off on 8 cores):

    make test

`make test` ends with `signoff run signoff/leesteer.toml`. Only a run whose last line reads
SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because the items listed in
`signoff/pending` (the model, the logic flow, the drawn array and the rows that need them) are
not built yet. CI (`.ci/run`) installs what it needs and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit for each block, with the sizing reason beside each device |
| rtl/ | the decoder, register and reset synchroniser, their Icarus benches, synthesis and the d_cosim wrapper |
| benches/ | the ngspice decks of the sign-off, their shared harness, and `make_sine.py`, which writes the sine code sources |
| measure/ | INL and DNL, coherent SFDR and settling, with `python3 -m measure.NAME --help` |
| tests/ | pytest tests of the measurement code, their input cases, and the planted faults |
| signoff/ | the sign-off configuration, the specification's locked limits, and the open items |
| doc/ | the design review table and the design failures met so far |
