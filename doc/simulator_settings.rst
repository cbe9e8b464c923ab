Simulator settings
==================

The long transient benches (linearity, sfdr, sfdr_1m, steps, wakeup and power) run with
trapezoidal integration at reltol = 1e-3 and a 2 ns cap on the time step
(``.options method=trap reltol=1e-3`` and ``tran 0.5n TSTOP 0 2n``). The first cut ran them with
gear at reltol = 1e-4 and the 0.5 ns cap that the print step sets. The short benches (headroom,
vhi_loop, pd_current, driver_check) keep gear at reltol = 1e-4, because they cost little. KLU is
not used, because it failed the operating point of mismatch samples on this circuit.

Comparison
----------

Both settings were run on the same netlist, the first cut (master-slave drivers, schematic
source matrix with estimated wire loads), with ``signoff sim`` from scratch copies of the decks
that differ only in the two lines above. Linearity ran at typical and slow and over the eight
fixed-seed mismatch samples of the inl_mismatch row (``--corner typ,slow --samples 8``). The
short benches ran at typical and slow, and their tight figures are those of the first cut's CI
run, which used the tight setting on the same netlist.

.. list-table:: linearity, tight against loose (LSB, mA)
   :header-rows: 1

   * - Run
     - inl, tight
     - inl, loose
     - dnl, tight
     - dnl, loose
     - step_min, tight
     - step_min, loose
     - full scale, tight
     - full scale, loose
   * - typ
     - 0.06786
     - 0.06805
     - 0.06930
     - 0.06945
     - 0.96010
     - 0.95988
     - 2.03056
     - 2.03056
   * - slow
     - 0.07865
     - 0.07877
     - 0.08045
     - 0.08060
     - 0.95673
     - 0.95650
     - 1.96881
     - 1.96882
   * - sample 1
     - 0.14369
     - 0.14378
     - 0.11036
     - 0.11031
     - 0.95929
     - 0.95930
     - 2.01961
     - 2.01961
   * - sample 2
     - 0.13762
     - 0.13767
     - 0.12954
     - 0.12974
     - 0.96286
     - 0.96269
     - 2.02987
     - 2.02987
   * - sample 3
     - 0.14399
     - 0.14400
     - 0.07670
     - 0.07678
     - 0.96007
     - 0.95993
     - 2.04276
     - 2.04277
   * - sample 4
     - 0.15696
     - 0.15685
     - 0.08916
     - 0.08924
     - 0.95070
     - 0.95057
     - 2.02398
     - 2.02398
   * - sample 5
     - not run
     - no operating point
     - not run
     - no operating point
     - not run
     - no operating point
     - not run
     - no operating point
   * - sample 6
     - not run
     - 0.13629
     - not run
     - 0.10922
     - not run
     - 0.96122
     - not run
     - 2.02206
   * - sample 7
     - not run
     - 0.12417
     - not run
     - 0.12591
     - not run
     - 0.95602
     - not run
     - 2.03879
   * - sample 8
     - not run
     - 0.11805
     - not run
     - 0.12387
     - not run
     - 0.95934
     - not run
     - 2.01960

The tight runs of samples 5 to 8 were stopped unfinished to free the machine for the sign-off
run, so four of the eight samples were compared in full. The worst of the eight loose samples
(inl 0.157 LSB in sample 4, dnl 0.130 LSB in sample 2) equals the worst that the first cut's CI
run gave with the tight setting (0.157 and 0.130 LSB).

.. list-table:: short benches, tight (first cut's CI run) against loose
   :header-rows: 1

   * - Figure
     - typ, tight
     - typ, loose
     - slow, tight
     - slow, loose
   * - steps.settle_ns
     - 5.58
     - 5.60
     - 7.20
     - 7.24
   * - sfdr.sfdr_dbc
     - 64.23
     - 64.23
     - 64.19
     - 64.22
   * - wakeup.wake_ns
     - 130.5
     - 130.7
     - 151.9
     - 151.9
   * - power.power_mw
     - 3.16
     - 3.16
     - not run (held at typ)
     - failed, see below

Every figure moved by less than 0.001 LSB, 0.05 ns, 0.05 dBc or 0.3 ns, far inside the limits'
margins. The loose setting took 1,080 to 1,370 s of CPU for a linearity record on a machine
loaded with about eleven runs on eight cores, against about 1,800 s for the tight one measured
on the same deck before.

Failures met
------------

Three things failed, and each was settled before the setting was adopted.

* Mismatch sample 5 of the first cut failed its operating point with the loose setting (gmin
  stepping, source stepping and the transient fallback all failed, with trouble at outp), where
  the tight setting converged. Scratch decks that stop after 40 ns showed that gear at
  reltol = 1e-3 fails that sample too, so the cause is reltol and not the integration method.
  The one-latch driver removed the cause. On the current netlist (one-latch drivers, extracted
  matrix) the same 40 ns decks converge at typ, slow and fast and in all eight samples at each of
  them, with both settings, and at typ every run converged by plain Newton iteration. In the CI
  runs of commits c0540b6 and 43812e6 (the two symmetric latches) no run log of any bench shows a
  failed gmin or source stepping or the transient fallback.
* The power bench at slow (logic as kit cells) stopped with "timestep too small" at outp at
  230 ns with the loose setting on the first cut. The power row is held at typical, where the
  loose figure equals the tight one. On the current netlist (one-latch drivers,
  extracted matrix) the same bench at slow ran through with the loose setting and gave 2.766 mW
  (``signoff sim signoff/leesteer.toml power --corner slow``).
* ``set xtrtol=7`` restores ngspice's usual truncation tolerance, which the XSPICE bridges reduce
  to 1. On the steps deck it cut the CPU time by a further fifth, but the Icarus co-simulation
  stopped with "time reversal" errors, because rejected time points step back past a time that
  Icarus has already simulated. It is not used.

A 5 ns cap in place of 2 ns saved about 2 % of the time points on the steps deck, within the
run-to-run spread of the CPU time, so the cap stays at 2 ns.
