Husla design review
===================

1 Findings
----------

The plan was reviewed against the specification before design work. The
table below keeps each finding with its failing case, its severity, the
fix and the run or test that covers it. Findings R9 and R10 came from a
second reading of the plan, and R11 to R18 from a review of the first cut
of the whole macro. Figures are from schematic runs at tt unless the row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After a long standby VCL has drifted up through the off clamp, so
       the first read runs near full swing and VREP is off by about 0.2 V.
     - serious
     - A falling-edge register raises RDE half a cycle before a read. C_VCL
       is 0.3 pF with a 16 uA bleed. The replica is a scaled copy pulsed by
       WLEN, so the droop is common to WL and VREP.
     - march_rows, whose first cycle is a read from the standby operating
       point, at every corner (replica_tracking, access_time)
   * - R2
     - Benches without trim put the WL near 0.51 V at ss_cold, and access
       takes about 13 ns.
     - serious
     - Every bench that uses the read wordline first runs production trim
       on the macro at 27 C and 1.2 V with the corner's process and
       mismatch sample, then runs at the corner on the chosen code.
     - the code printed by trim, snm, march and power, and
       tests/test_same_mismatch.py, which prints one device's threshold
       shift from the trim run and from the main run
   * - R3
     - The weakest of 128 access devices at ss_cold finds about 55 mV of
       split at a nominal SAE time.
     - serious
     - Sense amplifier input pair of 4.0/0.26 um (1.04 um2) with a measured
       offset sigma of 7.9 mV. The SAE chain is sized for a 3-sigma access
       device at ss_cold.
     - march_rows at ss_cold and sf_cold with mismatch, and the
       sense_offset bench (30 samples, own row of 8 mV or less)
   * - R4
     - The benches and planted faults overrun 120 minutes on 2 cores, and
       one unsplit march of all words overruns a bench's time-out.
     - serious
     - The march is split into march_full and march_inverse, benches use a
       0.5 ns step, the planted fault is aimed at the trim bench, and
       the whole-macro decks use the KLU solver.
     - the time of each bench in the README and the wall time of CI. With
       the whole-macro decks solved by KLU, CI took 36 minutes on 8 cores
       and 114 minutes on 2, inside the limit but over the 30-minute aim,
       so the CI time stays on the pending list.
   * - R5
     - A replica with 16 access gates held on through the read never droops
       with VCL.
     - moderate
     - The dummy WL has 32 access gates and the row's wire, pulsed by WLEN.
     - replica_tracking
   * - R6
     - With IREF missing the trim script returned a code about 0.2 V off.
     - moderate
     - The trim script fails on non-monotonic readings, a step outside 5 to
       40 mV, or no code within 20 mV of 0.78 V.
     - tests/test_trim.py with the cases in tests/cases
   * - R7
     - A running CLK in standby clocks 22 flip-flops, about 32 uA.
     - moderate
     - A clock gate on the registered CS stops every register but the CS
       and RDE registers. The data registers are clocked in writes only.
     - standby at ff_hot with CLK running (standby_current)
   * - R8
     - Clamp and mirror mismatch between the main path and the replica
       leaves no room in the 30 mV trim row.
     - moderate
     - Mirror devices of 4 um2, clamp segments of L 0.5 um in 1 um fingers,
       codes for equal steps of about 21 mV.
     - replica_tracking with two mismatch samples a corner. The recorded
       30-sample run of the trim bench has not been made yet.
   * - R9
     - The access time, rows 0 and 15 and the model's agreement must be
       judged on the extracted array, but their benches run the schematic
       with an estimated bitline. A drawn bitline heavier than the estimate
       shrinks the split at SAE, and the schematic would still pass.
     - serious
     - The core (array, drivers, clamp and replica) is drawn in Magic and
       every macro bench lists husla_core with its layout, so it runs on
       the extraction. Each bitline carries 20 fF of extracted wiring
       against the 6.4 fF estimated before.
     - march_rows, march_full, march_inverse, power and standby simulate
       the extracted husla_core at their corners, and core_trim runs
       production trim on the extracted core alone
   * - R10
     - VREP had no defined load or measuring state. With 2 pF on the
       replica clamp node the replica no longer droops with the WL, and a
       pulsed dummy WL reads about half its level on a DC meter.
     - serious
     - The dummy WL reaches VREP through a 0.5 Mohm rhigh resistor. Trim is
       a settled reading with CS high, WE low and CLK held high in a read.
       Every macro bench loads VREP with 2 pF.
     - trim (replica_dc_mv, the dummy WL against the selected WL with the
       pin loaded) and replica_tracking in march_rows
