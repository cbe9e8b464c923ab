Design review
=============

The plan was reviewed before any circuit was designed, and the findings R1 to R11 below were
worked into it. A second reading of the plan added three cases (S1 to S3). This table keeps each
failing case, how serious it is, what was done about it, and the run or test that now covers it.
Every run named here is a ``signoff`` run of the schematic (no layout is drawn yet); the figures
themselves are in the README's results table, and the run folders are named there.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, 1.08 V, -20 C a minimum-length cascode has a threshold near 0.63 V, so VB2 would
       need about 1.04 V and every source would drop into triode.
     - Blocks inl and full_scale at slow
     - Cascodes are L = 0.5 um and switches L = 0.3 um, chosen for their threshold at the slow
       corner. VB2 comes from a replica (xr1 in triode, xr2 at four times the cascode density),
       which puts V3 between the two saturation edges.
     - ``headroom`` bench at typ, slow and fast (V2, V3, VB2, vhi, margins), and the
       ``linearity`` rows at slow.
   * - R2
     - With vhi in dropout the servo amplifier sits at its rail and the loop gain never crosses
       0 dB, so the phase margin can't be measured.
     - Blocks vhi_stability
     - vhi regulates at every locked corner, 0.13 V (slow) to 0.38 V (fast) under vdd, and the
       pass device is out of dropout there (+27 mV at slow). At the crossing ss, 1.08 V, 85 C the
       array needs vhi within 48 mV of vdd, so the pass device sits about 100 mV into its linear
       region. The gain-boosted servo still crosses 0 dB there (about 4 dB of DC gain, 120
       degrees), and the miss is listed in signoff/pending. A lower switch gate drive would close it.
     - ``vhi_loop`` at typ, slow and fast, the rows vhi_stability_crossings_slow and _fast and
       vhi_pass_saturation with its crossing rows, and ``make crossings``.
   * - R3
     - A diode-connected replica switch on a current-defined stack fixes no voltage, so vhi runs
       to a rail.
     - Risks full_scale and inl
     - A servo compares the replica's switch source V2r with the target V2t and drives a PMOS pass
       device. V2t is a follower on vb2 run far below threshold, so it sits about one cascode
       threshold under vb2 plus a margin at every corner. The servo error is -18 to +38 mV over
       the locked corners.
     - ``headroom`` prints v2r_v and v2t_v at every corner; ``vhi_loop``.
   * - R4
     - One SFDR sample per period, taken before the switching edge, sees only the static transfer.
     - Risks sfdr_5m (measures the wrong thing)
     - The spectrum is taken from the differential output averaged over 32 intervals of each
       update period, DC to 25 MHz.
     - ``tests/test_measure_spectrum.py`` (a sine with a known glitch, which point sampling
       misses); the ``sfdr`` bench.
   * - R5
     - A vb1 diode carrying only iref settles too slowly against about 40 pF of source gates.
     - Risks wakeup
     - The vb1 diode is 40 units at 5 x iref (312.5 uA), and power_down adds a 20-unit
       precharge current for about 40 ns after release.
     - ``wakeup`` at typ, slow and fast, on each single-ended output.
   * - R6
     - The whole circuit costs about 0.18 s of CPU per simulated ns, so CI runs long.
     - Risks CI
     - Decks cap the time step at 0.5 ns and save only the two sense currents. The measured cost
       is about 0.3 s per simulated ns; each bench sets its ``minutes``.
     - The CI run's recorded time in the README.
   * - R7
     - The 8-bit quantiser floor of a 256-sample record moves between 58.4 and 63.9 dBc with the
       sine's phase.
     - Minor
     - The record phase is fixed at 0.01153 rad, where the floor is 63.89 dBc for both records.
     - ``tests/test_measure_spectrum.py`` (ideal quantiser floor of each record).
   * - R8
     - Power-down clamps vhi but leaves the wide pass device on, so it conducts into the clamp.
     - Blocks pd_current
     - The pass gate is pulled to vdd in power-down, and vhi has only a weak pull-down.
     - ``pd_current`` at fast, with each block's share; ``wakeup``.
   * - R9
     - Long NMOS leak at ff and 85 C, so mirror outputs and clamped sources add up to 8 to 10 uA.
     - Risks pd_current
     - Every bias branch is cut on its PMOS side, and the bleed and tail sit on vb1, which is
       clamped.
     - ``pd_current`` at fast, per block.
   * - R10
     - At ss, 1.08 V, 85 C the V3 window shrinks to about 65 mV.
     - Risks inl at a crossing
     - The VB2 replica tracks the Vdsat of source and cascode, and the V2 target was lowered with
       the servo's offset. At this crossing the source and cascode margins are 65.1 and 52.9 mV.
     - The rows source_saturation_crossings_slow and cascode_saturation_crossings_slow, and
       ``make crossings``, which also runs linearity once at this crossing.
   * - R11
     - With the clock stopped in power-down, the drivers' latches keep a metastable solution.
     - Risks pd_current
     - pd holds every driver latch open, where the logic's reset holds each select at 0, cuts
       the output stage from vhi and pulls both switch gates low.
     - ``pd_current`` with the clock stopped, from a transient, and the project's own row
       driver_pd_gates (``driver_check``, clock running).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Case
     - Answer
     - What was done
     - Covered by
   * - S1
     - Resampling the output at 32 points per period picks single simulator points, so a glitch
       between two points can vanish from the spectrum.
     - Fixed
     - The spectrum script averages each of the 32 intervals by the trapezoid rule over every
       simulator point in it, so a glitch's charge is kept wherever it falls.
     - ``tests/test_measure_spectrum.py`` (the glitch test fails with point sampling).
   * - S2
     - The vhi servo's phase margin is worst at the lightest load, which the drivers' average
       current alone does not show.
     - Already handled in part, measured here
     - bias_gen holds a 62.5 uA bleed on vhi, off in power-down. ``vhi_loop`` measures the margin
       with the bleed alone and with the largest average driver current added as a DC load, and
       prints the lower.
     - ``vhi_loop`` at typ, slow and fast.
   * - S3
     - In power-down the bench's reference keeps flowing into the iref pin, which with the path
       cut would rise to the supply.
     - Fixed
     - power_down holds an NMOS shunt (xsh) from iref to vss while pd is high. The wake-up
       bench keeps the reference on and prints the iref pin voltage in power-down.
     - ``wakeup`` at typ, slow and fast, which prints iref_pd_v, and the project's own row
       iref_pin_in_pd (at most 1.08 V, the lowest supply).

Cases of the review of the first cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The whole sign-off took 34,500 s of CPU, about 4.8 hours on a 2-core machine against CI's
       120 minutes.
     - Blocks landing
     - The long transient benches run with trap at reltol = 1e-3 and a 2 ns step cap, compared
       with the tight setting in doc/simulator_settings.rst. The one-latch driver has 15 MOS
       where the master-slave driver had 21. KLU stays off. The CI run of commit 43812e6 took
       206.5 CPU-minutes.
     - The CPU table in the README, from the CI run's logs, and the total that ``make test``
       prints.
   * - C2
     - At ss, 1.08 V, 85 C the vhi pass device was 103 mV into triode with no loop crossover, and
       the cascode margin was 46 mV.
     - Blocks vhi_stability at a crossing
     - A gain-boosted servo with its own tail, a pass device in weak inversion and a lower V2
       target. The loop regulates at every crossing with at least 59 degrees, and both margins
       keep 50 mV. The pass device still sits 97 mV into its linear region at ss, 1.08 V, 85 C
       after three recorded attempts (doc/design_failures.rst), which is listed in
       signoff/pending.
     - The crossing rows on headroom and vhi_loop, and ``make crossings``.
   * - C3
     - A full-scale step pulled vhi down by 110 mV for about 8 ns, a code-dependent error and the
       cause of the 5.6 to 7.2 ns settling tail.
     - Risks sfdr_5m, misses settle_fs
     - About 50 pF of thin-oxide MOS capacitance on vhi beside the MIM capacitor. The droop is
       about 23 mV and settle_fs is met at every corner.
     - ``steps`` prints vhi_droop_mv; settle_fs at every corner.
   * - C5
     - benches/driver_check.sp was generated without its generator and drove vhi and the selects
       from ideal sources.
     - Minor
     - It is now a hand-written bench of the whole macro with the logic as kit cells, and it
       carries the rows driver_skew, driver_hold and driver_pd_gates.
     - ``driver_check`` at typ, slow and fast.
   * - C6
     - With the matrix drawn, every run of the configuration, the mismatch samples included,
       simulates the extracted matrix.
     - Minor, wording
     - The README says that the mismatch figures come from the extracted array, where each drawn
       unit takes its own mismatch draw and only capacitance is added.
     - README results table.
   * - C7
     - A circuit slip aimed at the model's agreement can't fail it, because it moves the
       transistor SFDR and the model SFDR together.
     - Blocks the faults check
     - The model_cells bench characterises every corner and plays the 256-code ramp into the
       model, and the project's own row model_inl holds the model's INL to 0.5 LSB. The model
       fault (a missing drain via, so the first unary cell has seven units) is aimed there. It
       switches in at code 8, where the endpoint fit shows the whole lost LSB.
     - faults check (unary_cell_missing_unit), and tests/test_model.py with a cell short of a
       unit at each end of the code range.
   * - C8
     - The transistor SFDR at typical is 64.2 dBc against the record's 8-bit floor of 63.9 dBc,
       so a model with ideal cells agrees within 3 dB and shows nothing.
     - Risks model_agreement, which then measures the wrong thing
     - measure/spectrum.py also reports the largest spur with the ideal codes fitted out (gain and
       delay at the fundamental), and the project's own row model_spur_agreement holds the model
       and the transistors to 3 dB on it. The first model took its vhi sensitivity from a DC
       change of the gate level and left the transistors' third harmonic 4 dB apart. It now
       takes the coupling from the tails of the full-scale steps.
     - model bench at typical, and tests/test_measure_spectrum.py (a settled sine, which must
       show no spur, and a known third harmonic).
   * - C9
     - Wake-up takes 173.5 ns at fast and 175.3 ns at ff, 1.08 V, 85 C against 200 ns, with the
       precharge pulse set by an rhigh RC (37 ns at fast, 72 ns at slow).
     - Minor
     - Not changed. The margin to 200 ns is held by the wakeup row at every corner, and the
       crossings are run by ``make crossings``. A pulse that ends on a level would make the margin
       independent of the RC.
     - wakeup at typ, slow and fast, and ``make crossings``.

Review of the one-latch driver and the regulator
------------------------------------------------

The one-latch driver and the reworked vhi servo were reviewed once by a reviewer who had no part
in them and was given the specification, the plan and the two changes. The reviewer ran the short
benches and scratch copies of them, one at a time.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The switch gates crossed at 0.61 of vhi at typ (0.42 at ff, 1.32 V, -20 C), below V2 plus
       a threshold, so both switches of a cell were off at the crossing and V2 fell by 199 mV.
     - Risks sfdr_5m and settle_fs
     - Partly fixed. The gate pull-downs went from L = 0.13 um to 0.3 um. With the final latch
       the crossing is 0.62, 0.68 and 0.64 of vhi at typ, slow and fast, and the CI run of commit
       43812e6 gave 64.15 to 64.25 dBc of SFDR at the three corners. Three attempts at a
       delayed pull-down reached 0.88 to 0.91 of vhi, but the best one removed the latch keepers
       and made the fitted-out third harmonic 2.3 dB worse, so it was not adopted, and the item
       is listed in signoff/pending.
     - ``driver_check`` prints crossing_ratio; sfdr_5m and settle at every corner.
   * - D2
     - headroom and vhi_loop load vhi with 19 uA, a 5 MHz sine's share. A full-scale square
       wave at 25 MHz draws an estimated 64 uA, which lowers the cascode margin to 44 mV at slow
       and 40 mV at ss, 1.08 V, 85 C.
     - Risks the saturation rows under that pattern
     - Fixed. A whole-macro square wave draws 49.0 to 57.3 uA from vhi over the corners and
       crossings (benches/vhi_toggle.sp), so headroom and vhi_loop now load vhi with 60 uA. The
       servo returns 0.7 of its sense current through a 0.2 MHz low-pass, and the pass mirror is
       18 to 1, which gives the DC gain to hold the margins at that load. For about 1 us after a
       load step vhi sat up to 6 mV below its DC level. The low-pass was later removed and the
       decoupling grown to about 100 pF, so the gain at the crossover now equals the DC gain
       (Design failures, section Cascode margin after a full-scale burst).
     - headroom and vhi_loop at every corner and crossing row, the burst row
       (cascode_saturation_burst), and ``signoff sim benches/vhi_toggle.toml vhi_toggle``.
   * - D3
     - The first cut's CPU cost does not fit the 220 CPU-minute budget.
     - Risks landing on a 2-core machine
     - See C1. The CI run of commit c0540b6 took 233.4 CPU-minutes, and the cheaper symmetric
       latch of commit 43812e6 brought it to 206.5.
     - CI run's CPU table.
   * - D4
     - At ss, 1.08 V, 85 C the pass device is 96.8 mV into its linear region.
     - Blocks vhi_pass_saturation_crossings_slow
     - Listed in signoff/pending after three recorded attempts.
     - ``signoff sim signoff/leesteer.toml headroom vhi_loop --corner slow --at temp=85``.
   * - D5
     - Power-down current at fast is 5.69 uA, 2.85 uA of it in power_down from the servo tail's
       leakage through the vpass pull-up, over the plan's 5 uA share.
     - Minor
     - Within the 10 uA row. A cut device in series with the tail was not added.
     - ``pd_current`` at fast, per block.
   * - D6
     - The README gave the old co-simulated hold margins and a comment in vhi_loop described
       the master latch.
     - Minor
     - Both corrected. The d_cosim delay is now 100 ps.
     - README.

Review of the second phase plan
-------------------------------

The plan's second phase (the switching core drawn, the I/Q pair on a shared reference with an
input-format mode, and its simulation budget) was reviewed by hand calculation against the
landed circuit and the design notes, and the plan was amended. Each case is covered by later
work, as the last column says. F4 was closed by the held-code walk of G1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The random part of the I/Q full-scale difference is about 0.09 % (one sigma), so a 0.1 %
       bound on the worst of 8 samples is about 1.1 sigma. All eight samples pass with a
       probability near 0.1, and the median worst of eight is about 0.16 %.
     - Blocks the pair's gain-match row
     - The untrimmed bound is 0.3 % (3 sigma) with image rejection of at least 55 dB from it,
       and vss is returned from both arrays to one point (ip/leesteer_iq_core.sp). The gain trim
       for 0.05 % and 66 dB is not built.
     - The rows iq_gain_match (every corner) and iq_gain_match_mismatch (worst of 8 samples)
       of signoff/leesteer_iq.toml, with the planted fault q_return_strap_narrow aimed at the
       first. The arrays' returns are estimated alike (0.1 ohm each) until the pair is drawn.
   * - F2
     - One vb1 diode of 40 units sized for one array would carry about 580 unit gates (about
       74 pF) for the pair, so the 150 to 179 ns wake-up scales to about 265 to 320 ns, and the RC
       precharge delivers under half of the charge needed. The per-channel ports had no bias for
       each vhi servo's tail.
     - Blocks the pair's wake-up row
     - Fixed. The shared diode is 80 units at 625 uA with its feed and its precharge scaled
       alike, and each channel's servo takes its tail from pgate. More was needed (design
       failures, section The pair's wake-up on a shared reference): the VB2 replica scales with
       the diode, the pgate boost scales with pgate's load (H5), and the precharge pulse comes
       from a timer run by iref in place of the RC.
     - The rows iq_wakeup and iq_wakeup_after_pulse of signoff/leesteer_iq.toml at every
       corner, and the single channel's wakeup rows on the same power_down.
   * - F3
     - With Q held at mid-scale, a disturbance on the shared vb1 or vb2 scales Q's 128 and 127
       units alike, so Q's differential output moves by one unit's share and the isolation row
       under-reads that path by about 48 dB.
     - Blocks the meaning of the isolation row
     - Q is held at 255 for the shared-bias paths and at 128 for the supplies and the clock,
       and each case names its input format. Code 0 is not run.
     - The rows iq_isolation_q255 and iq_isolation_qmid, one record with Q held at 255 and
       then at 128, offset binary, through a package shared by both channels.
   * - F4
     - A fresh whole-macro operating point restarts gmin stepping and costs about 2 to 4 s, so a
       static mismatch bench of 256 fresh points a sample costs 8 to 17 minutes, more than the
       ramp it replaces, and the total reaches 280 to 360 CPU-minutes.
     - Blocks the 220 CPU-minute budget
     - Fixed by G1. A warm-started DC sweep of the held codes with clk low agreed with the ramp
       within 0.01 LSB at typical without mismatch in 40 s, but on a mismatch sample Newton
       failed at most select flips. The samples now run a transient walk of 36 held codes
       instead, which converges on every sample.
     - The mismatch bench, ``make held-codes``, the design failures notes (Mismatch samples as
       a DC sweep), the simulator settings notes and the README's CPU table.
   * - F5
     - Only about 64/0.3 um unary switches bring the vhi pass device into saturation at ss,
       1.08 V, 85 C. That fourfold gate charge gave 60 mV of droop, 11.8 to 15.2 ns of settling
       and 55 ps of skew in the recorded trial, and the square-wave load on vhi then grows to
       150 to 200 uA while headroom and vhi_loop apply 60 uA.
     - Blocks vhi_pass_saturation_crossings_slow without breaking cascode_saturation,
       settle_fs or driver_skew
     - Fixed. Every switch is 64/0.3 um, drawn as one finger, the drivers' output stages are
       four times wider, vhi has about 160 pF of decoupling with a precharge scaled for it, and
       the servo's tail (70 uA) and pass device (54 fingers) are sized for the 170 uA
       square-wave load that the whole macro draws (155 to 166 uA, vhi_toggle), which headroom
       and vhi_loop now apply. The pass device keeps +5.9 mV at ss, 1.08 V, 85 C with the load,
       and every cascode margin 57.3 mV or more (design failures, section Switching core sized
       for the vhi pass device).
     - The rows vhi_pass_saturation_crossings_slow, cascode_saturation, cascode_saturation_burst,
       settle_fs, driver_skew and driver_hold at every corner on the extracted switching core,
       ``make crossings``, and the README's results.

Review of the corners, layout and model landing
-----------------------------------------------

The landing that closed the corners, drew the source matrix and brought the model, the logic's
flow and the datasheet was reviewed as netlists, benches and measurement scripts, and rerun outside
CI on records and cases that the benches do not use.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The wake-up and step measures compared each output with its own final value and returned 0
       when the output never left the band. A macro whose bias never starts, or whose reset
       synchroniser never releases, keeps both outputs near 0 mA and passed wakeup with 0 ns.
     - Blocks wakeup (the row could not fail)
     - Fixed. measure/wakeup.py times each release against the code-128 level of the same run
       (460 to 540 ns), after checking that the outputs sum to 1.8 to 2.2 mA and differ by
       1 +- 0.5 LSB, and fails when an output never leaves the band or is not back in it. The
       steps measure judges each edge against the mean level of the other windows at the same
       code, with the code 0 and 255 levels giving the full scale.
     - Measure tests on a flat record and on a record that settles to the wrong level, and the
       planted fault iref_shunt_on_delayed_pd, which the wakeup row catches at typ, slow and
       fast.
   * - E2
     - The precharge pulse came from an RC charged from pd, so a short pd gave a short
       precharge. After 40 to 70 ns of pd on a running macro the outputs came back within 1 LSB
       only after up to 175.3 ns at typ, 190.4 ns at fast and 190.3 ns at ff, 1.08 V, 85 C.
     - Risks wakeup (9.6 ns left)
     - Fixed. A PMOS gated by pdb charges the delay node at once when pd is asserted, so the
       pulse after release is as long after a short pd as after a long one.
     - The row wakeup_after_pulse (a 40 ns pd from a running macro, at most 200 ns) at every
       corner.
   * - E3
     - The pending reason of the pass device's saturation at ss, 1.08 V, 85 C gave -96.8 mV as
       the best of three attempts, where the third attempt (switches four times wider) reached
       +10.4 mV.
     - Minor (the reason was untrue)
     - Fixed. The reason now gives +10.4 mV and why it was not kept (settle_ns of 11.8 and
       15.2 ns, 60 mV of vhi droop and 55 ps of skew with drivers and decoupling not resized).
       The switching core sized as a whole is later work.
     - The row vhi_pass_saturation_crossings_slow, and steps and driver_check at every corner.
   * - E4
     - The servo's slow part acted through a 0.2 MHz low-pass, so for about 1 us after the
       drivers' load stepped up, vhi and the cascode margins sat up to 6 mV below their DC
       figures, about 49.5 mV at slow and 46.7 mV at ss, 1.08 V, 85 C by that estimate.
     - Risks inl and sfdr at slow after a burst
     - Fixed. The servo returns its sense current without the low-pass, so its gain at the
       crossover equals its DC gain, and the vhi decoupling grew to about 100 pF to keep the
       crossover near 9 MHz, with the vhi precharge widened for it. The margin read before each
       update now dips by about 5 mV one period after the first toggle and stays flat.
     - The row cascode_saturation_burst (benches/burst.sp, 16 toggles and 2 us after) at every
       corner, ``make crossings``, and the planted fault vhi_decoupling_gate_on_vss, caught on
       this row in the CI run of commit 36dd372 and now aimed at vhi_stability.
   * - E5
     - The model's vhi coupling (the mean of the rise and fall fits from the step deck) matched
       the fitting record only. Near 10 MHz the fitted-out spur was 74.97 dBc on the transistors
       and 80.52 dBc in the model, 5.5 dB apart, and the datasheet's spurs at slow and fast were
       the model's alone.
     - Blocks the model's use for long spectra
     - Fixed. The droop counts toggled cells and rings as the servo's pole pair, and the outputs
       follow vhi's rate through a coupling fitted to both step tails. A second record near
       9.96 MHz is compared at typical in CI and at slow and fast by ``make model-corners``, and
       the datasheet says which long-record figures are the model's alone.
     - The row model_spur_agreement_10m at typical, and the planted fault
       model_rate_after_store, which drops the rate coupling from the model.

Review of the review-repairs landing
------------------------------------

The landing of E1 to E5 was read with its CI log and rerun on a clean clone, and records and
mismatch seeds that the benches do not use were run outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The sign-off took 187.7 CPU-minutes in the CI run of 8628e60, a third of it the eight
       mismatch samples on the 256-code ramp (3,497 CPU-s), which leaves a machine of 2 cores
       about 95 to 105 of CI's 120 minutes before the switching core and the pair add theirs.
     - Blocks the switching core and the pair within CI's time
     - Fixed. The mismatch bench holds 36 codes with the clock stopped (benches/held_walk.sp)
       and builds every code from them. It agrees with the ramp within 0.0037 LSB at typical,
       fast and on all eight samples, and takes about 80 s a sample against about 400 s. At slow
       the ramp reads 0.0087 LSB more INL, which a 25 MS/s ramp shows to be its settling. The
       ramp over the samples stays as ``make mismatch-ramp``. The model bench is split, so the
       fault aimed at the 10 MHz record reruns that record alone.
     - The rows inl_mismatch and dnl_mismatch, the planted fault binary_drains_crossed (now aimed
       at monotonic), the
       walk's measure tests, the simulator settings notes (Held-code walk against the ramp) and
       the README's CPU table.
   * - G2
     - The model bench writes the signoff header first and the record deck after it, and
       benches/sfdr.sp set its own vdd of 1.2 V, which ngspice keeps over the header's. Away
       from typical the model's transistor record would have run at 1.2 V.
     - Risks the model's comparison away from typical
     - Fixed. The record decks set no vdd of their own and print the supply they ran at, and
       the model bench fails when it differs from the corner's.
     - tests/test_model_bench.py, in which a record with its own vdd at a 1.08 V corner fails,
       and ``make model-corners``.
   * - G3
     - The pair's gain match over the mismatch samples was to come from codes 0 and 255 of the
       DC sweep, which does not converge on mismatch samples.
     - Blocks the pair's gain-match row in the samples
     - Fixed. Codes 0 and 255 are held in the same kind of walk, a 300 ns transient with clk
       low.
     - The row iq_gain_match_mismatch: codes 0 and 255 of both channels held with the clock
       stopped (benches/iq_gain.sp) on each of the eight samples.
   * - G4
     - On two records between 8 and 12 MHz that the model never saw, its fitted-out spur read
       2.31 and 2.33 dB cleaner than the transistors', the same sign as the 1.93 dB of the
       9.96 MHz row.
     - Minor (within 3 dB, but one-sided)
     - The datasheet says that the model reads the circuit's own spurs about 2 dB optimistic
       near 10 MHz at typical.
     - The row model_spur_agreement_10m.


Cases found drawing the switching core
--------------------------------------

These came up while the switching core was sized and drawn. Each was found by a run named in the
design failures notes and is covered as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - At the matrix's drain pitch (2.7 um) a transistor drawn as fingers across the column has
       fingers under 1.9 um, and the kit's model gives a narrow finger a higher threshold. The
       64/0.3 um switch as 34 fingers needs 0.362 V of gate drive against 0.288 V as one
       finger, and the cascode as 5 fingers loses 27 mV of V3. The replica switch and the
       headroom bench assume one finger, so the burst margin read 11.3 mV on that drawing
       against 71.3 mV on the schematic.
     - Blocks every headroom row on the drawn core
     - Fixed. Every transistor of the steering cells is one finger with its gate along the
       column, and the two switches share their source diffusion.
     - The burst and headroom rows on the extracted core; design failures, section Narrow
       switch fingers in the first drawing.
   * - K2
     - Latch pass devices twice as wide for the fourfold output stage, and in the drawing the
       sel and selb tracks beside q and qb, kicked the held latch at each rising clk edge.
       The outputs glitched by up to 0.54 LSB about 10 ns after each update, so settle_fs read
       10.3 to 10.7 ns and wake-up never settled at typ and fast.
     - Misses settle_fs (a stretch row); wakeup holds
     - Fixed on the schematic by pass devices back at 0.3 um. On the drawing the select tracks
       beside the latch nodes bring the glitch back, and two other track arrangements traded it
       for pair skew over 20 ps, so settle_fs stays open in signoff/pending (settle_fs_drawn).
     - The settle, settle_fs and wakeup rows on the extracted core; design failures, sections
       Clock-edge kick through wide latch pass devices and Select edges kicking the drawn
       latch.
   * - K3
     - NMOS gate pads on the binary cells cannot imitate a switch whose source sits at V2, so
       the binary gates crossed half of vhi 46 to 96 ps early (rising) at slow, and with equal
       switches the binary cells' lower current still moves their gates by up to 24 ps.
     - Minor (the pair crossings stay within 13.8 ps)
     - Every cell has the unary switch and the pads are gone. The per-gate spread with the
       binary currents stays open in signoff/pending (binary_gate_skew).
     - The driver bank's skew row (unary load on every driver) and driver_check's pair skew.
   * - K4
     - Magic writes every finger as a device, and ngspice evaluates each one: the first
       steering drawing gave 2,477 devices against 102, the driver bank 1,107 against 522.
     - Risks the 220 CPU-minute budget
     - Fixed. layout/merge_fingers.py writes each transistor's fingers back as one device with
       ng set, and the source matrix's units of one cell as one device, and the whole-circuit
       configuration names the merged netlists, which signoff checks against the schematic and
       Magic's capacitance.
     - The README's CPU table.

Review of the budget and the assembly plan
------------------------------------------

The plan's simulation budget, the I/Q pair and its assembly were reviewed by hand calculation
against the landed circuit, its flow script and its configuration, and the plan was amended.
H3 and H5 belong to the assembly, which is not built, and are left out of this table until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - A gain trim that steers fractional sources to the outputs adds a static current, which
       moves one output at code 255 but leaves the swing D(255) - D(0) unchanged, so a row that
       reads one output would report a gain match that is not there.
     - Blocks the trimmed gain match and image rejection
     - The gain-match figure is the ratio of the channels' swings D(255) - D(0), each from both
       outputs, and the measure checks each held level against its code. The trim is not built.
     - The rows iq_gain_match and iq_gain_match_mismatch (``measure.iq gain``) and the
       measure's tests.
   * - H2
     - The pgate boost of power_down is sized for one channel. The pair's pgate carries about
       2,080 um2 of gate, so it is still falling when the pulse ends, the vb1 precharge delivers
       little and the wake-up reaches about 220 ns at fast.
     - Blocks the pair's wake-up at fast
     - Fixed. It happened as predicted (242.2 ns at fast with the RC pulse). A timer run by iref
       replaces the RC, so the pulse lasts 55 to 57 ns at every corner, and the boost scales with
       pgate's load (H5). The pair's wake-up bench prints pgate and vb1 when the pulse ends.
     - The rows iq_wakeup and iq_wakeup_after_pulse at every corner.
   * - H4
     - The pair's runs and the extraction bring the sign-off near 245 CPU-minutes if the power
       comes from a whole two-channel record with kit-cell logic, and a power figure from a
       d_cosim record leaves the logic out.
     - Risks the 220 CPU-minute budget and CI on 2 cores
     - The pair's power comes from a 750 ns record with both channels' logic as kit cells
       (benches/iq_power.sp). The static rows read the walk. After CI on 2 cores ran out of time,
       the matrix's units were merged one device a cell, the walk and the clocked records were
       loosened against tight runs, two faults were aimed at shorter benches and the pair's
       short-pulse fault was dropped. The CI run of commit b40c748 still took 335.1 CPU-minutes at
       six simulations at a time; signoff/pending keeps ci_cpu open with the figure.
     - The row iq_power and the README's CPU table.
   * - H5
     - A 15 ns pd on the running pair left vb1 and pgate part-way, and the full boost and precharge
       overshot: 220, 200 and 240 ns.
     - Blocks the pair's wake-up
     - Fixed. Mirror units quartered, boost and precharge cut.
     - The row iq_wakeup_after_short_pulse.
