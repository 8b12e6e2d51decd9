Design review
=============

The plan was reviewed before design, and a second reading of the plan added five
cases (R1 to R7, S1 to S5). The first cut was then run at every corner, and that
run and a second reading of the revised plan added twelve more (F1 to F7, R8 to
R12, in the second table). Each finding names the case that fails, how serious
it is, what the design does about it, and the sign-off row, run or test that
covers it. Rows are the entries of ``signoff/macsel.limits.toml``,
``signoff/core.limits.toml`` and ``signoff/macsel.toml``, run by ``signoff run``
at every corner, with the core extracted from its layout and every other block
on the schematic. Figures in the fix column come from ngspice decks run by hand
on the schematic while the fix was made, unless they name a ``signoff`` run.
In the second table, figures come from ``signoff run signoff/macsel.toml`` on
the commit that carries this file unless they say otherwise. A third reading ran
the landed design again with the nodes of the transient paths saved, and read
the plan of the third transient form and of the modes; it added F8 to F11 and
R13 to R17 (third table), whose figures come from the same run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix taken, or reason for none
     - Covered by
   * - R1
     - 1 to 10 mA step in 1 us: through Rz, N1 moves only 0.175 V per volt of
       droop, so the linear loop alone gives 0.34 to 0.9 V of undershoot.
     - Blocks undershoot
     - First a dip boost coupled to VSNS, which failed as F2 and F3 show; now
       the DC-coupled dip path of F2, and since F8 the third form of the
       transient paths, which meets the row at every corner.
     - Row ``undershoot`` (step bench), every corner, both VIN ends
   * - R2
     - VIN = 1.8 V, ss_cold: a pair in moderate inversion does not fit, and a
       100 kOhm Rz puts the N1 pole at 16 MHz.
     - Blocks phase margin or loop gain
     - Pair near threshold at 0.6 uA a side, Rz = 36 kOhm, Cz = 36 pF. Driver
       degeneration (XRD) holds the 20 mA crossover near 5 MHz.
     - Rows ``phase_margin`` and ``loop_gain_dc`` (loop bench)
   * - R3
     - VIN = 1.8 V, 20 mA, ss_hot: the open loop passes ripple at 0 dB, so PSRR
       is 1 + T(1 kHz).
     - Blocks PSRR at 1 kHz
     - Budgeted as 1 + T. The PCAS diode was widened so that the amplifier
       keeps its gain with N1 at 1.3 V.
     - Row ``psrr_1k`` (psrr bench), VIN = 1.8 V on ss_hot and ss_cold
   * - R4
     - 0.1 mA, ff_hot: the crossover comes within 1.5 to 2.7 times of the
       Rz-Cz zero.
     - Blocks phase margin at 0.1 mA
     - Zero near 120 kHz at typical; Cz was raised from 29 pF to 36 pF after
       ff_hot at 0.1 mA read 44 deg.
     - Row ``phase_margin`` at 0.1 mA on ff_hot
   * - R5
     - VIN = 1.8 V, 20 mA, ss_hot: the OTA output cannot fall to M4's gate, so
       the sense loop rails.
     - Blocks monitor rows and sense margin
     - NMOS follower from EQO to EQG, M4 in its own n-well tied to SD.
     - Rows ``monitor_gain`` and ``sense_phase_margin``
   * - R6
     - Monitor at 2 mA: DIBL of an uncascoded NMOS mirror at VIN = 3.3 V, and
       small devices in the mismatch run.
     - Blocks monitor gain, erodes mismatch
     - Cascoded NMOS mirror output with a plain diode side, 200 um2 NMOS and
       160 um2 PMOS devices.
     - Rows ``monitor_gain`` (both VIN ends) and ``monitor_gain_mismatch``
   * - R7
     - The drawn core has hundreds of PSP instances, and CI time grows past
       30 minutes.
     - Erodes the CI time
     - Measured when drawn: with Magic's 559 transistors the step bench at tt
       took 7 min 9 s against 1 min 22 s on the schematic, so
       ``signoff/macsel.toml`` simulates Magic's netlist with parallel fingers
       merged (``scripts/merge_core.py``, 1 min 23 s) and every capacitor kept.
     - CI wall time of ``.ci/run``, given in the README
   * - S1
     - Load release 10 to 1 mA: the amplifier sinks only its tail current, so
       VOUT rises far and no row checks it.
     - Blocks holding VOUT through load steps
     - First an overshoot boost pulling out of N1, then the release path and
       sink of F1. Project row added; still missed, listed in
       ``signoff/pending``.
     - Row ``overshoot`` (step bench), every corner, both VIN ends
   * - S2
     - A dip boost with its source on VIN takes a rising VIN for a dip and
       drives VOUT up at power-up, and passes ripple into N1.
     - Blocks start-up and PSRR
     - The coupled detectors are gone (F3). The DC-coupled paths compare VFB
       with VREFS, and at power-up a reset empties the soft-start capacitor
       until the bias is up and a 30 us filter holds the dip path's bias off
       (doc/failures/startup_dip.md).
     - Rows ``startup_overshoot`` and ``psrr_1k``
   * - S3
     - Injection at VSNS leaves a boost coupled to VOUT in the loop, so the
       margin reads high.
     - Hides a phase-margin miss
     - At the nominal corners every transient path sits in its dead zone at
       rest, where its output carries only leakage (2.4 nA on GATE and 49 nA
       in the sink at ff_hot in hand-run operating points), so it has no
       small-signal gain. With mismatch a path can rest partly on and lower
       the margin, and no row judges the loop under mismatch.
     - Row ``phase_margin`` (loop bench), at the corners without mismatch
   * - S4
     - The sense loop at 0.1 mA: the SD pole falls with M4's current and no row
       checks it.
     - Hides an oscillating sense loop
     - Project row added.
     - Row ``sense_phase_margin_light`` (senseloop bench at 0.1 mA)
   * - S5
     - A signed VOUT error passes a low or dead output.
     - Hides a missed VOUT
     - ``measure.plateaus`` prints the absolute error of every settled plateau.
     - ``tests/test_plateaus.py`` (low, dead and high output, unequal errors in
       both orders)

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix taken, or reason for none
     - Covered by
   * - F1
     - 10 to 1 mA release, ss_cold, 3.3 V: N1 falls at 0.11 V/us and VOUT
       sits at 3.27 V for 2 us; at least 387 mV over on every corner.
     - Blocks holding VOUT
     - A release path sources into GATE from VIN and a bounded sink
       (``circuit/release_sink.spice``) pulls VOUT down, capped at 160 times a
       copy of the driver current. The overshoot is 124 to 196 mV, met at
       every point (doc/attempts/overshoot.md, attempt 23). The release from
       20 mA is met since the sink of F9 (overshoot attempts 31 to 35).
     - Row ``overshoot`` (step bench), every corner, both VIN ends
   * - F2
     - 1 to 10 mA step, ss_cold, 1.8 V: the dip path's PMOS cascode barely
       turns on and VOUT stays at 50 mV for 4 us.
     - Blocks undershoot
     - The dip path compares VFB with VREFS through a PMOS comparator whose
       source a folded follower holds one VSG above VREFS, with a dead zone of
       1.25 times the comparator's rest current, and sinks 20 times the excess
       from GATE. No device depends on VIN - PCAS. The ss_cold collapse is
       gone (257 mV at 1.8 V), but 319 mV remained at ss_hot, where the path
       ran out of headroom near 45 uA. F8 gives the form that meets it.
     - Row ``undershoot`` at ss_cold and ss_hot, 1.8 V
   * - F3
     - 20 to 0.1 mA release, any corner: the coupled detectors read VOUT's
       return as a dip and drive each other in a relaxation oscillation that
       does not stop.
     - Blocks holding VOUT
     - No path remembers VOUT. After the release VOUT settles within a few
       microvolts at every point, and it is back in the regulation band 50 us
       after every edge. At ff_cold and 3.3 V the dip path still rings on the
       step up (doc/failures/light_load_dip.md). F9 gives the form that damps
       it; ``range_undershoot`` stays listed in ``signoff/pending``.
     - Rows ``range_ripple``, ``range_recovery``, ``range_undershoot`` and
       ``range_overshoot`` (fullrange bench), every corner, both VIN ends
   * - F4
     - Mismatch run, 2 mA: 16 seeds from -3.8 % to +11.4 %, about 4 % sigma
       from four terms of similar size.
     - Blocks monitor_gain_mismatch
     - Sense device split into two 6 um fingers as separate instances, placed
       common-centroid; pass modelled as ten row instances, as drawn; NMOS
       mirror at 1000 um2 a device, PMOS mirror at 640 um2. Sigma fell to
       1.5 % at 2 mA and 0.7 % at 20 mA (doc/attempts/monitor_mismatch.md).
     - Row ``monitor_gain_mismatch``
   * - F5
     - Every AC and DC bench took its operating point from a 1 ms transient.
     - Hides a wrong operating point
     - The coupled detectors that failed Newton at 3.3 V are gone, and
       ``rshunt=1e12`` lets Newton solve the stacked off devices of the new
       paths at ff_cold. The 1 ms fallback stays as a last resort. With the
       release sink of attempt 11 no run at the five corners used it; the
       wider sink of attempt 23 brought it back in 38 of 174 runs; F10 gives
       what removed it (doc/failures/operating_point.md).
     - signoff's transient-fallback note in ``signoff run
       signoff/macsel.toml``; doc/crossed_corners.md
   * - F6
     - Ground current at tt: 178 uA, 100 uA of it in the dip detector.
     - Erodes ground_current
     - The paths and the sink draw 2.3 uA at tt against the amplifier's 2.5 to
       2.6 uA. Ground current is now 34 to 35 uA, so the stretch goal is met.
     - Rows ``ground_current`` and ``ground_current_low``
   * - F7
     - Function bench at tt, 0.1 to 2 mA: VOUT dips to 1.06 V, then rises to
       1.38 V.
     - Erodes holding VOUT
     - The fixed 48 uA into Cz is gone; each path feeds a fifth of its GATE
       current into Cz, so the feed follows the error.
     - Rows ``function_vout`` and ``function_vout_typical``; fullrange rows
   * - R8
     - Paths into N1 must cross at 23 MHz or more through the N1 and gate
       poles.
     - Blocks holding VOUT
     - Both paths act on GATE. The loop that an active path closes still has
       two near-integrators at light load (GATE and VOUT), which is why the
       paths are kept gentle and the step rows stay open.
     - Step and fullrange benches; ``range_ripple``
   * - R9
     - A cap that copies the driver current is wrong by the step ratio until
       Cz has slewed.
     - Blocks full-range steps
     - The dip path has no copy cap; its slope is bounded by 10 kOhm in the
       comparator's source. Only the sink is capped by the driver copy, where
       a release makes the copy large. A form that biased the paths from the
       gate diode's current was damped but too slow at 0.1 mA (undershoot
       attempt 11).
     - Fullrange rows
   * - R10
     - A larger pass array lowers the 0.1 mA margin on ff_hot.
     - Blocks phase_margin or mismatch
     - The array was not grown. The sense split keeps C_G; the phase margin
       at 0.1 mA on ff_hot is 48.3 deg on the schematic core with the first
       paths, and 46.3 deg with the extracted core and the final paths.
     - Row ``phase_margin`` at 0.1 mA on ff_hot
   * - R11
     - A one-end-fed Metal2 VIN spine puts a sense finger 3.5 % off.
     - Erodes monitor_gain on silicon
     - VIN and VOUT come over the array in TopMetal1 and TopMetal2 with via
       stacks into every row, each stack carrying the same current. The hand
       calculation in ``layout/core.md`` gives at most 0.031 % at 20 mA and
       0.008 % at 2 mA.
     - Hand calculation in ``layout/core.md``
   * - R12
     - A pass that only turns off leaves the overshoot to drain through the
       load and divider.
     - Blocks overshoot and the return to regulation
     - Release sink, see F1. VOUT is back in the regulation band 50 us after
       every edge at every point.
     - Rows ``overshoot`` and ``range_recovery``

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix taken, or reason for none
     - Covered by
   * - F8
     - 1 to 10 mA step, ss_hot, VIN = 1.8 V: the dip loop rings at about
       7 MHz, then its comparator runs out of drain headroom, and VOUT falls
       319 mV. A memoryless path on GATE keeps 45 deg only while
       100 beta g <= gm_D C_OUT / C_G, about 8 mS at 1 mA against the 36 mS
       the step needs.
     - Blocks undershoot
     - Third form of the transient paths in ``circuit/transient_paths.spice``:
       a comparator into a common-gate input held near 0.25 V, and a lead
       from VSNS that puts a zero at or below the gate pole
       (doc/transient.md). The step reads 207.9 mV at worst (ss_hot, VIN = 1.8 V). The 0.1 to 20 mA
       step still misses at VIN = 1.8 V; listed in ``signoff/pending``.
     - Row ``undershoot`` (step bench); the dip and release AC runs of
       ``paths/paths.toml`` at 0.1, 1 and 20 mA on every corner
   * - F9
     - 0.1 to 20 mA, ff_cold, VIN = 3.3 V: the dip and release paths drive
       each other at 9 MHz for about 2 us, and VOUT swings between 0.06 and
       1.70 V.
     - Blocks holding VOUT
     - Each path is damped at full slope, their dead zones do not overlap,
       and the release sink's comparator has headroom, a lead and a feed out
       of Cz (overshoot attempts 31 to 35). No point or sample locks into a
       limit cycle, and the release from 20 mA is met everywhere. The ten
       points leave at most 4 extrema beyond 25 mV (ss_cold, VIN = 1.8 V, one
       over the row) and the four samples at most 5. One sample misses the
       250 mV undershoot. Both rows are listed in ``signoff/pending``.
     - Rows ``range_ringing``, ``range_undershoot_mismatch``,
       ``range_ripple_mismatch`` and the other ``range_`` rows
   * - F10
     - 38 of 174 runs took their operating point from the transient fallback,
       with the release sink's midpoint between two off devices.
     - Hides a wrong operating point
     - Every node of the paths rests on a device that conducts, and the
       sink's feed out of Cz has its gate coupled to SD through a capacitor
       and resting at VSS (doc/failures/sink_feed_operating_point.md).
       No bench run of ``signoff run signoff/macsel.toml`` takes the fallback.
       One ngspice run inside the model bench still does (the core's gate
       ramp at ss_cold, which starts with the pass off); listed in
       ``signoff/pending``.
     - signoff's fallback note in ``signoff run signoff/macsel.toml``
   * - F11
     - Monitor mismatch, 16 seeds: sigma 2.7 % at 2 mA and 1.3 % at 20 mA,
       against 1.5 % and 0.7 % when the sense path was sized. A standing
       current of the paths or the sink would read as load.
     - Erodes monitor_gain_mismatch and the trim budget
     - The spread is attributed by device group from 64 seeds
       (``make spread-record``, doc/monitor_spread.md); the sense fingers
       carry most of it: 2.32 % sigma at 2 mA and 1.06 % at 20 mA. The sink's
       dead zone now lies above the amplifier's offset, and it draws at most
       53 pA from VOUT in any sample; the paths draw nothing from VOUT.
     - Row ``monitor_gain_mismatch``; the ``monitor_spread`` record
   * - R13
     - VSEL tap switch: an hv NMOS gated by a 1.2 V bit with its source at
       0.6 V is megaohms, and the VFB pole falls under the crossover.
     - Blocks every row once the multiplexer is in
     - Open. The modes are not built yet; their plan gates every switch at
       VIN levels through a level shifter.
     - The output-voltage rows of the modes, when built
   * - R14
     - All-low codes: switches gated by the bits themselves select no tap,
       and the macro has no 1.2 V rail for inverters.
     - Makes the plan impossible as written
     - Open. The modes are not built yet; their plan gives each bit a level
       shifter to VIN with both polarities.
     - Every specification row run with all codes low, when built
   * - R15
     - A one-point trim at 10 mA leaves about +3.2 % at 2 mA, because the
       threshold terms scale with gm/ID.
     - Blocks the trimmed-error row
     - Open. The modes are not built yet; their plan is a two-point trim,
       gain at 20 mA and offset at 2 mA.
     - The trimmed-error row, when built
   * - R16
     - An internal minimum load is drawn through the pass and the sense
       device, so the monitor reads it as load.
     - Blocks monitor_gain_mismatch
     - The design has no minimum load. The light-load start is held by the
       dip path's lead instead, and the sink draws from VOUT only above its
       dead zone.
     - Rows ``monitor_gain`` and ``monitor_gain_mismatch``; the
       ``monitor_spread`` record
   * - R17
     - An amplifier tail that follows the driver copy moves the 20 mA
       crossover onto the gate pole.
     - Blocks phase_margin at 20 mA
     - The tail is fixed. The phase margin at 20 mA is 51.5 deg at worst (ff_cold, VIN = 3.3 V).
     - Row ``phase_margin`` at 20 mA
