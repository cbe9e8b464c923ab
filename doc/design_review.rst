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
