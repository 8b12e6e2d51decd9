Design review
=============

The plan was reviewed before design, and a second reading of the plan added five
cases. Each finding below names the case that fails, how serious it is, what the
design does about it, and the sign-off row or test that covers it. Rows are the
entries of ``signoff/macsel.limits.toml`` and ``signoff/macsel.toml``, run by
``signoff run signoff/macsel.toml`` on the schematic at every corner. Figures in
the fix column come from ngspice decks run by hand on the schematic while the fix
was made.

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
     - Dip boost in the error amplifier: a VSS-referenced detector coupled to
       VSNS starves a current sink past n Vt ln 1.25, and the surplus (up to
       48 uA) charges Cz. Still missed at ss_cold, VIN = 1.8 V; listed pending.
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
     - Not built yet: the core is not drawn. Listed in ``signoff/pending``.
     - CI wall time of the first run on the extracted core
   * - S1
     - Load release 10 to 1 mA: the amplifier sinks only its tail current, so
       VOUT rises far and no row checks it.
     - Blocks holding VOUT through load steps
     - Overshoot boost: a mirror-image detector pulls up to 5 uA out of N1.
       Project row added; the overshoot is still 0.5 to 2 V and listed pending.
     - Row ``overshoot`` (step bench), every corner, both VIN ends
   * - S2
     - A dip boost with its source on VIN takes a rising VIN for a dip and
       drives VOUT up at power-up, and passes ripple into N1.
     - Blocks start-up and PSRR
     - The detector is VSS-referenced and coupled to VSNS only; its current
       source and the reference rise through 20 us filters. A VIN-referenced
       boost was simulated first and reached 2.1 V at power-up.
     - Rows ``startup_overshoot`` and ``psrr_1k``
   * - S3
     - Injection at VSNS leaves a boost coupled to VOUT in the loop, so the
       margin reads high.
     - Hides a phase-margin miss
     - The detector is coupled to VSNS, so the injection opens every feedback
       path. In its dead zone it also has no small-signal gain.
     - Row ``phase_margin`` (loop bench)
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
