Simulator settings
==================

The long transient benches (linearity, sfdr, sfdr_1m, steps, wakeup, power and burst) run with
trapezoidal integration at reltol = 1e-3 and a 2 ns cap on the time step
(``.options method=trap reltol=1e-3`` and ``tran 0.5n TSTOP 0 2n``). The linearity and sfdr
decks, which ``make mismatch-ramp`` and the model's agreement run repeat, also raise the charge
tolerance from ngspice's default of 1e-14 C to 1e-13 C (``chgtol=1e-13``). The first cut ran them with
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

Charge tolerance
----------------

ngspice bounds the truncation error of each capacitor's charge by the larger of reltol times
the charge and chgtol. The switch gates, cascode sources and driver nodes hold a few fF at about
1 V, so their charge tolerance is set by chgtol at its default of 1e-14 C, and those nodes set
most of the time points after each clock edge. A trial on the steps deck at typical
(``signoff sim`` on scratch copies that differ only in the ``.options`` line, schematic blocks
with the extracted matrix, commit c4629c2) gave:

.. list-table:: steps at typical, one run each
   :header-rows: 1

   * - Setting
     - Time points
     - CPU s
     - settle_ns
     - vhi_droop_mv
   * - default
     - 1,388
     - 41.1
     - 1.617
     - 23.65
   * - trtol = 14
     - 1,388
     - 38.9
     - 1.617
     - 23.65
   * - chgtol = 1e-13
     - 877
     - 25.8
     - 1.604
     - 23.64
   * - chgtol = 1e-12
     - 698
     - 17.3
     - 2.121
     - 23.90

trtol does not bind on this circuit. chgtol = 1e-12 moves the settling time by half a
nanosecond and is not used. chgtol = 1e-13 was then compared with the default on the linearity
and sfdr decks, on the same netlist as the CI run of commit 43812e6 (one-latch drivers,
extracted matrix), whose figures with the default stand as the tight ones. The loose runs were
made with ``signoff sim`` from scratch copies of the decks that differ only in the ``.options``
line, at typical and slow (``--corner typ,slow --samples 0``) and over the eight fixed-seed
mismatch samples (``--corner typ --samples 8``), four runs at a time on eight cores.

.. list-table:: linearity with the default chgtol against chgtol = 1e-13 (LSB, mA, s)
   :header-rows: 1

   * - Run
     - inl, default
     - inl, 1e-13
     - dnl, default
     - dnl, 1e-13
     - step_min, default
     - step_min, 1e-13
     - full scale, default
     - full scale, 1e-13
     - CPU s, default
     - CPU s, 1e-13
   * - typ
     - 0.0481
     - 0.0459
     - 0.0495
     - 0.0495
     - 0.98307
     - 0.98302
     - 2.02947
     - 2.02949
     - 760
     - 386
   * - slow
     - 0.0576
     - 0.0619
     - 0.0590
     - 0.0593
     - 0.97988
     - 0.97991
     - 1.96827
     - 1.96823
     - 710
     - 418
   * - sample 1
     - 0.0938
     - 0.0942
     - 0.0930
     - 0.0928
     - 0.96730
     - 0.96729
     - 2.03858
     - 2.03861
     - 752
     - 407
   * - sample 2
     - 0.1308
     - 0.1304
     - 0.0965
     - 0.0965
     - 0.97400
     - 0.97405
     - 2.02738
     - 2.02737
     - 740
     - 416
   * - sample 3
     - 0.1506
     - 0.1500
     - 0.0623
     - 0.0622
     - 0.97317
     - 0.97304
     - 2.03577
     - 2.03578
     - 744
     - 397
   * - sample 4
     - 0.1023
     - 0.0999
     - 0.0650
     - 0.0649
     - 0.97833
     - 0.97825
     - 2.02380
     - 2.02382
     - 744
     - 401
   * - sample 5
     - 0.1180
     - 0.1184
     - 0.0941
     - 0.0940
     - 0.97506
     - 0.97507
     - 2.03612
     - 2.03613
     - 720
     - 397
   * - sample 6
     - 0.1200
     - 0.1176
     - 0.1010
     - 0.1009
     - 0.97559
     - 0.97553
     - 2.02585
     - 2.02587
     - 722
     - 387
   * - sample 7
     - 0.1188
     - 0.1181
     - 0.1311
     - 0.1310
     - 0.96946
     - 0.96945
     - 2.03492
     - 2.03493
     - 743
     - 399
   * - sample 8
     - 0.0987
     - 0.0996
     - 0.1001
     - 0.1001
     - 0.97584
     - 0.97590
     - 2.02411
     - 2.02413
     - 757
     - 379

.. list-table:: sfdr with the default chgtol against chgtol = 1e-13 (dBc, s)
   :header-rows: 1

   * - Run
     - sfdr, default
     - sfdr, 1e-13
     - fitted-out spur, default
     - fitted-out spur, 1e-13
     - CPU s, default
     - CPU s, 1e-13
   * - typ
     - 64.201
     - 64.200
     - 84.75
     - 84.77
     - 751
     - 394
   * - slow
     - 64.152
     - 64.159
     - 83.26
     - 83.64
     - 757
     - 430

INL moved by at most 0.0043 LSB (slow) and DNL, the smallest step and the full scale by at most
0.0002 LSB and 0.00004 mA. SFDR moved by at most 0.007 dBc and the spur with the ideal codes
fitted out by at most 0.38 dB. Each change is under 1 % of its row's limit or margin, and the
CPU time per record fell by about 45 %, so the linearity and sfdr decks use chgtol = 1e-13.
sfdr_1m, steps, wakeup and power keep the default, because they were not compared at slow and
over the samples.

Held-code walk against the ramp
-------------------------------

The mismatch bench runs the held-code walk (benches/held_walk.sp): with clk held low every driver
latch is open, each select comes from a bench source through its kit buffer behind 100 ohm, and
36 codes are held 150 ns each (code 0, the binary cells alone, the unary cells added one at a
time, code 255). ``measure.linearity --walk`` averages each level over the last 40 ns of its hold
and builds every code from the unary levels and the binary cells' steps. The walk runs with gear
at reltol = 1e-4, the tight setting, so no setting was loosened for it.

Both were run on the same netlist (extracted matrix, the other blocks as schematics) on the
working tree of commit 107daf6 with the walk added. The ramp's figures come from ``signoff sim
signoff/leesteer.toml linearity --corner typ,slow,fast`` and, for the samples, ``make
mismatch-ramp`` (the sign-off's seed, samples 1 to 8). The walk's come from ``signoff sim`` of the
walk deck at typ, slow and fast without mismatch and from ``signoff sim signoff/leesteer.toml
mismatch --corner typ --samples 8``.

.. list-table:: ramp against walk (LSB)
   :header-rows: 1

   * - Run
     - inl, ramp
     - inl, walk
     - dnl, ramp
     - dnl, walk
     - step_min, ramp
     - step_min, walk
   * - typ
     - 0.04214
     - 0.04033
     - 0.04567
     - 0.04163
     - 0.98718
     - 0.99066
   * - slow
     - 0.05845
     - 0.04979
     - 0.05576
     - 0.05140
     - 0.98189
     - 0.98751
   * - fast
     - 0.03556
     - 0.03187
     - 0.03613
     - 0.03291
     - 0.99157
     - 0.99335
   * - sample 1
     - 0.09349
     - 0.09173
     - 0.09053
     - 0.08819
     - 0.97042
     - 0.97413
   * - sample 2
     - 0.12989
     - 0.12942
     - 0.09618
     - 0.09644
     - 0.97634
     - 0.97913
   * - sample 3
     - 0.15052
     - 0.15219
     - 0.06345
     - 0.06498
     - 0.97191
     - 0.97102
   * - sample 4
     - 0.09923
     - 0.10146
     - 0.06277
     - 0.06568
     - 0.97467
     - 0.97083
   * - sample 5
     - 0.11802
     - 0.11708
     - 0.09238
     - 0.09087
     - 0.97928
     - 0.98278
   * - sample 6
     - 0.11517
     - 0.11501
     - 0.10030
     - 0.09995
     - 0.97971
     - 0.98323
   * - sample 7
     - 0.11772
     - 0.11820
     - 0.12759
     - 0.12384
     - 0.97346
     - 0.97670
   * - sample 8
     - 0.09885
     - 0.09689
     - 0.09657
     - 0.09294
     - 0.97703
     - 0.97891

The walk agrees with the ramp within 0.0037 LSB in INL, DNL and the smallest step at typical,
fast and on every sample, so it passes the 0.01 LSB that the bench was held to (samples 1 to 3
and typical). Full scale agrees within 0.00004 mA. At slow the ramp reads 0.0087 LSB more INL.
That difference is the ramp's settling, not an error of the walk. A scratch copy of the ramp
at 25 MS/s (every code held 40 ns and read just before the next falling clk edge, 474 s of
analysis) gave 0.05005 LSB of INL, 0.05166 LSB of DNL and a smallest step of 0.98684 LSB at slow,
within 0.0007 LSB of the walk. At typical the walk is also within 0.0001 LSB of the held-code DC
sweep below (INL 0.04025, DNL 0.04154, smallest step 0.99067). Code 255 built from the walk lies
0.0001 to 0.0002 LSB from the held code 255 at every corner and sample.

Every level had settled within 0.0011 LSB of its final value 50 ns after its flip at typical, and
the two halves of each 40 ns read differ by at most 0.0001 LSB on every run above. The walk took
82, 101 and 109 s of analysis at typical, slow and fast and 78 to 113 s on the samples but sample 7
(185 s). The ramp took 396 to 430 s at the corners and 389 to 442 s on the samples but sample 6
(806 s). Both outliers had as many time points as the other samples (4,372 and 14,617), so the
host's load at the time, not the circuit, set their cost. Every run of either deck, with or
without mismatch, starts its operating point with ngspice's dynamic gmin stepping and completes it.
``make mismatch-ramp`` took 59.8 CPU-minutes (20 min 13 s with four
samples at a time).

On the drawn switching core the two no longer agree within 0.01 LSB. ``make linearity-ramp`` on
the tree of commit 6748f32 (every drawn block extracted, run beside that commit's CI) gave INL of
0.086, 0.050 and 0.056 LSB, DNL of 0.057, 0.060 and 0.045 LSB and a smallest step of 0.943,
0.979 and 0.989 LSB at typical, slow and fast, where the walk in that CI run gave INL of 0.034,
0.043 and 0.026 LSB, DNL of 0.035, 0.045 and 0.026 LSB and a smallest step of 0.992, 0.989 and
0.995 LSB. Full scale agrees within 0.0004 mA. The ramp reads up to 0.051 LSB more INL because
the clock runs there: the select edge after each rising clk edge kicks the drawn driver bank's
latches (design failures, section Select edges kicking the drawn latch), and what is left of that
code-dependent glitch 10 ns later is read with each code. The walk holds the clock stopped, so it
gives the static figure that the inl, monotonic and full-scale rows ask for, and the ramp's
figures, all under 0.1 LSB against the 0.5 LSB limit, measure the clocked error as well.

Held codes as a DC sweep
~~~~~~~~~~~~~~~~~~~~~~~~

The held-code DC sweep (``make held-codes``), which the walk replaced as the mismatch bench's
candidate, was compared with the ramp on the same netlist at typical, without mismatch (commit
d829697, extracted matrix, the other blocks as schematics):

.. list-table:: held codes against the ramp, typical (LSB, mA)
   :header-rows: 1

   * - Figure
     - Ramp (linearity)
     - Held codes (DC sweep)
     - Difference
   * - inl_lsb
     - 0.04519
     - 0.04025
     - 0.0049
   * - dnl_lsb
     - 0.04876
     - 0.04154
     - 0.0072
   * - step_min_lsb
     - 0.98444
     - 0.99067
     - 0.0062
   * - full_scale_ma
     - 2.02960
     - 2.02956
     - 0.00004

The ramp's figures come from ``signoff sim signoff/leesteer.toml linearity --corner typ --samples
0`` (377 s of CPU), and the sweep's from ``signoff sim`` of the held-code deck at the same corner
(511 points, 40 s of analysis). At slow and on a mismatch sample the sweep did not finish in a
useful time, so those two comparisons were not made. The design failures notes give the attempts.

Held-code walk with trapezoidal integration
-------------------------------------------

The walk first ran with gear at reltol = 1e-4 and a 2 ns cap on the time step. Between its code
changes nothing moves, so most of its time points came from the cap. A scratch copy of
benches/held_walk.sp with trapezoidal integration at reltol = 1e-3 and a 10 ns cap, differing
from the deck in those two lines only, was run beside it (``signoff sim`` of both decks at typ,
slow and fast and with ``--samples 8`` at typ, the sign-off's seed, on the tree of commit 36dd372
with the source matrix's unit sources merged into one device a cell). Up to twelve runs shared
the host's eight cores, so the CPU times compare the two decks with each other, not with CI.

.. list-table:: walk, gear at 1e-4 and 2 ns (tight) against trap at 1e-3 and 10 ns (loose)
   :header-rows: 1

   * - Run
     - inl, tight
     - inl, loose
     - dnl, tight
     - dnl, loose
     - step_min, tight
     - step_min, loose
     - full scale (mA), tight
     - full scale (mA), loose
     - CPU s, tight
     - CPU s, loose
   * - typ
     - 0.03471
     - 0.03475
     - 0.03585
     - 0.03593
     - 0.99216
     - 0.99217
     - 2.03889
     - 2.03889
     - 208
     - 76
   * - slow
     - 0.04442
     - 0.04439
     - 0.04586
     - 0.04586
     - 0.98896
     - 0.98900
     - 1.96674
     - 1.96674
     - 260
     - 87
   * - fast
     - 0.02598
     - 0.02603
     - 0.02682
     - 0.02689
     - 0.99487
     - 0.99490
     - 2.10257
     - 2.10257
     - 215
     - 73
   * - sample 1
     - 0.11900
     - 0.11899
     - 0.10609
     - 0.10610
     - 0.98202
     - 0.98208
     - 2.02201
     - 2.02201
     - 222
     - 80
   * - sample 2
     - 0.13028
     - 0.13027
     - 0.06464
     - 0.06462
     - 0.95529
     - 0.95532
     - 2.03262
     - 2.03262
     - 280
     - 113
   * - sample 3
     - 0.07806
     - 0.07805
     - 0.06356
     - 0.06352
     - 0.96249
     - 0.96251
     - 2.04652
     - 2.04652
     - 191
     - 83
   * - sample 4
     - 0.09455
     - 0.09455
     - 0.08034
     - 0.08047
     - 0.98191
     - 0.98190
     - 2.04695
     - 2.04695
     - 184
     - 87
   * - sample 5
     - 0.09751
     - 0.09750
     - 0.08173
     - 0.08175
     - 0.97412
     - 0.97415
     - 2.03132
     - 2.03132
     - 159
     - 85
   * - sample 6
     - 0.09738
     - 0.09738
     - 0.09821
     - 0.09823
     - 0.98445
     - 0.98433
     - 2.04445
     - 2.04445
     - 161
     - 78
   * - sample 7
     - 0.07574
     - 0.07577
     - 0.07271
     - 0.07272
     - 0.98129
     - 0.98134
     - 2.05251
     - 2.05251
     - 168
     - 74
   * - sample 8
     - 0.07499
     - 0.07497
     - 0.06611
     - 0.06610
     - 0.95294
     - 0.95292
     - 2.04729
     - 2.04729
     - 166
     - 72

Every figure agrees within 0.00013 LSB and full scale within 0.00001 mA, with about a third of the
analysis time (1,393 time points against 4,781 at typ), so the linearity and mismatch benches,
which share the deck, use the loose setting. Gear at 1e-4 with the 10 ns cap alone was also
tried on typ, slow and samples 1 to 6 before it was stopped: it took 146 to 195 s and differed
from the tight run by up to 0.0003 LSB, more than the loose setting did.

Burst bench
-----------

The burst deck reads a margin of a few tens of millivolts, so its loose setting was compared with
the tight one (gear at reltol = 1e-4 with the 0.5 ns cap that the print step sets) on scratch
copies of benches/burst.sp that differ only in those two lines (``signoff sim`` at typ and slow,
commit 4e23e80, extracted matrix).

.. list-table:: burst, tight against loose (mV, s)
   :header-rows: 1

   * - Run
     - burst_margin_mv, tight
     - burst_margin_mv, loose
     - largest difference of any sample
     - burst_margin_any_mv, tight
     - burst_margin_any_mv, loose
     - CPU s, tight
     - CPU s, loose
   * - typ
     - 64.881
     - 64.875
     - 0.012
     - -74.9
     - -72.0
     - 594
     - 212
   * - slow
     - 59.201
     - 59.204
     - 0.008
     - -68.5
     - -64.7
     - 627
     - 205

Every sample taken before a clock edge, the row's figure among them, moved by at most 0.012 mV, and
the loose setting took about a third of the CPU time, so the burst deck uses it. The lowest point
of the whole record falls inside a switching glitch, whose depth depends on the time points, and
it moved by up to 3.8 mV. No row reads it.

Power deck with gear
--------------------

Once power_down took its release timer, the power deck stopped at 220 ns at typical with
trapezoidal integration (timestep too small at outp, the CI run of commit 0ddf61a and a rerun of
``signoff sim signoff/leesteer.toml power --corner typ`` on the same tree). With gear at the same
reltol of 1e-3 it ran through and gave 3.2513 mW in 371 s of analysis, against 3.25 mW with
trapezoidal integration on the former power_down (CI run of commit 6748f32, 236 s). Gear is the
configuration's own default and damps what trapezoidal integration lets ring, so this is not a
loosening. The row is held at typical only, and no run at slow was made.

Clocked records at reltol 2e-3
------------------------------

The wake-up decks of the channel and the pair and the sfdr and sfdr_1m decks run trapezoidal
integration with a 2 ns cap, where the running clock sets most time points. Scratch copies that
differ from each deck only in reltol = 2e-3 (against 1e-3) were run with ``signoff sim`` at typ and
slow on the tree of commit 69c60b3 (the source matrix's units merged). The tight figures at typ
and slow come from ``signoff sim`` of the deck as it was, on the same tree, except the wake-up
decks', which come from the runs of commit 69c60b3's CI that were stopped after these benches.
Several runs shared the host at once, so the time points, not the CPU times, show the saving.

.. list-table:: clocked records, reltol 1e-3 (tight) against 2e-3 (loose)
   :header-rows: 1

   * - Deck, corner
     - Figures, tight
     - Figures, loose
     - Time points, tight
     - Time points, loose
   * - wakeup, typ
     - 101.69, 74.12 ns
     - 101.94, 75.09 ns
     - 3,019
     - 2,570
   * - wakeup, slow
     - 153.32, 86.12 ns
     - 153.35, 86.12 ns
     - 2,967
     - 2,525
   * - iq_wakeup, typ
     - 109.61, 102.20, 116.36 ns
     - 109.61, 101.53, 116.07 ns
     - 4,589
     - 3,847
   * - iq_wakeup, slow
     - 155.95, 103.93, 113.49 ns
     - 156.33, 103.52, 113.45 ns
     - 4,417
     - 3,727
   * - sfdr, typ
     - 62.493 dBc
     - 62.499 dBc
     - 15,657
     - 13,743
   * - sfdr, slow
     - 62.463 dBc
     - 62.500 dBc
     - 15,198
     - 13,851
   * - sfdr_1m, typ
     - 63.410 dBc
     - 63.415 dBc
     - 25,441
     - 21,136
   * - sfdr_1m, slow
     - 63.244 dBc
     - 63.245 dBc
     - 25,671
     - 21,113

The wake-up figures (the long power-down, then the 40 ns and, for the pair, the 15 ns pulse)
move by at most 1.0 ns against the 200 ns row, and the SFDR by at most 0.04 dB, with 9 to 18 %
fewer time points. These decks therefore run at 2e-3. The model's record near 4.88 MHz is the
sfdr deck, so it runs at 2e-3 too, while its record near 9.96 MHz (benches/model/sfdr_10m.sp),
which was not compared, stays at 1e-3. The other decks keep their settings.
