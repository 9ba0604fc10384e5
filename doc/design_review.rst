Husla design review
===================

1 Findings
----------

The plan was reviewed against the specification before design work. The
table below keeps each finding with its failing case, its severity, the
fix and the run or test that covers it. Findings R9 and R10 came from a
second reading of the plan, R11 to R18 from a review of the first cut
of the whole macro, and R19 to R27 from a review of the drawn core, the
model and the BIST. Figures are from schematic runs at tt unless the row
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
   * - R11
     - The power bench wrote and read words that all held 0xAAAA, so D, Q
       and A0 never toggled and 128.2 uA was a best case. On words 0 to 4
       of the checkerboard the first cut drew 141.6 uA.
     - serious
     - The power bench writes then reads words 0 to 4, whose neighbours
       hold opposite data. Pulse-clocked data latches, a clock-gated
       read-mode register, single-edge delay chains and 0.45 um precharge
       devices bring the extracted macro from 156.2 to 137.5 uA in the CI
       sign-off of commit 6315074. The row is still open (failure 25).
     - power at tt (supply_current)
   * - R12
     - The input pair's kickback on the floating bitlines eats part of a
       small split, and the offset bench drove its bitlines through
       1 kohm, so it could not show it.
     - serious
     - The offset bench senses a precharged, floating 16-cell column with
       the extracted bitline capacitance, at tt, ss_cold and sf_cold.
       march_rows prints the smallest split at SAE over every bit read,
       held by the sense_split row at six sigmas of the 8 mV offset row.
       In the CI sign-off of commit 6315074 the split at ss_cold is
       17.3 mV and the offset 9.3 mV at tt, so both rows are open
       (failures 26, 27).
     - sense_offset (sense_offset), march_rows (sense_split), both open on
       the pending list
   * - R13
     - The selected wordline floated at both ends of a read, and the read
       pull-up's gate edge lifted it by up to 170 mV.
     - moderate
     - The driver's pull-down stack takes both pull-up gates, so the
       wordline is driven low the moment RD or WR falls. The largest rise
       above the settled level is held to 100 mV, which costs about 30 mV
       of read SNM against 189 mV of margin at the worst corner.
     - march_rows (wordline_overshoot)
   * - R14
     - PRE_N fell 0.15 to 0.17 ns after the selected wordline went below
       0.1 V, a fixed delay with no margin for mismatch.
     - moderate
     - The precharge hold chain releases PRE_N well after the wordline
       pull-down. The gap is held to 200 ps or more, about half the
       smallest gap found at ff_hot.
     - march_rows (precharge_gap)
   * - R15
     - Trim read an internal node behind the VREP isolation resistor, and
       a 10 Mohm meter at the pin would read about 37 mV low.
     - moderate
     - Trim and the level benches read v(vrep) through the tester's meter
       as section 4 of the README states it (1 Gohm, 1 nA, with 2 pF of
       pin load).
     - trim and core_trim (wordline_trim, wordline_range)
   * - R16
     - Every bench put 2 pF on IREF, which the pins table did not promise.
     - moderate
     - A 1 pF MIM capacitor on IREF inside the replica, and every macro
       bench drives IREF from a 4 uA source with 10 Mohm and 0.2 pF, as
       the pins table states.
     - march_rows (replica_tracking, access_time), trim
   * - R17
     - Standby current was 9.94 uA against 10 at ff_hot with no room for
       mismatch.
     - moderate
     - The clock-gated read-mode register stops in standby, and the data
       latches replace 16 flip-flops whose clock buffers ran with CLK.
       The standby bench also prints the leakage with CLK stopped, and
       `make standby-mismatch` records 10 samples at ff_hot.
     - standby at ff_hot (standby_current), the recorded mismatch run
   * - R18
     - The first cut's runs took about 238 CPU minutes, 114 minutes on 2
       cores, before the extracted core was added.
     - moderate
     - Macro decks run at reltol 1e-3 with KLU, and the main deck's
       figures were compared once with reltol 1e-4 (failure 24). The CI
       time stays open on the pending list with its measured figure.
     - CI's wall time on 8 cores, measured, and on 2 cores, estimated
   * - R19
     - The first read after a long standby starts with VCL drifted toward
       VDD. The 16 uA bleed pulls its 0.71 pF at 22.5 mV/ns at ss_cold, so
       the wordline overshoots by 114 to 128 mV, and the replica's clamp
       node parks 24 to 66 mV above VCL, so the dummy wordline stands
       22 mV off WL0 at SAE.
     - serious
     - A one-shot BST from the control fires only when RDE rises with a
       standby cycle since RDE was last high. It switches a boost sink of
       26 to 38 uA, mirrored from IREF, onto each clamp node for 6 ns at
       ss_cold and 3 ns at ff_hot. The replica's clamp node carries 15 dummy
       read pull-ups, so both nodes park at one standby level.
     - march_rows at every corner, whose first read follows a long standby
       (wordline_overshoot, replica_tracking), and its count of boosts
       outside a wake-up (boost_misfires)
   * - R20
     - The supply current is 140.3 uA at tt against 130 uA. The sense
       amplifiers take 72.8 uA in read cycles, mostly the latch's crowbar
       and the integrator reset.
     - serious
     - Both bleeds run at 8 uA (1:2 from the reference) with every clamp
       segment half as wide, so each code keeps its level. The strobes into
       the core keep only 10 fF of wire to the core's edge. Eight second
       stages and sizings of the sense amplifier were tried and none was
       kept (Husla design failures, sections 41 and 42).
     - power at tt (supply_current), sense_offset at tt, ss_cold and
       sf_cold, march_rows (sense_split), and the block breakdown of
       `make power-breakdown`
   * - R21
     - The clamp gate pass sat in a well on VCL while its drain GC stood
       at VDD in standby and writes, a forward-biased p+ junction that
       pushed 1.39 uA into VCL at ff_hot. The read pull-up's drain goes to
       VDD in every write with its well on VCL.
     - moderate
     - The pass's n-well is on GC, which never stands below VCL and is the
       pass's source when it conducts. In a block run of the full-size
       clamp at ff_hot (schematic, before the clamps were halved) it pushes
       0.225 uA into VCL in a write against 1.393 uA. The read pull-up is
       left on its VCL well: in a block run of the same clamp with 16
       drivers, one write at 1.32 V and 125 C adds 2.46 fC to VCL, which
       ends the write 6.5 mV higher and is back within 7 uV at the next
       read's clock edge. The kit's sg13_lv_pmos is a four-terminal
       PSP device with source and drain junctions to its bulk only, so no
       vertical PNP current to the substrate is modelled.
     - a clamp block run at ff_hot (current into VCL in standby and in a
       write), a block run of one write at 1.32 V and 125 C, and
       standby_current
   * - R22
     - Q was the output latch's own node, so a customer's load on the pin
       loaded the held state.
     - moderate
     - Q is driven by an inverter on the hold latch's complement node.
       With the characterised load (one sg13g2_inv_1 and 10 fF) it adds
       9 ps at tt and 23 ps at ss_cold to the slower edge from SAE to Q,
       and 2.0 to 2.9 ps for every further fF at tt.
     - march_rows at ss_cold (access_time) and power, both with one
       sg13g2_inv_1 and 10 fF on every Q
   * - R23
     - A CS edge in the low phase of a standby cycle clocked the read-mode
       register mid-phase, so RD and SAE could fire with no wordline and
       move Q.
     - moderate
     - RDE and the read phase that makes RD and SAE also take the
       registered CS, so a cycle whose falling edge sampled CS low turns on
       no bleed, boost, read strobe or SAE, whatever CS does in its low
       phase.
     - march_rows, where CS rises in the low phase of a standby cycle and
       drops in the low phase of a read (mode_change)
   * - R24
     - The model's strobe and wordline timing came from a whole-macro deck
       like the array read it is compared with, so its access agrees by
       construction.
     - serious
     - Every model parameter is to come from a block run (the control
       alone, one driver with its row, the amplifier alone, the output
       stage alone), with the read current integrated over the wordline's
       rise.
     - model_access and a held-out point of the model, not yet run
   * - R25
     - A linearised read current makes the modelled split Gaussian, so the
       failure tail at ss_cold is five to six orders too high.
     - moderate
     - The access threshold shift is to be mapped through the read current
       law without linearising, and compared with a column Monte Carlo.
     - the model bench's pfail figures and `make column-mc`, not yet run
   * - R26
     - The checkerboard cannot see an address fault on A1 to A3, because
       words of equal parity hold equal data.
     - moderate
     - A second BIST mode with address-unique data, beside the
       checkerboard.
     - the bist bench with an A3 fault patched into a copy of the model,
       not yet run
   * - R27
     - The BIST has never driven the transistors, and the behavioural
       model checks 1 ns of setup against the datasheet's 15 ns.
     - moderate
     - A mixed-signal run of the BIST's RTL against the macro with its
       extracted core, and setup and hold characterised on the transistors.
     - `make bist-transistors`, not yet run
   * - R28
     - Word 15 written between reads of words 0 and 1 drew 134.6 uA at
       tt.
     - moderate
     - Address latches open in the low phase, predecode A1 A0 gated by
       WLEN.
     - power at tt, larger workload mean (supply_current)
   * - R29
     - With no BIST output delay the model flagged CS hold and the BIST
       passed two unknown words.
     - moderate
     - Model's CS and WE windows refer to the sampling falling edge.
     - bist with no delay, unknown compares counted
