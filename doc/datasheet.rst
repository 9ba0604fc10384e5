Husla SRAM macro datasheet
==========================

1 Design
--------

Husla (``husla_macro``) is a 256-bit single-port 6T SRAM hard macro of 16
words of 16 bits on IHP SG13G2. It is built from sg13_lv MOS devices and a
few kit standard cells, and runs at 1.2 V (1.08 to 1.32 V) from -40 to 125 C
with a 50 MHz clock. Reads use a reduced-swing wordline that is trimmed once
in production, and writes use a full-swing wordline.

1.1 Blocks
~~~~~~~~~~

The macro contains the blocks below. The core (array, wordline drivers,
clamp and replica) is drawn, and the macro benches simulate its extracted
netlist. The other blocks are simulated from their schematics with estimated
wire loads.

================  ====================================  ===========================================================  =========
Block             Cell                                  Contents                                                     View
================  ====================================  ===========================================================  =========
Array             husla_array, husla_bitcell            16 x 16 cells, access 0.30/0.13 um, pull-down 0.60/0.13 um,  drawn
                                                        pull-up 0.15/0.15 um
Wordline drivers  husla_wl_driver                       16 drivers, read pull-up 5 um from VCL, write pull-up        drawn
                                                        1.5 um from VDD
Clamp             husla_clamp                           trimmed PMOS clamp, 8 uA bleed, wake-up boost, 0.3 pF on     drawn
                                                        VCL
Replica           husla_replica                         clamp copy, one driver, 15 dummy read pull-ups, dummy        drawn
                                                        wordline of 18 gates, 0.5 Mohm to VREP, 1 pF on IREF
Control           husla_control                         falling-edge mode registers, address and data latches,       schematic
                                                        strobes, SAE delay and wake-up strobe
Decoder           husla_decoder                         static 4 to 16 row decoder, A1 A0 predecode enabled by WLEN  schematic
Columns           husla_precharge, husla_write_driver,  precharge, NMOS write driver and double-tail latch sense     schematic
                  husla_sense_amp                       amplifier with held and buffered output, one set a column
================  ====================================  ===========================================================  =========

1.2 Read wordline
~~~~~~~~~~~~~~~~~

While a cell is read, its access devices are weakened by a wordline held
well below VDD. The read pull-up of the selected driver is supplied from the
clamp node VCL, and its n-well is tied to VCL to avoid back bias. VCL is
held one PMOS diode drop below VDD by the clamp, a diode-connected PMOS of L
0.5 um, against an NMOS bleed of 8 uA mirrored 1:2 from the 4 uA reference
at IREF. TRIM[2:0] sets the clamp width from 4.5 to 56 um in seven steps of
about 21 mV, and the trimmed read wordline sits near 0.78 V at 27 C and 1.2
V. The clamp gate is joined to VCL through a PMOS pass and the bleed is
switched on only while RDE is high. The pass sits in an n-well on the gate
line, which never stands below VCL, so none of its p+ junctions is forward
biased while the gate line is held at VDD. VCL carries 0.3 pF of MIM
decoupling.

The pull-down stack of each driver takes the gates of both pull-ups. The
wordline is therefore pulled low as soon as RD or WR falls.

1.3 Replica
~~~~~~~~~~~

The replica contains a full-size copy of the clamp and bleed, one wordline
driver and a dummy wordline of 18 access gates, whose extracted load matches
a row of the array within 1 fF. The dummy wordline is raised by WLEN in a
read and follows the droop of VCL as the selected wordline does. Fifteen
dummy read pull-ups, off and with their drains low as in the unselected
rows, give the replica's clamp node the wells and junctions that VCL
carries, so the two nodes park at one standby level. It reaches
the VREP pin through a 0.5 Mohm rhigh resistor, where production trim reads
it (section 4). The IREF diode of both bleed mirrors is placed in the
replica with 1 pF of decoupling.

1.4 Cycle
~~~~~~~~~

CLK high is the access phase and CLK low the precharge phase. The falling
CLK edge samples CS and WE into two mode registers half a cycle before the
access edge. A read (CS high, WE low) raises RDE at that edge, and the clamp
and bleed pull VCL down from its standby level before the wordline rises. A
write (CS high, WE high) sets the write mode. The address latches are open
in the low phase of an access cycle and close at the rising edge, which
starts the access, so a new address settles in the decoder while the
wordlines are off.

In a read, RD and WLEN rise with CLK and the selected wordline rises to VCL.
The SAE delay chain fires the sense amplifiers once the bitline split has
developed, and the output latch of each column takes the result and holds Q
until the next read. SAE falls with CLK.

In a write, the data latches are open for a pulse of 0.8 to 1.3 ns after the
rising edge, and WRE then lets the write driver of each column pull one
bitline low. The selected wordline rises to VDD.

When CLK falls, the wordline is pulled low. The precharge stays off until
the wordline is below 0.1 V and then restores the bitlines to VDD in the low
phase.

1.5 Standby and power-up
~~~~~~~~~~~~~~~~~~~~~~~~

CS sampled low at a falling edge puts the macro in standby. RDE falls, which
turns the clamp off and switches the bleed off, and the registered CS stops
the access clock and keeps the address latches closed, so only the CS
register is clocked. The precharge holds
the bitlines at VDD. VCL and the replica's clamp node are then held only by
leakage and drift up toward VDD. When RDE next rises, the control fires one
wake-up strobe BST, which switches a boost sink of 26 to 38 uA, mirrored
from IREF, onto each clamp node for about 6 ns at ss_cold and 3 ns at
ff_hot. Both nodes then reach their read level before the wordline rises.
BST fires only when a standby cycle has passed since RDE was last high, so
a read or write that follows a read never sees it.

The mode registers have no reset. After power-up, CLK must run with CS low
through one falling edge before the first access, because a rising edge
before that may write D into the addressed word.

2 Pins
------

The macro ``husla_macro`` has the pins below.

=========  =============  ===================================================================
Pin        Direction      Function
=========  =============  ===================================================================
VDD, VSS   supply         1.2 V nominal
CLK        input          50 MHz clock, 50 % duty, high is the access phase
CS         input          macro select, low for standby, sampled on the falling edge
WE         input          high for a write, low for a read, sampled on the falling edge
A[3:0]     input          word address, latched in the low phase and held from the rising edge
D[15:0]    input          write data, held 2 ns after the rising edge of a write
Q[15:0]    output         read data, held until the next read, buffered
TRIM[2:0]  input          clamp width code, static
IREF       input          4 uA into the pin, 1 pF of decoupling inside the macro
VREP       analog output  replica read wordline behind 0.5 Mohm, up to 2 pF of load, for trim
=========  =============  ===================================================================

The macro benches drive the inputs through 500 ohm with 100 ps edges and
load each Q with one kit inverter (sg13g2_inv_1) and 10 fF, the load that Q
is characterised with. Each Q is driven by an inverter of its own, so a
heavier load slows Q but never reaches the output latch. At tt every
further fF adds 2.0 ps to a rising and 2.9 ps to a falling Q (16 sense
amplifiers on the SAE driver with 10 and 30 fF on Q, schematic, nominal
devices). IREF is driven
from a 4 uA source of 10 Mohm with 0.2 pF, and VREP carries 2 pF with the
meter of section 4. The 4 uA at IREF comes from the reference and is not
part of the supply figures.

3 Timing
--------

CLK runs at 50 MHz with a 50 % duty cycle, the only frequency that was
simulated. CS and WE are sampled only on the falling edge before the access
edge, so they must be valid half a cycle (10 ns) ahead of the rising edge
and held through that falling edge. A CS edge after that falling edge,
in the low phase, is ignored until the next falling edge. A is taken by
latches that are open in the low phase of an access cycle and close at the
rising edge. D is
taken by latches that close 0.8 to 1.3 ns after the rising edge of a write,
so D must be held 2 ns after it. Q changes only in a read, and is held until
the next one.

The access time runs from CLK at VDD/2 to Q at VDD/2, timed for each bit
whose Q held the other level at the clock edge. In the benches the inputs
change 5 ns after a rising edge. CS and WE then arrive 5 ns before the
falling edge that samples them, and A and D 15 ns before the rising edge.
Shorter setup and hold times of A and D were not simulated. The table below
gives the timing with the run that each figure comes from.

=======================================  ====  ====  ====  ================================================================
Parameter                                Min   Max   Unit  Source
=======================================  ====  ====  ====  ================================================================
CLK frequency                            50    50    MHz   specification, all macro benches
CLK high time                            10          ns    all macro benches
CS, WE valid before the rising edge      10          ns    sampled on the falling edge half a cycle ahead
A, D setup before the rising edge        15          ns    bench drive, not simulated shorter
A hold after the rising edge             5           ns    bench drive, not simulated shorter
D hold after the rising edge of a write  2           ns    deck of the control block alone, latch closing at 0.8 to 1.3 ns
                                                           (nominal devices at tt, ss at 1.08 V and -40 C, ff at 1.32 V and
                                                           125 C)
Access time, CLK to Q                    3.25  6.89  ns    march_rows, extracted core, sign-off of commit 86fcb43 (ff_hot
                                                           sample 1 and ss_cold sample 2), limit 8 ns
=======================================  ====  ====  ====  ================================================================

4 Production trim
-----------------

Trim is a settled DC reading at 27 C and 1.2 V. CS is held high and WE low,
and CLK is stopped high in a read. RDE, WLEN and the dummy wordline then
stay up. Each of the eight TRIM codes is applied in turn, and VREP is read 6
us after the code changes, once the pin has settled through the 0.5 Mohm
resistor. The meter must have an input resistance of 1 Gohm or more and a
leakage of 1 nA or less, and the pin with its wiring may carry up to 2 pF. A
10 Mohm meter would read about 37 mV low.

The code whose reading lies nearest 0.78 V is chosen, and TRIM[2:0] must
hold it whenever the macro runs. The trim script (``husla/trim.py``) fails
when a reading is missing or garbled, when the readings are not monotonic in
the code, when a step lies outside 5 to 40 mV, or when no code reads within
20 mV of 0.78 V.

Each bench that uses the read wordline first runs this trim on the whole
macro at 27 C and 1.2 V, with the corner's process and mismatch sample, and
then runs at its corner on the chosen code. The sign-off of commit 86fcb43
chose the codes below on the extracted core, as that of commit e339ea9 did.

=======  ====  ================  ======  =====================
Corner   Code  Trimmed wordline  Error   VREP against wordline
=======  ====  ================  ======  =====================
tt       4     0.788 V           7.9 mV  0.90 mV
ss_cold  6     0.781 V           0.9 mV  1.19 mV
ff_hot   1     0.772 V           7.8 mV  0.66 mV
sf_cold  2     0.771 V           8.6 mV  1.21 mV
fs_hot   5     0.784 V           4.2 mV  0.66 mV
=======  ====  ================  ======  =====================

.. figure:: trim_codes.png

   VREP against the TRIM code at 27 C and 1.2 V for each process corner,
   from the trim runs of the sign-off of commit 86fcb43 on the extracted
   core, drawn by ``doc/plot_trim.py``. The band is the 30 mV window of the
   wordline_trim row.

The trimmed level follows VDD one for one and rises with temperature. The
table below gives it at tt on code 4 with nominal devices, from the trim
sweep of ``make crossings`` on the extracted core of commit 16451f2. The
wordline_range row (0.66 to 0.93 V) is judged at 1.2 V only, where the level
stays between 0.744 and 0.855 V at all five corners.

===========  =======  =======  =======
Temperature  1.08 V   1.2 V    1.32 V
===========  =======  =======  =======
-40 C        0.638 V  0.756 V  0.875 V
27 C         0.670 V  0.788 V  0.906 V
125 C        0.736 V  0.854 V  0.972 V
===========  =======  =======  =======

5 Power and standby
-------------------

The supply_current row is judged on the larger mean VDD current of two
workloads that write and read in turn at 50 MHz. In the address workload
word 15 is written between reads of words 0 and 1, so the address moves by
four bits to word 0 and by three to word 1, and D, Q and all 16 cells of
word 15 flip in every pair. In the checkerboard workload words 0 to 5 of
the checkerboard are written and read in turn, so D, Q and A0 toggle in
each pair. Each mean is taken over whole write-read pairs after the first
read, which also wakes the clamps from standby, and one more pair is run
after the window so that its last low phase samples a write. The address
workload draws more and gives the row's figure. The table below gives the
supply figures, each from the extracted core with the schematic periphery.

=================================  ======  ========  ======  =====================================================
Figure                             Corner  Value     Limit   Run
=================================  ======  ========  ======  =====================================================
Supply current, address workload   tt      126.2 uA  130 uA  power, sign-off of commit 86fcb43, the row's figure
Supply current, checkerboard       tt      123.0 uA  130 uA  power, sign-off of commit 86fcb43
Energy of a read, address          tt      3.58 pJ           ``make power-breakdown``, commit d9bf655
Energy of a write, address         tt      2.48 pJ           ``make power-breakdown``, commit d9bf655
Charge of one wake-up              tt      0.59 pC           march_rows, sign-off of commit e339ea9, the low
                                                             phase before the first read against an idle one
Standby current, CLK running       ff_hot  7.74 uA   10 uA   standby, sign-off of commit 86fcb43
Standby current, CLK stopped low   ff_hot  6.29 uA           standby, sign-off of commit 86fcb43
Standby current, mean + 3 sigma    ff_hot  8.05 uA   10 uA   ``make standby-mismatch``, 10 samples, commit 6e25e8b,
                                                             before the clamp pass was widened
=================================  ======  ========  ======  =====================================================

The supply current meets its limit with 2.9 % in hand, not the 10 % that a
figure on the schematic periphery should keep. The table below gives the
current of each block over the read cycles and over the write cycles of
both windows (``make power-breakdown`` at tt on the extracted core, commit
d9bf655, whose circuits the sign-off of commit 86fcb43 ran). The bitlines, recharged by
the precharge after every read and write, the sense amplifiers and the
control strobes take most of it. The address workload draws 3.2 uA more
than the checkerboard, 1.9 uA of it in the decoder and 1.1 uA in the
control, against 5.3 uA more before the address was latched in the low
phase (Husla design failures, section 52).

=============================  ============  ============  ============  ============
Block                          Address       Address       Checkerboard  Checkerboard
                               read          write         read          write
=============================  ============  ============  ============  ============
Control (uA)                   38.38         50.08         37.60         48.74
Decoder (uA)                   3.76          5.23          2.87          2.28
Core (uA)                      24.74         12.91         24.70         12.94
Precharge (uA)                 25.45         33.04         25.43         32.68
Write drivers (uA)             0.00          1.63          0.00          1.63
Sense amplifiers (uA)          56.91         0.25          56.84         0.27
Total (uA)                     149.20        103.10        147.40        98.55
=============================  ============  ============  ============  ============

In standby the bleed is off and only the CS register is clocked. VCL drifts
up toward VDD. The wake-up boost pulls it and the replica's node back to
their level before the first read (section 1.5), and the first read after a
long standby overshoots no more than the others (74.6 mV at ss_cold,
march_rows on the extracted core, sign-off of commit 86fcb43). The
charge of one wake-up is taken from VDD once, in the low phase before the
first read after standby.

6 Corners
---------

Each row is judged at the corners below, or at those that the row names.
Passives (resistors, capacitors and HBTs) take the kit's worst-case or
best-case models as listed.

=======  =======  ======  ===========  ==========  ================================================
Corner   Process  VDD     Temperature  Passives    Purpose
=======  =======  ======  ===========  ==========  ================================================
tt       tt       1.2 V   27 C         typical     typical figures, all-bit marches, supply current
ss_cold  ss       1.08 V  -40 C        worst case  slowest read and access
ff_hot   ff       1.32 V  125 C        best case   leakage, standby current, shortest access
sf_cold  sf       1.08 V  -40 C        worst case  writing (weak NMOS, strong PMOS, low supply)
fs_hot   fs       1.32 V  125 C        best case   reading (weak PMOS, high supply, hot)
=======  =======  ======  ===========  ==========  ================================================

Rows with mismatch use 2 samples a corner for the macro benches and 30 for
the bitcell and sense amplifier benches. The crossings of these ranges are
kept in Husla corner crossings, section 1.

7 Results
---------

The table below gives every row of the specification and the project's rows,
with the worst figure over the corners and mismatch samples that the row
names. The figures come from the sign-off of commit 86fcb43, made by .ci/run on a clean clone in a fresh folder with an empty HOME,
and Run names the bench that made each one. The macro closed SIGNOFF OPEN,
every failing row standing on the pending list, and the drawn core SIGNOFF
PASS. In the View column, extracted core means the bench simulated the
core's extracted netlist (wiring capacitance, no wire resistance) with the
schematic periphery, schematic means a block's own schematic, model a
figure of the Python model (section 8), logic a simulation in Icarus and
BIST flow the routed BIST (section 9).

============================  =================================  ================  =======================  ==============  =============
Row                           Limit                              Result            Worst at                 View            Run
============================  =================================  ================  =======================  ==============  =============
checkerboard_all_bits         0 errors                           0                 tt                       extracted core  march_full
inverse_all_bits              0 errors                           0                 tt                       extracted core  march_inverse
checkerboard_rows             0 errors                           0                 5 corners, 2 samples     extracted core  march_rows
access_time                   8 ns or less                       6.89 ns           ss_cold, sample 2        extracted core  march_rows
replica_tracking              15 mV or less                      18.6 mV, open     ff_hot, sample 2         extracted core  march_rows
read_snm                      70 mV or more, mean minus 3 sigma  266.8 mV          fs_hot, 30 samples       schematic       snm
read_snm_stretch              90 mV or more, mean minus 3 sigma  266.8 mV          fs_hot, 30 samples       schematic       snm
write_margin                  150 mV or more, worst sample       220.8 mV          sf_cold, sample 9 of 30  schematic       write_margin
wordline_trim                 within 30 mV of 0.78 V at 27 C     8.6 mV            sf_cold, code 2          extracted core  trim
wordline_trim, core alone     within 30 mV of 0.78 V at 27 C     7.9 mV            tt, code 4               extracted core  core_trim
wordline_range                0.66 to 0.93 V, -40 to 125 C       0.744 to 0.855 V  ss_cold, -40 and 125 C   extracted core  trim
supply_current                130 uA or less                     126.2 uA          tt, address workload     extracted core  power
standby_current               10 uA or less                      7.74 uA           ff_hot                   extracted core  standby
model_access                  within 15 %                        0.85 %            ss_cold                  model           model
read_failure_stretch          below 1e-6 a bit at 1.08 V         1.0e-3, missed    ss_cold                  model           model
bist_bench                    0 failures                         0                 tt                       logic           bist
bist_reset                    0 unknown outputs after reset      0                 tt                       logic           bist
bist_route                    0 violations                       0                 tt                       BIST flow       bist_flow
bist_setup_slow               0 ns or more, 5 % derate           7.336 ns          slow corner              BIST flow       bist_flow
bist_hold_slow                0 ns or more, 5 % derate           0.343 ns          slow corner              BIST flow       bist_flow
bist_setup_fast               0 ns or more, 5 % derate           8.195 ns          fast corner              BIST flow       bist_flow
bist_hold_fast                0 ns or more, 5 % derate           0.114 ns          fast corner              BIST flow       bist_flow
sense_split (project)         48 mV or more                      61.3 mV           ss_cold, sample 1        extracted core  march_rows
wordline_overshoot (project)  100 mV or less                     74.8 mV           ss_cold, sample 1        extracted core  march_rows
precharge_gap (project)       200 ps or more                     397.4 ps          ff_hot, sample 1         extracted core  march_rows
mode_change (project)         0 Q bits or cells moved            0                 5 corners, 2 samples     extracted core  march_rows
boost_misfires (project)      0                                  0                 5 corners, 2 samples     extracted core  march_rows
sense_offset (project)        8 mV or less, sigma of 30 samples  9.24 mV, open     tt                       schematic       sense_offset
============================  =================================  ================  =======================  ==============  =============

Two rows are open. The replica gap stays within 14.4 mV at four corners,
and at ff_hot the VREP pin, discharged in a long standby, draws about
1.8 uA from the dummy wordline in the first reads, against the 8 uA bleed
(Husla design failures, section 48). The offset sigma of the sense
amplifier on floating bitlines is 9.24 mV at tt, 7.92 mV at ss_cold and
7.96 mV at sf_cold (sections 27, 41 and 42 of the same). The smallest
split at SAE is 61.3 mV, 7.7 offset sigmas at ss_cold, on a mismatch draw
that moved with the control's device count (section 52 of the same). The
supply current is discussed in section 5. All bits are read
correctly at all five corners, no wake-up boost fired outside the first
read after standby, and the CS edges in low phases moved no Q bit and no
cell.

The sign-off planted four faults, two in circuits, one in the layout and
one in the logic, and each was caught as the table below shows.

============================================  ===============================  ==============================
Fault                                         Caught by                        Figure
============================================  ===============================  ==============================
Bitcell pull-ups at the pull-down width       write_margin                     102.2 mV at sf_cold, sample 12
Access clock gate enable tied to VDD          standby_current                  26.21 uA at ff_hot
Main clamp's TRIM wires swapped in layout     wordline_trim of the core alone  56.4 to 60.3 mV, 3 corners
BIST compares inverse pass with plain one     bist_bench                       2 failures
============================================  ===============================  ==============================

The wide pull-up also moves the model. At tt with nominal devices the model
bench gave a write margin of 396.3 mV and a read SNM of 393.1 mV on the
clean cells in the CI sign-off of commit ec827a0, and 248.0 mV and
419.6 mV on a copy of that commit with the fault's patch applied
(``signoff sim`` of the model bench at tt, outside CI). The bitcell has not
changed since.

.. figure:: butterfly.png

   Read butterfly of one cell on the trimmed read wordline at tt (code 4,
   wordline 0.790 V) and at fs_hot (code 5, wordline 0.975 V at 1.32 V and
   125 C), from the schematics of the bitcell, driver and clamp with
   nominal devices. The squares are the largest in each lobe, and the
   smaller side is the read SNM. The curves come from snm runs of
   ``signoff sim signoff/husla.toml snm --corner tt --samples 0`` and the
   same at fs_hot, on the cells of commit 6315074, and are drawn by
   ``doc/plot_butterfly.py``. These runs are not part of the sign-off.

With nominal devices the read SNM is 391 mV at tt and 301 mV at fs_hot. The
read_snm row takes the mean minus three sigma of 30 mismatch samples, 268.3
mV at fs_hot.

8 Model
-------

The Python model (``husla/model.py``, numpy and scipy) gives the read SNM,
the write margin and the access time against the trim code, the supply and
the temperature, and the read-failure probability per bit. Each quantity is
one short function. Its parameters come from block runs that the model
bench makes at the corner of its row, listed in the table below.

======================================  ================================================  =====================================
Parameter                               Block run                                         Equation it feeds
======================================  ================================================  =====================================
Clamp VT, slope factor, specific        husla_clamp with the replica, 8 codes at 2, 4     EKV interpolation, VGS against
current                                 and 8 uA of reference (24 points)                 width and current
Read current against wordline           husla_bitcell, wordline swept from 0 to VDD,      alpha-power law, from 0.55 VDD up
                                        bitlines held at VDD
Read SNM against read current           butterflies at 0.55, 0.65, 0.75, 0.85 VDD         SNM falls in proportion to the
                                                                                          read current
SNM sigma                               butterflies with each device's threshold moved    root sum of squares with the kit's
                                        by its own sigma                                  Pelgrom coefficients
Write margin                            the write_margin bench's deck, nominal cell       taken as run (full-swing wordline)
Bitline capacitance                     extracted core, BL0 with its column and BL1       split = read current x time / C
                                        with its precharge, under a 20 uA draw
Sense offset sigma, SAE to Q delay      16 husla_sense_amp on one SAE driver, floating    t = t0 + tau ln(split_ref / split)
                                        bitlines, each device's threshold moved
CLK to wordline and CLK to SAE          control, decoder, clamp, replica, drivers and     access = CLK to SAE + sense delay
                                        a row of real cells, first read after standby
======================================  ================================================  =====================================

The clamp follows the EKV interpolation of Enz, Krummenacher and Vittoz, "An
analytical MOS transistor model valid in all regions of operation and
dedicated to low-voltage and low-current applications" (1995), section 3.
The read current follows the alpha-power law of Sakurai and Newton,
"Alpha-power law MOSFET model and its applications to CMOS inverter delay
and other formulas" (1990), section II. The threshold sigmas follow
Pelgrom, Duinmaijer and Welbers, "Matching properties of MOS transistors"
(1989), section III, with the kit's coefficients of 3.9 mV um (NMOS) and
2.2 mV um (PMOS), read from the kit's mismatch library. The read-failure
probability is the Gaussian tail of both SNM lobes below zero, plus the
tail of the bitline split at SAE below the sense offset, with the split's
sigma from the access device's threshold.

The model bench ``model`` runs the block runs at its corner, the same runs
again at 1.08 V for the failure probability where the corner's supply
differs, and one read of word 0 on the whole macro with the extracted core
straight out of standby. It prints the model's figures, the access time of
that read and the model's error against it. The table below gives its
figures at each corner from the sign-off of commit 86fcb43 (nominal
devices, the code that production trim picks on the replica block).

============================  ======  =======  =======  ======  ======  =======  ======  =======  ======  ========
Corner                        Code    C BL     WL       Read    SNM     SNM -3s  Write   Model    Array   Error
                                      (fF)     (V)      (uA)    (mV)    (mV)     (mV)    (ns)     (ns)    (%)
============================  ======  =======  =======  ======  ======  =======  ======  =======  ======  ========
tt                            4       29.44    0.789    22.8    393.6   361.2    396.3   4.099    4.132   0.79
ss_cold                       6       29.59    0.626    2.21    438.4   406.3    279.6   6.603    6.660   0.85
ff_hot                        1       29.28    0.947    57.5    306.2   273.6    527.6   3.237    3.231   0.17
sf_cold                       2       29.56    0.629    3.65    438.1   409.5    259.0   5.251    5.292   0.77
fs_hot                        5       29.33    0.974    55.0    302.3   269.3    548.2   3.770    3.781   0.29
============================  ======  =======  =======  ======  ======  =======  ======  =======  ======  ========

At 1.08 V the model gives the read-failure probabilities per bit below,
for the corner's process and temperature. The SNM tail is below 1e-150 at
every corner, so the failure is the tail of the bitline split at SAE below
the sense offset. At ss_cold and sf_cold the weakest cell current leaves
290 and 413 mV of split with a sigma of about a quarter of it, and the
stretch row's 1e-6 is missed there.

=======  ========  ========  ========  ========  ========
         tt        ss_cold   ff_hot    sf_cold   fs_hot
=======  ========  ========  ========  ========  ========
pfail    1.2e-11   1.0e-3    2.0e-32   6.7e-5    4.3e-32
=======  ========  ========  ========  ========  ========

The access time is set by the SAE delay chain and the sense amplifier's
regeneration, because the chain tracks gate delay and not cell current.
The block runs of the control path and the sense amplifier therefore carry
the model's access time, and the cell current enters only through the
logarithm of the split. The model's mean minus three sigma of the read SNM
was checked once against the 30-sample snm runs of the same sign-off, as
the table below shows. The two agree within 3.9 mV.

=======  ================  ==================
Corner   Model (mV)        30 samples (mV)
=======  ================  ==================
tt       361.2             357.3
ss_cold  406.3             404.8
ff_hot   273.6             271.5
sf_cold  409.5             406.5
fs_hot   269.3             266.8
=======  ================  ==================

``make model-sweep`` runs the model's block runs at tt on a grid of 1.08,
1.2 and 1.32 V and -40, 27 and 125 C, without the array read, and writes
``doc/model_sweep.rst`` with the figures on each code and the plot below
(``doc/plot_model.py``). These runs are not part of the sign-off.

.. figure:: model_access.png

   Read access time of the model at tt on the production code, against
   supply at -40, 27 and 125 C, from ``make model-sweep`` on commit ec827a0,
   before the clamps were halved. The sweep was not run again.

.. include:: model_sweep.rst

9 BIST
------

The BIST (``rtl/husla_bist.sv``) runs on the macro's CLK. After reset it
holds CS low for two cycles, writes the checkerboard to all 16 words, reads
and compares them, writes the inverse, reads and compares, and then raises
DONE with PASS or FAIL. CS and WE come from rising-edge registers a cycle
ahead of their access, so they meet the falling edge that samples them. A
and D come from falling-edge registers, half a cycle ahead of the access
edge and held half a cycle after it. Q is compared at the rising edge after
the read. The test takes 71 cycles after reset.

The behavioural model ``rtl/husla_macro.v`` has the pins and timing of
section 3 and is a view for users too. Its memory starts unknown, and Q is
unknown from 2 ns to 8 ns after a read edge. It checks the windows in the
table below and turns a violated word or Q unknown. CS and WE are timed to
the falling edge that samples them, so a change of either after that
edge's hold window, in the low phase or on the access edge, is ignored
until the next falling edge. The D hold is the figure of section 3, and
the other windows are budgets of the model, not characterised from the
transistors.

======  =====  ======  =====================================
Pins    Setup  Hold    Edge
======  =====  ======  =====================================
CS, WE  1 ns   0.3 ns  falling edge that samples them
A       1 ns   1 ns    rising edge that starts the access
D       1 ns   2 ns    rising edge that starts a write
======  =====  ======  =====================================

The bench ``bist`` runs the BIST against the model in Icarus on the clean
model (PASS expected) and with bit 5 of word 9 stuck at 0, bit 5 of word
15 stuck at 0 or address bit A0 stuck at 1 (FAIL expected), each fault a
patch applied to a copy of the model. Each case runs twice, with the
BIST's CS, WE, A and D reaching the model 1 ns after the clock edge and
with no delay, as the RTL runs in a user's simulation. Every model error
and every compare of an unknown Q counts as a failure, and a wrong verdict
counts once more. The bench also runs the model's own timing test and a
reset test that samples every BIST output in every cycle after reset. The
bench ``bist_flow`` runs the kit's stock OpenROAD flow on the BIST at
50 MHz with the slow and fast Liberty corners and a 5 % derate
(``flow/bist_flow.py``) and reads the route violations and the setup and
hold slack at each corner. The checkerboard catches address faults that mix
even and odd words (A0) only. Both corners are timed on one extraction of
the routed block. The table below gives their figures.

=====================================  ======================================
Figure                                 Value
=====================================  ======================================
Failures over the 8 BIST runs          0 (4 cases, 1 ns and no delay)
Cycles from reset to DONE              71
Unknown outputs after reset            0
Route violations                       0
Setup slack, slow and fast corner      7.336 ns and 8.195 ns
Hold slack, slow and fast corner       0.343 ns and 0.114 ns
Flow run time                          1.2 min on 2 threads
=====================================  ======================================

The figures come from the bist and bist_flow benches of the sign-off of
commit 86fcb43. The flow's figures equal those of commit ec827a0, and the
hold slack at the fast corner is the smallest margin of the logic.

10 Layout
---------

The core is drawn under the kit's logic rules by one Magic Tcl script
(``layout/husla_core.tcl``) with no router. The bitcell (1.70 x 3.40 um)
carries its own substrate tie and Metal2 VSS shields at its edges, and is
mirrored into the array. The 16 drivers sit on the row pitch at the array's
left edge with their read pull-ups in one n-well tied to VCL. The main and
replica clamp segments are interleaved, and the bleed mirrors with the IREF
diode form one matched group with dummies at its ends. The boost mirrors
of both clamps are interleaved in a row of their own, and the replica's 15
dummy read pull-ups share its clamp node's n-well. The table below gives
the figures of the drawn core. The area is reported and bound by no row.

=======================================================  ======================================================
Figure                                                   Value
=======================================================  ======================================================
Core area                                                12195 um2, 81.9 x 148.9 um
DRC in the kit's deck                                    no violation (antenna rules not run)
LVS                                                      1980 devices and 60 ports match
Largest distance from N+ outside a well to a tie (LU.b)  15.69 um, limit 20 um
Wide-metal spacing violations                            none
Extracted bitline wiring                                 20.0 to 20.8 fF, 14.7 fF of it to the shields
Extracted wordline wiring                                4.81 to 4.85 fF (dummy wordline 11.5 fF with 18 gates)
Extracted VCL and replica VCL wiring                     177 and 140 fF, before the clamps were halved
=======================================================  ======================================================

The area, DRC and LVS come from the core's configuration in the sign-off of
commit 86fcb43, from the extracted layout. The VCL wiring comes from the
CI sign-off of commit 658d578, and the bitline and wordline wiring from the
extraction of the sign-off of commit 6315074, both before the clamps were
redrawn. The LU.b and wide-metal figures come from the project's rule
script (``make rules``), run on the GDS of commit 86fcb43 in its sign-off.

.. figure:: husla_core.png

   The drawn core (array top right, drivers at its left edge, clamp,
   replica and bleed below), rendered with KLayout by
   ``doc/plot_layout.py`` from the GDS that ``make layout`` draws from
   commit e339ea9.

11 Benches and run time
-----------------------

Macro runs start from the standby operating point with each cell and output
latch in a defined state and the mode registers sampled low. The whole-macro
decks are solved with KLU at reltol 1e-3 with the time step held to 0.2 ns,
and the core's configuration puts a 1 Tohm shunt on each node (Husla design
failures, sections 24 and 29). On one tt march_rows deck, reltol 1e-3 with
the step held to 1 ns read the same bits as reltol 1e-4, with an access of
3.71 against 3.68 ns, a replica gap of 4.7 against 4.9 mV, a split of 731
against 755 mV, an overshoot of 48.8 against 54.8 mV and a precharge gap of
549 against 564 ps.

``make main`` runs the checkerboard on all 256 bits at tt, ``make test`` the
tests of the project's scripts, ``make BENCH CORNER=NAME`` one bench at one
corner, and ``make signoff`` both configurations as CI runs them.
``make plots`` draws the figures of sections 4, 7 and 10.

The table below gives the CPU time of each bench in the sign-off that CI
made on a clean clone of commit 86fcb43, beside that of commit e339ea9,
read from the file times of the run folders. Each ngspice run used one
thread, and 8 ran in parallel on 8 cores, so the time of a run is about
its CPU time, except for the flow, which ran OpenROAD on 2 threads. A
one-bench model run shared the machine for the first minutes of the CI run
of commit e339ea9, and no other run shared it in that of commit 86fcb43.

=========================  ====  =========  =========
Bench                      Runs  Now (min)  Before
=========================  ====  =========  =========
march_full                 1     8.9        11.9
march_inverse              1     8.8        12.1
march_rows                 10    41.8       61.5
trim                       15    17.8       26.9
snm                        150   22.2       26.6
write_margin               150   0.7        1.1
power                      1     8.0        4.9
standby                    1     2.0        2.1
sense_offset               90    28.6       38.7
model                      5     19.6       22.8
bist                       1     0.0        0.0
bist_flow                  1     1.2        1.4
core_trim                  3     2.5        2.7
bist_inverse_compare       1     0.0        0.0
bitcell_pullup_wide        150   0.6        1.0
control_clock_gate_open    1     2.0        3.0
clamp_trim_wires_swapped   3     2.4        2.6
Sum                              167.1      219.3
=========================  ====  =========  =========

The runs add up to about 167 CPU minutes against 219 before. The
power bench now runs two workloads and took 3.1 minutes more. The
benches whose circuits did not change (snm, write_margin, sense_offset and
bist_flow) took 14 to 36 % less time than in the earlier record, so most of
the difference is the machine. CI took 27 minutes of
wall time on 8 cores, inside the 30-minute aim. On 2 cores it is estimated
at about 89 minutes (167 / 2, with about 5 minutes of tests, layout,
DRC, LVS and extraction), inside the 120-minute limit. The 2-core time is
an estimate and was not measured.

12 Recorded runs
----------------

The runs below are too long for CI and are kept as make targets. Each was
run once on the extracted core of commit 6e25e8b.

``make trim-mismatch`` runs the trim bench at tt, 27 C and 1.2 V with 30
mismatch samples. The table below gives the mean and sigma of its figures.

=====================================================  =======  =======  ==============
Figure                                                 Mean     Sigma    Mean + 3 sigma
=====================================================  =======  =======  ==============
Trimmed wordline against 0.78 V (wl_error_mv)          9.42 mV  1.03 mV  12.5 mV
VREP pin against the trimmed wordline (replica_dc_mv)  1.15 mV  1.10 mV  4.45 mV
=====================================================  =======  =======  ==============

``make standby-mismatch`` runs the standby bench at ff_hot with 10 mismatch
samples. With CLK running the standby current has a mean of 7.93 uA and a
sigma of 0.043 uA, which gives 8.05 uA at mean plus 3 sigma.

``make crossings`` runs the shortest bench of each block (snm, write_margin,
sense_offset, trim and march_rows, two mismatch samples each) at the
crossings of the ranges, and a trim sweep at tt over supply and temperature
(section 4). Husla corner crossings keeps its table with the commands, run
on the circuits of commit 16451f2. Each case read all bits, and the replica
gap misses at ff and 1.08 V and at ss with best-case passives for the
reason it misses at ff_hot.

``make power-breakdown`` runs both power workloads at tt with each block
type on a supply source of its own and prints each block's current over
the read and the write cycles of each window (section 5).

13 Open items
-------------

The pending list of the sign-off holds the items below. Each is printed by
the sign-off with its figure. The design review is kept in Husla design
review and the failures met on the way in Husla design failures.

==================  =================================================================================
Item                State
==================  =================================================================================
replica_tracking    18.6 mV at ff_hot against 15 mV, 14.4 mV or less at the other corners
sense_offset        9.24 mV sigma at tt against 8 mV, 7.92 mV at ss_cold and 7.96 mV at sf_cold
==================  =================================================================================

The replica gap at ff_hot comes from the VREP pin, which a long standby
leaves discharged and which then draws about 1.8 uA from the dummy
wordline in the first reads against the 8 uA bleed (Husla design failures,
section 48). A larger isolation resistor would cut that draw but stretch
the settling that production trim waits for, and it is not drawn yet. The
sense amplifier needs a second stage that decides while its integrator
still has gain (sections 41 and 42 of the same). The supply current is met
on the address workload with 2.9 % in hand, not the 10 % that a figure of
the schematic periphery should keep.
