Husla design failures
=====================

Each failure met while the macro was designed is kept here with its cause
and its fix. Figures come from schematic runs of the named bench at the
named corner.

1 Write margin bench stopped at the flip
----------------------------------------

The write_margin bench stopped with "timestep too small" as the cell
flipped, at tt. The wordline was driven through 1 kohm with no capacitance
on it, so the node had no time constant of its own. The bench now loads the wordline with 25 fF, the row's 32 access gates and
wire, and the sweep runs to the end at every corner.

2 Macro trim stopped on the reference pin
-----------------------------------------

The whole-macro trim stopped with "timestep too small" at node IREF,
11.1 ns into the run, when RDE switched the bleed mirrors on. The 4 uA
reference was a current source straight into the diode NMOS with nothing
but gate capacitance on the node. A real reference pin has pad and wire
capacitance, so every macro bench now puts 2 pF on IREF, and the run
finishes.

3 Trim read low with the VREP pin charging
------------------------------------------

The first macro trim at tt read the dummy wordline 7.3 mV below the
selected wordline. VREP has 2 pF of pin load behind the 0.5 Mohm rhigh
isolation resistor, a time constant of about 1 us, and the bench started
the pin at 0 V. The resistor current loaded the replica clamp through
the whole 120 ns of the trim. A tester reads VREP after the pin has
settled, so the trim and the level benches now start the pin load at
0.78 V, where it would stand after the first readings.

4 Control nets clashed in case
------------------------------

A first control netlist used two nets whose names differed only in case.
ngspice folds names to lower case, so the two nets were joined into one.
The nets were renamed.

5 Write margin samples stopped at the flip
------------------------------------------

With the wordline load in place, two of the 150 mismatch runs of
write_margin (tt sample 13 and sf_cold sample 12) still stopped with
"timestep too small" on the wordline as the cell flipped. Both samples
finished with trtol=1 in place of the default 7, and also with tighter
abstol and vntol or a 200 ohm wordline source. The bench now sets trtol=1,
which keeps the 1 kohm source, and all 150 runs finish, with the worst
sample at 220.7 mV (sf_cold).

6 Standby current of 7.3 mA
---------------------------

The first standby run at ff_hot read 7256 uA, flat from the first
nanosecond, with every control net idle. The operating point had left the
cells that no bench preloaded balanced with Q and QB near VDD/2, where
both inverters conduct. A transient run has no noise to tip such a cell,
so 256 cells drew their crowbar current for the whole run (about 2.1 mA
at tt). Every macro run now sets each cell's state before the operating
point. Words that a bench does not choose start with the inverse
checkerboard, and the marches start each word in the state opposite to
the one they write, so every write flips its cells.

7 Supply current over the limit
-------------------------------

The first power run at tt read 136.8 uA against the 130 uA limit, 149 uA
in read cycles and 122 uA in write cycles. A copy of the macro with one
supply source a block gave control 58 uA, sense amplifiers 25 uA (49 uA in
reads), precharge 22 uA, the replica and main clamps 11.5 and 10.4 uA and
the decoder 6 uA. Each sense amplifier discharges both integrator drains in
every read, and the 8.0/0.13 input pair made those drains large. The pair
is now 4.0/0.26, the same gate area, and the precharge devices are 0.6 um
(equaliser 0.3 um). The power run then read 127.6 uA, and the offset
sigma rose from 7.3 to 7.9 mV over the same 30 samples.

A wordline cut at SAE was also tried, to stop the bitlines discharging
after sensing. Production trim then failed as not monotonic, because the
replica's dummy wordline shares WLEN and fell during the held read. That
change was dropped.

8 Replica 85 mV off the wordline at ss_cold
-------------------------------------------

march_rows at ss_cold read every bit correctly in 5.98 ns, but the dummy
wordline stood 85 mV below the selected wordline when SAE fired. Both were
still rising: the wordline was at 0.46 V of its 0.62 V level 4.8 ns after
the clock edge. The read pull-up has only VCL, about 0.63 V at ss_cold,
across it, and with its n-well at VDD it also carried 0.45 V of back bias.
Small differences in when and how fast the two drivers started then showed
as a large gap. The read pull-up's well is now tied to VCL and the device
is 5 um wide. A two-cycle run at ss_cold gave a gap of 4.4 mV, and the
nominal march_rows run at ss_cold then gave 4.1 mV and 5.39 ns.

9 march_rows at ss_cold ran out of time
---------------------------------------

The first march_rows run at ss_cold had not finished after the bench's 30
minutes. It started before every cell was given a state (failure 6), and a
later two-cycle deck showed the cold operating point alone taking about 4
minutes in dynamic gmin stepping. With every cell decided the whole run took
about 23 minutes, and march_rows now has a limit of 60 minutes.

10 No operating point at ss, -40 C
----------------------------------

In the CI sign-off on a clean clone, the trim bench's level run at ss_cold
and -40 C (1.2 V) found no operating point. Dynamic gmin, true gmin and
source stepping all failed, and the transient operating point stopped with
"timestep too small" at node IREF after 24 minutes. In standby VCL and the
replica's clamp node are held only by leakage, which at -40 C is tiny, and
since the read pull-ups' wells were tied to VCL (failure 8) the node also
carries their junctions. Every macro deck now gives VCL and the replica node
a nodeset just below VDD, with IREF at 0.6 V. The same deck then converged
in the first stepping method and the whole run took 4.4 minutes. The
standby bench at ff_hot, which had run for over 25 minutes in the same CI
sign-off, then took about 3 minutes and read 9.939 uA.

11 Output latches balanced at the operating point
-------------------------------------------------

A 40 ns cut of the schematic trim deck of a tt march_rows run, run again
with Sparse 1.3 and with KLU to time the linear solver, showed 13 of the
16 output latches balanced near 0.59 V in the Sparse operating point. That
run drew about 308 uA from VDD until the first clock edge, and the KLU run,
whose operating point had every latch low, drew about 34 uA. Only the cells
had been given a state (failure 6), and a transient run has no noise to tip
a balanced latch. The latches stayed balanced until after the first clock
edge. Every macro deck now starts Q low and QB high in every output latch
as well.

12 Core cells placed off their origin
-------------------------------------

The first drawn core placed every cell by its bounding-box corner, so each
cell was shifted by its well and tie overhang. The extraction then hung
until its time-out of 3 minutes. The layout script now places every cell
at its own origin (``getcell ... child 0 0``).

13 Top-cell labels moved off their metal
----------------------------------------

Labels put in the top cell over metal that only the subcells held were
moved off the metal by Magic, so the ports were lost. A small patch of the
label's layer is now painted under every label in the top cell.

14 Wordline poly end, rail endcaps and a Metal1 notch
-----------------------------------------------------

The first array failed DRC in three places. The wordline poly ended
0.11 um past the last access device (Gat.c asks 0.18 um), Via1 at the rail
ends of the top row lacked its Metal2 endcap (M2.c1), and a 0.11 um Metal1
notch was left between a via pad and its strap. The wordline gets a poly
stub at the array's right end, the rails run 0.15 um past the cell edges,
and the pad was widened to merge with the strap.

15 Bitline coupling to the next column
--------------------------------------

In the first array 9.2 fF of a bitline's 15 fF coupled to the next
column's opposite bitline, which would have turned a neighbour's full
swing into a read disturbance. Metal2 VSS shields at every cell edge cut
it to 0.92 fF. A bitline now carries 20.0 to 20.8 fF of extracted wiring,
14.7 fF of it to the shields, against the 6.4 fF estimated before.

16 Stale Magic cell merged into the bitcell
-------------------------------------------

A leftover ``husla_bitcell.mag`` in the working folder was merged into the
cell when it was loaded, and Magic reported Metal2 spacing errors that the
script had not drawn. Every cell is now created in memory before it is
loaded, so no file on disk adds to it.

17 Clamp PMOS read as vertical PNP devices
------------------------------------------

The first LVS of the wordline supply found 41 of its 107 PMOS and three
pnpMPA devices. Magic writes nBuLay under every tapped n-well, and a well
with nBuLay narrower than 2.28 um is read back as a PNP base. The wells
were 2.07 um tall. Every n-well of the block is now at least 2.5 um tall.

18 Latch-up spacing in the clamp rows
-------------------------------------

Each 49 um clamp row was one diffusion with taps only at its ends, and the
kit's deck flagged LU.a four times. Each row is now two chains with an
n-tap between them.

19 Minimum metal area at the resistor
-------------------------------------

The rhigh cell's own Metal2 end pads are 0.133 um2 and the 0.3 x 0.3 um
via pads were too small on Metal3 to Metal5 (M2.d to M4.d). The pads are
now 0.3 x 0.5 um, with 0.5 um of Metal2 at the free resistor ends.

20 Dummy wordline and VCL wiring capacitance
--------------------------------------------

In the first drawn supply block each of the 32 dummy gates had its own
stub up to the routing channel, which gave the dummy wordline 51.5 fF of
wiring against the 6.4 fF of a real row, and the VCL and VCLR columns ran
side by side with 18.8 fF between them. The dummy gates now share a poly
bar and one Metal1 rail with one stub each (17.8 fF), and the two columns
are kept 2 um apart (5.1 fF).

21 Resistor missing from the extracted core
-------------------------------------------

The first LVS of the whole core found no resistor from the dummy wordline
to VREP. Magic writes the rhigh body without the nSD and EXTBlock layers,
so the kit's extraction did not see a resistor. The layout build now adds
both layers over every rhigh body, grown by 0.18 um, with a short KLayout
script after Magic has written the GDS.

22 Replica wordline slower than a real row
------------------------------------------

The first march_rows runs on the extracted core missed replica_tracking:
at ss_cold the dummy wordline stood 22 to 158 mV below the selected
wordline when SAE fired, and 20 mV at ff_hot. Its extracted wiring was
17.8 fF against 4.8 fF on a real row, and at ss_cold the read pull-up
runs with only about 0.15 V of overdrive, so the heavier load slowed it
far more than the estimate had shown. The dummy wordline's route to the
isolation resistor was shortened (11.5 fF of wiring) and it now carries 18
dummy gates instead of 32, which gives it a real row's load within 1 fF.

23 Stale core GDS after a script error
--------------------------------------

A Tcl error in the layout script did not stop the layout build, because
Magic exits 0 and the GDS of the previous build was still in place. The
build now deletes the GDS first and fails when Magic's log reports an
error or no GDS was written.

24 Timestep too small at IREF in two mismatch samples
----------------------------------------------------

In tt march_rows runs on the extracted core, sample 1 stopped twice with
"timestep too small" at node IREF, once 12.9 ns and once 212.9 ns into its
main deck, while sample 2 finished. Tighter abstol and vntol rescued one
deck and not the other, and so did a larger Newton iteration limit. Both
decks stopped after a quiet half cycle, where the step had grown to its
default limit of a fiftieth of the run, 4.6 ns. With the step held to 1 ns
both finished, in 187 and 193 s of CPU against 230 s before. On the first
deck this run and one at reltol 1e-4 read the same bits, an access of 3.71
against 3.68 ns, a replica gap of 4.7 against 4.9 mV, a split of 731
against 755 mV, an overshoot of 48.8 against 54.8 mV and a precharge gap
of 549 against 564 ps. Every macro deck then held its step to 1 ns, and
now to 0.2 ns (failure 29).

25 Supply current on the toggling workload
------------------------------------------

With the power bench writing and reading words 0 to 4 of the checkerboard,
so that D, Q and A0 toggle in every pair, the extracted core and the first
cut's periphery drew 156.2 uA at tt against the 130 uA limit. A copy of the
deck with each block on its own supply resistor gave control 47.6 uA, sense
amplifiers 36.8 uA (72.8 uA in read cycles), precharge 29.2 uA, the core
28.0 uA, the decoder 4.6 uA and the write drivers 0.7 uA. Inside the sense
amplifier the latch supply switch drew 15.0 uA, most of it the crowbar
through the latch while its release devices still hold the outputs low, and
the integrator reset 10.6 uA. Three changes were tried, each run with the
power bench at tt:

- Control: the data flip-flops were replaced by pulse-clocked latches, the
  read-mode register is clocked only while CS, CS_F or the read mode is
  high, and the precharge and SAE delay chains time only one edge, with
  half their load. With the precharge devices at 0.45 um this gave
  138.4 uA, and it is kept.
- Decoder: the enable buffer and the enable devices of the row NANDs were
  narrowed. It saved 1.5 uA but slowed the wordline's rise, and at ss_cold
  march_rows then read 8 bits wrong with a 155 mV wordline overshoot on the
  first read. It was dropped.
- Sense amplifier: the latch supply switch at 0.8 um instead of 2 um saved
  1.6 uA but raised the offset sigma from 9.3 to 10.5 mV. A 6.0/0.20 input
  pair brought the offset to 7.7 mV but cost 10 uA. Both were dropped.

With every macro deck started from the standby state of failure 28, the
power bench read 137.6 uA, and the supply current stays open there. What
is left is the charge of the bitlines in every write and in each read, the
sense amplifier's crowbar and the control strobes with their 30 fF wires,
and closing the gap needs a wordline cut at SAE with its own trim path and
a sense amplifier with a latch that starts only once its inputs have
integrated.

26 Split at SAE and replica at ss_cold on the extracted core
------------------------------------------------------------

On the extracted core, whose bitlines carry 20 fF of wiring against 6.4 fF
estimated before, march_rows at ss_cold still reads every bit, but the
smallest split at SAE is 18.9 mV against the 48 mV of six offset sigmas,
and the dummy wordline stands 33 to 41 mV below the selected wordline at
SAE against the 15 mV replica_tracking row. Both wordlines are still rising
when SAE fires, because at ss_cold the read pull-up has about 0.15 V of
overdrive, and the dummy wordline rises about 0.5 ns later. Settled, 5 ns
later, the two stand within 3 to 15 mV. Failure 22 had matched the dummy
wordline's load to a real row's within 1 fF. The rebuilt SAE chain of
failure 25 moved SAE 0.3 ns later at ss_cold (access 5.81 ns), which did not
close either row. Both stay open on the pending list.

27 Sense offset on floating bitlines
------------------------------------

The offset bench now precharges a column of 16 cells with the real
bitline capacitance, lets the bitlines float and draws a known split before
SAE, so the kickback of the input pair is in the figure. The sense
amplifier that read 7.86 mV sigma with bitlines driven through 1 kohm reads
9.27 mV on floating bitlines at tt (30 samples). A 6.0/0.20 input pair
reads 7.67 mV but draws 10 uA more supply current, and the latch PMOS at
2.0/0.40 um alone reads 8.68 mV for 1.8 uA more, so the row stays open.

28 A write in the first standby cycle at ff_hot
-----------------------------------------------

march_rows at ff_hot read word 0 as 0x0000 in its first read. In the first
cycle, with CS low, the wordline of word 0 went to VDD and the write drivers
pulled both bitlines of every column low, because the operating point had
left the CS register set, so the first clock edge ran a write. The mode
registers have no reset, and a long standby with CLK running leaves both
sampled low, which is the state that every macro deck now starts from.
The datasheet states that the first clock edge after power-up may write
word 0 when CS has not been sampled low.

29 Timestep too small at IREF after the step limit
--------------------------------------------------

With the step held to 1 ns (failure 24), the clean-clone CI runs still
stopped twice with "timestep too small" at node IREF: the tt core_trim run
of the planted layout fault 0.38 ns after RDE rose, and the second ff_hot
sample of march_rows 32.1 ns into its main deck, as SAE rose. On the
core_trim deck a larger abstol, a larger gmin and a shorter step did not
help, while a 1 Tohm shunt from every node to ground (rshunt) and the
trapezoidal method both did. On the march_rows deck the shunt alone let the
run go on, but in the step at 32.1 ns three unselected cells of row 15
flipped with their wordline at 0 V, and Sparse 1.3 with the shunt flipped
one. Runs at reltol 1e-4, or with the step held to 0.2 ns, kept every cell.
With the shunt and the 0.2 ns step the second sf_cold sample then stopped
at 54.1 ns, again as SAE rose, and finished without the shunt. The
trapezoidal method finished every deck but moved the wordline overshoot
from 71 to 123 mV and the replica gap from 11 to 19 mV against gear, so it
was not taken. The core's configuration now sets the shunt, and every
macro deck holds its step to 0.2 ns without it. On the nominal tt
core_trim deck the shunt moved each of the eight VREP readings by 3 uV.

30 Clamp run without the IREF diode
-----------------------------------

The model's first clamp run placed the clamp and one driver alone. Every
operating point failed its gmin and source stepping, and VCL read 1.19 V
with no clamp current at the 4 uA reference. The IREF diode of both bleed
mirrors sits in the replica, so the reference current had no path to
ground. The clamp run now carries the replica with its pin load, as the
core does, and its 24 points fit the EKV law within 0.3 mV at tt.

31 No operating point for the nominal read at ss_cold
-----------------------------------------------------

The model bench's read of the extracted array at ss_cold, on nominal
devices, stopped at its operating point with "timestep too small" at node
IREF. march_rows had passed there on both of its mismatch samples with the
same hint of VCL 50 mV below VDD. On code 4 a hint 100 mV below VDD
converged, and on code 2 it failed again. A 1 Tohm shunt, IREF hints of
0.75 and 0.85 V, more gmin and source steps and two settings of the
pseudo-transient start (.optran) all failed, and the Sparse solver
converged in 638 s of CPU. The same deck at 27 C found its operating point
in 12 s, and started from those node voltages the -40 C deck converged.
The model's array read now takes its nodesets from its own operating point
at 27 C. The other macro benches keep the hints.

32 Bitline start state lost at ss_cold
--------------------------------------

The model's bitline run set BL0 to VDD with an .ic and timed its fall under
a 20 uA draw. At ss_cold the operating point failed over to a transient
one, which started BL0 at 0.17 V, so the fall was never timed. The run now
precharges BL0 through the real husla_precharge and releases PRE_N before
the draw starts.

33 Alpha-power fit near threshold
---------------------------------

At sf_cold (1.08 V, -40 C) the alpha-power fit of the read current missed
its points by more than 10 %, because the sweep from 0.45 VDD up still held
the cell's near-threshold current. From 0.55 VDD up the fit holds within
4 % at sf_cold, 2.4 % at tt and 0.9 % at fs_hot. Every trimmed wordline
lies above that level.

34 Write margin sensitivities stopped at fs_hot
-----------------------------------------------

The model first took the write margin's sigma from six runs with one
device's threshold moved each. At fs_hot one of them stopped with
"timestep too small" at the wordline. The model now takes the nominal
cell's write margin from the write_margin bench's own deck, and the worst
sample stays the row's figure.

35 Cell slips that the margins absorb
-------------------------------------

A second planted bitcell fault aimed at write_margin was sought among
sizing slips, each run on a patched copy at sf_cold with 30 samples (the
clean cell's worst is 220.8 mV). Access devices at 0.15 um wide gave
185.8 mV, at 0.15/0.15 um 184.5 mV, and at 0.26 um long 303.9 mV. Pull-ups
at 0.30 um wide gave 194.9 mV, at 0.30/0.13 um 177.9 mV, and at 0.45 um
145.2 mV with 2 of 30 samples below 150 mV. Pull-downs at 0.30 um wide left
the read SNM at 239.4 mV at fs_hot (30 samples, limit 70). Only the pull-up
at the pull-down width (0.60 um) fails the row with a clear margin, and it
is the planted fault. The second circuit fault is a clock gate enable tied
to VDD in the control block, which the standby bench reads as 34.2 uA at
ff_hot.

36 A read after a write starts on a weak clamp at ss_cold
--------------------------------------------------------

The replica gap and the smallest split of march_rows at ss_cold come from
the reads that follow a write. In the CI deck of commit 6315074 (ss_cold,
sample 2), rerun here with VCL, the replica's clamp node and the strobes
saved, the reads after a read raise the wordline to 95 % of its level 2.7 to
2.9 ns after CLK and leave 52 to 82 mV of split at SAE. The reads after a
write take 5.9 ns to reach 95 %, leave 18 to 21 mV and put the dummy
wordline 41 mV below the selected one at SAE (0.540 against 0.581 V). During
the write cycles RDE is low, so the clamp gate line GC is held at VDD. When
RDE rises half a cycle before the read, GC is pulled down to VCL through a
PMOS pass, whose overdrive falls as GC nears VCL at ss and -40 C. Saved in
the same rerun, GC was still 28 mV above VCL at the read's clock edge and 22
mV above it at SAE, and the replica's gate line 31 and 50 mV above its clamp
node, while in the reads that follow a read both gate lines sit within 3 mV
of their clamp nodes. The clamps are then partly off when the wordlines draw
their charge, so VCL falls to 0.584 V and the replica's clamp node to 0.558
V at SAE, against 0.618 and 0.611 V in the reads that follow a read. A wider
pass, free of body effect, was then drawn (failure 37).

37 Clamp gate pass widened into a VCL well
------------------------------------------

The gate pass of both clamps (XMGP) was widened from 4 to 16 um and moved
into an n-well of its own on the clamp node, so its threshold carries no
body effect as it pulls the gate line down to VCL. On the deck of failure
36, with the extraction edited by hand, the read after a write left a
replica gap of 18.2 mV with an 8 um pass on the VDD well, 15.2 mV with
16 um on the VDD well and 13.1 mV with 8 um on a VCL well, against 42.0 mV
before. With the core redrawn (DRC and LVS clean, area 12707 against 12528
um2), march_rows at ss_cold with two samples, run outside CI, gave replica
gaps of 9.7 to 10.0 mV in the reads after a write. The worst gap, 23.2 mV,
is now the first read after standby, where VCL and the replica's clamp node
fall from their standby drift at different rates. The smallest split rose
from 17.3 to 43.0 mV and the wordline overshoot fell from 156.7 to
127.8 mV. The standby current at ff_hot rose from 7.72 to 7.80 uA, and the
supply current at tt from 137.5 to 139.8 uA, from the pass's gate and well
charge in each read.

38 SAE later for the split at ss_cold
-------------------------------------

With the smallest split at 43.0 mV against the 48 mV of the sense_split
row, the four load capacitors of the SAE delay chain were lengthened from
0.63 to 0.80 um. march_rows with two samples, run outside CI, then gave a
smallest split of 62.2 mV at ss_cold, with access of 6.50 to 6.68 ns there
and 3.23 to 3.28 ns at ff_hot (2.76 ns before). The supply current at tt
rose to 140.3 uA.

39 Timestep too small at IREF on the redrawn core
-------------------------------------------------

In the clean-clone CI run of commit bfa546e, the second tt sample of
march_rows stopped with "timestep too small" at node IREF 113.7 ns into its
main deck, in the read that follows the second write, while every other
macro run finished. The same deck with a 1 Tohm shunt on every node
finished in 201 s of CPU and read every bit, with an access of 4.08 ns, a
replica gap of 2.6 mV and a split of 817 mV. Failure 29 found a deck that
stopped with the shunt and finished without it, so neither setting is taken
for every run. A macro run that stops with "timestep too small" is now run
once more with the shunt, and the log of the first run is kept beside it.

40 Sense amplifier output still rising at the sample, ss_cold
-------------------------------------------------------------

The model bench's offset run at ss_cold stopped with an undecided column:
with the XMP6 threshold moved by minus one sigma and a split of 2.76 mV,
the latch had decided (OUT_BL at 1.08 V, OUT_BLB at 0 V) but Q stood at
0.834 V, below the 0.8 VDD that a decision asked of it, at the 5.5 ns
sample. So near the trip point the latch resolves late and the output
latch was still rising. The run now asks Q only to be clear of mid-supply
(above 0.55 or below 0.45 VDD) and on the latch's side, and the latch
outputs keep their 0.8 and 0.2 VDD levels.

41 Sense amplifier energy and offset, second stages tried
---------------------------------------------------------

A read costs the sense amplifier 83.6 fJ at tt in a column deck with 16
real cells, the real precharge, a 20 ns cycle and Q toggling into one
sg13g2_inv_1 and 10 fF: 34.1 fJ in the latch supply switch, 23.5 fJ in the
integrator reset and 26 fJ in the output stage. The same deck's ss_cold
delay from SAE to Q at a 40 mV split is 0.638 ns rising and 0.732 ns
falling. The integrator keeps a gain of about 2.6 only while the integrator
nodes stay above about 0.75 V at tt, because the input pair leaves
saturation once its drain falls a threshold below the bitline. Every
second stage tried decided later than that or cost its saving back:

- PMOS inputs on the integrator nodes feeding a PMOS and NMOS cross pair,
  outputs cleared by an inverted SAE, set-reset hold latch and buffer:
  69.5 fJ, 1.07 and 1.24 ns at ss_cold, and 17.8 mV sigma from the device
  sensitivities at tt. The PMOS inputs at 1.0/0.50 carry no useful current
  until the integrator nodes are near 0.55 V, where the integrator's gain
  is about 0.4, so each of them moves the trip 2.5 times its threshold
  shift.
- The same with a 0.30/0.50 tail, 2.0/0.30 PMOS inputs and a NOR hold
  latch: 62.2 fJ, and the outputs still start to rise only with the
  integrator nodes at 0.54 V.
- A StrongARM stage on the integrator nodes, started and the integrator
  tail stopped by a delayed copy of SAE: 59.7 fJ, of which the integrator
  took only 8.4 fJ, but the StrongARM's input devices pull the integrator
  nodes down by about 0.3 V as their sources fall, the held difference
  collapses, and the delay at tt grew from 0.44 to 0.62 ns or more.
- Today's latch with a NAND hold latch of 0.30 and 0.40 um devices and an
  inverter buffer on QB: 80.2 fJ, but 0.812 and 0.764 ns at ss_cold.
- A slower enable inverter for the latch supply switch: 79.0 fJ with
  0.668 and 0.762 ns at ss_cold.

None was kept. A second stage that decides while the integrator is still
saturated needs NMOS inputs on the integrator nodes and an integrator
stopped at a fixed level, with a kickback that the held difference
survives.

42 Sense amplifier crowbar cut and a wider input pair
-----------------------------------------------------

Before the second stages of failure 41, the latch supply was gated per
side and the input pair widened, each screened in the same column decks
(nominal devices) and by the device sensitivities of the model's offset
run at tt, which read 8.23 mV for the design in place:

- The latch supply switched per side by a PMOS on that side's integrator
  node, so no path conducts while both integrator nodes are high: 55.1 fJ
  a read against 83.6 fJ, but 0.81 and 0.97 ns from SAE to Q at ss_cold
  against 0.63 and 0.72 ns, and 14.8 mV of offset sigma, because the
  small side switches move the trip 1.4 times their threshold shift.
- The same with 2.0 um latch PMOS: 62.6 fJ and 9.6 mV.
- A StrongARM stage on the integrator nodes: 55.5 fJ, 0.71 and 0.86 ns,
  18.3 mV.
- A tail cut by the integrator nodes deadlocked at ss_cold, with the
  winning integrator node and the tail both settled at 0.56 V, and a PMOS
  cross pair on the integrator nodes alone never regenerated, because the
  input pair in triode loads it too heavily.
- The input pair at 6.0/0.20 um (1.2 um2) with the latch in place read
  8.58 mV sigma at tt on the sense_offset bench (30 samples), against
  9.27 mV, for 5.4 fJ more a read.

The input pair alone accounts for 5.4 mV of the 8.23 mV, and the latch
PMOS and release devices for about 3 mV each, so the row needs a second
stage that decides while the integrator still has gain. None of these
was kept.

43 No standby operating point with the gate pass well on GC
-----------------------------------------------------------

With the clamp gate pass moved into a well on the gate line GC, march_rows
at ss_cold stopped at its operating point: gmin and source stepping failed
with a singular matrix at a node inside the VREP resistor, and the
transient start then stopped with "timestep too small" at IREF, in the plain
run and in the shunted rerun alike. Which change caused it was not
isolated. The likely cause is the path that went with the old well: GC at
VDD forward biased the pass's p+ into its VCL well in standby, which held
VCL near VDD. Without it VCL and the replica's clamp node are held only by
leakage, which at -40 C is tiny, and in a core-alone operating point the
1 Tohm shunt set them near 0.42 V. Every macro deck now
starts both nodes set by .ic at 50 mV below VDD, the level of a long
standby and the worst case for the first read. The standby bench keeps
them hinted only, so that their drift draws no current of its own.

44 Read strobes gated by the registered CS
-----------------------------------------

The first repair of the read-mode clock enable latched CS in a pass gate
and keeper opened by CLK, and then in a clocked inverter. Both stopped at
ss_cold with "timestep too small" at node CS about 1 ns after the falling
edge, and 3 fF on CS did not help. The kit's latch clock gate
(sg13g2_lgcp_1) then gated the read-mode register's clock, which made a
mid-phase clock edge impossible, but it runs with CLK in standby too: the
standby bench read 9.13 uA at ff_hot against 7.81 uA, 8.7 % under the
limit, and the power bench gained about 1 uA. The clock gate went back to
the AND gate it was, with the read phase that makes RD and SAE taking the
registered CS too. march_rows at ss_cold then read the smallest split of
its second sample, 51.4 mV against 68.1 mV, in the first read: the CS
rise in the low phase of the first standby cycle clocked the read mode
mid-phase, RDE rose 1.5 cycles early and the bleed settled VCL, and the
wake-up boost then fired on a settled clamp at the falling edge that
sampled CS high. RDE now waits for the registered CS as the read phase
does, so a read mode set mid-phase by a late CS turns on neither the
bleed, the boost, a read strobe nor SAE until CS has been sampled high at
a falling edge.

45 Timestep too small at IREF in core_trim, with the shunt
----------------------------------------------------------

With the clamps halved (failure 46), the tt run of core_trim stopped with
"timestep too small" at node IREF 0.44 ns after RDE rose, with the 1 Tohm
shunt that failure 29 set for this deck. The same deck with the trapezoidal
method stopped too, and without the shunt it finished. An earlier draw of
the same circuit, with the first segment row split 5 and 6 units rather
than 4 and 7, had finished at every corner with the shunt. core_trim now
runs a deck that stops this way once more without the shunt, as the macro
benches do the other way round (failure 39), and keeps the first log.

46 Clamps and bleeds halved
---------------------------

Both bleeds now mirror the 4 uA reference 1:2 (8 uA, two 2u/2u devices
each) and every clamp segment is half as wide, so the current density and
each code's |VGS| stay where they were. The two smallest segments, 4.5 and
1.5 um, cannot be made of 1 um fingers; with 1.5 um fingers they keep the
tt steps at 22.6 and 20.8 mV (22.3 and 20.1 mV before) and each code within
2.5 mV of the old clamp at tt and 4.4 mV at ff_hot, where 4 and 2 um of
1 um fingers made the first step 32 mV and 5 and 1 um made it 14 mV
(diode-connected segments at 8 against 16 uA, schematic). On a block deck
of both clamps, the replica and the 16 drivers with the extracted wire
load on VCL and VCLR, the twelve 2.2u/1u boost units pulled VCL 313 mV
below its level at ss_cold (0.312 V) and four of them did not reach it
(28 mV above at the read edge), so the boost is now four 2.4u/1u units
(26 to 38 uA): VCL stops at its level at ss_cold and 9 and 2 mV below it
at tt and ff_hot. The gate pass was narrowed from 16 to 8 um; on the same
deck the gate line is within 0.3 mV of VCL at the read after a write at
ss_cold. In the redraw the clamp rows fell from four to two and the bleed
from nine mirror devices to five. The IREF capacitor's via3 land then stood
0.19 um from a neighbouring Metal3 column (M3.b), so the IREF column is
drawn 0.3 um wide, as wide as the land. A first draw also rewrote the
lines that the planted fault patches, and the patch no longer applied;
those lines are kept as they were.

47 Control current on the power workload
----------------------------------------

The control block drew 48.7 uA at tt in a deck of the control alone with
the macro's loads on every strobe and the write and read workload of the
power bench. Most of it is the charge of the strobes themselves: the PRE_N
buffer 4.9 uA, RDE 3.7, WR 3.4, the SAE driver 3.3, RD 3.3, WRE 3.0,
WLEN 3.0, gclk 2.6, the read-mode register 2.3 and the four address
registers 0.8 to 1.4 uA each. The first stage of the WRE delay, which
switched in every read, is now gated by the write mode and WRE is driven
by a buf_2 instead of a buf_4, which saved 0.4 uA. The latch clock gate of
failure 44 added 1.0 uA and the wake-up strobe's chain 0.8 uA in a run
that holds one wake-up, so the control drew 50.0 uA in the same deck
before the latch clock gate was taken out again. No saving was found that
leaves the read path and SAE as they are.

48 Replica gap at ff_hot from the VREP pin
------------------------------------------

With the clamps and bleeds halved (failure 46), march_rows at ff_hot put
the dummy wordline 15.0 and 15.1 mV below the selected wordline at SAE on
both mismatch samples, against 10.2 mV with the full-size clamps, while the
held read of the trim bench kept VREP within 0.6 mV of the wordline at
125 C. A rerun of the first sample's deck with the replica's clamp node and
VCL saved showed the replica's node falling 55 mV when the wordlines rose,
against 40 mV for VCL, and recovering more slowly. In a long standby the
dummy wordline is pulled low and the VREP pin, with its 2 pF, discharges
through the 0.5 Mohm isolation resistor. In the first reads the pin then
draws about 1.8 uA from the dummy wordline, which is 22 % of the halved
bleed. The same deck with VREP started at 0.9 V gave gaps of 2.2 and
3.7 mV at SAE. A larger isolation resistor would cut the draw, but it also
stretches the settling of the held read that production trim reads, and
the resistor was not redrawn. The row stays open.

49 Supply current by block, before and after
--------------------------------------------

The power workload was rerun with each block type on a supply source of
its own (``make power-breakdown``, extracted core, tt, code 4). The table
below gives the mean current of each block over the read cycles and over
the write cycles of the steady alternation (the second to fifth pairs), on
the circuits of commit 2238bcd, before the wake-up boost, and after the
changes of sections 43 to 48, before the integrator reset devices were
narrowed.

=============================  ======  ======  ======  ======
Block                          Read    Write   Read    Write
                               before  before  after   after
=============================  ======  ======  ======  ======
Control (uA)                   42.17   55.84   40.77   53.13
Decoder (uA)                   4.61    6.99    4.62    6.99
Core (uA)                      38.86   21.72   24.82   12.75
Precharge (uA)                 25.57   30.86   25.59   31.60
Write drivers (uA)             0.00    1.71    0.00    1.64
Sense amplifiers (uA)          56.50   0.51    57.59   0.36
Total (uA)                     167.71  117.64  153.40  106.50
Energy a cycle (pJ)            4.025   2.823   3.681   2.556
=============================  ======  ======  ======  ======

The core saved 11.5 uA on average, from the halved bleeds and clamp gates
(section 46). The control saved 2.1 uA, from the strobes into the core,
which now carry only their wire to the core's edge, and from the WRE delay
held still in reads (section 47). The sense amplifiers gained 0.5 uA with
the Q buffer. The power bench's figure over the same window went from
142.7 uA to 129.9 uA, and to 129.4 uA with the narrower reset devices in
the sign-off of commit e339ea9, so the row is met with 0.5 % in hand
against the 10 % asked, and the bitlines (the precharge's 28.6 uA), the sense
amplifiers and the control strobes are what remains.

50 Timestep too small at a TRIM pin in the held read
----------------------------------------------------

At the sf_high crossing (sf, 1.32 V, 125 C), the held read that trims the
macro at 27 C and 1.2 V on mismatch sample 1 stopped with "timestep too
small" at node TRIM0, 0.42 ns into the run, in the trim and march_rows
benches alike, while the nominal trim of the same case finished. The held
read was the one macro deck without the shunted rerun of failure 39. It
now runs through the same rerun as every other macro deck.

51 Latch still resolving in the model's offset run
-------------------------------------------------

In the clean-clone sign-off of commit 16451f2, the model bench at ss_cold
stopped in its offset run with the threshold of XMN6 moved by one sigma
and 0.127 mV drawn: Q had fallen to 0 V but the latch outputs stood at
0.238 and 0.832 V (0.22 and 0.77 VDD) at the sample, short of the 0.2 and
0.8 VDD that a decision asked of them. So near the trip point the latch
resolves late, as the output latch did in failure 40. The latch outputs
are now asked, as Q is, only to be clear of mid-supply and on one side.

52 Supply current with the address toggling
-------------------------------------------

The power bench wrote and read words 0 to 4 of the checkerboard, where
the address moves by less than one bit an access. With word 15 written
between reads of words 0 and 1, the address moves by four bits to word 0
and three to word 1, while D, Q and all 16 cells of word 15 still flip in
every pair. On that workload the macro drew 134.6 uA at tt against the
specification's 130 uA, and 129.3 uA on the checkerboard over the same
kind of window (power bench, extracted core, code 4, with one pair run
after each window). Writes to words 15 and 10 between reads of words 0
and 5 move the address by three bits an access and flip D in every second
write only, and drew 132.5 uA in the same run. The power bench now runs
the checkerboard and the word-15 workload and takes the larger mean.

The block breakdown of both workloads (``make power-breakdown``, tt) put
the difference in the address path. The decoder drew 9.08 uA over the
read cycles and 7.98 uA over the write cycles against 4.61 and 6.99 uA on
the checkerboard, and the control 43.72 and 57.11 uA against 40.44 and
53.10 uA. Both predecode groups changed at every access, each changed
bit toggled a flip-flop, and the clock buffers inside the four address
flip-flops switched in every cycle whatever the address. The decoder's
enable also drove sixteen row gates in every access.

The address flip-flops are now latches like the data latches, open in the
low phase of an access cycle and closed from the rising edge, and CS_F
keeps them closed in standby. A_R settles while the wordlines are off.
The A1 A0 predecode is gated by WLEN, so only the selected line of that
group rises, and only in the access phase, and the rows are NAND2. The
first version kept a two-stage enable buffer ahead of the predecode gates
and drew 125.8 uA on the word-15 workload and 122.9 uA on the
checkerboard. With the address settled in the low phase the buffer had no
race left to cover, so WLEN now drives the four predecode gates itself.
That draws 126.2 and 123.0 uA, because the selected wordline rises 0.2 ns
earlier and the bitlines discharge a little longer. Over the read and
write cycles the decoder now draws 3.76 and 5.23 uA and the control 38.38
and 50.08 uA on the word-15 workload.

With nominal devices at ss_cold the selected wordline reaches 0.3 V
1.71 to 1.81 ns after CLK against 1.92 to 2.03 ns before, and the
smallest split at SAE over the six reads of march_rows rose from 165 to
179 mV (the march_rows decks of the ss_cold sample 1 runs on the
extracted core, rerun with the mismatch libraries taken out). Each mismatch sample draws a new value for every device after
the control in the netlist, so the two ss_cold samples of march_rows now
give a smallest split of 61.3 mV at bit 2 of word 0, against 86.4 mV on
the old draw. In the sign-off of commit 86fcb43 the replica gap of the two
ff_hot samples is 13.2 and 18.6 mV against 19.3 mV before, fs_hot reaches
14.4 mV, the access time at ss_cold is 6.89 ns against 6.75 ns, and the
standby current at ff_hot fell from 8.02 to 7.74 uA with four flip-flops
fewer. The power bench gives 126.2 uA on the word-15 workload and
123.0 uA on the checkerboard there. The workload with writes to words 15
and 10 draws 124.4 uA on the same circuits (a copy of the power bench
with that workload alone, ``signoff sim`` at tt outside CI).

The latches open at the falling edge, while RD, WR and WLEN are still
falling, so a new address races the end of the access. In the march_rows
decks of the sign-off (extracted core, ff_hot sample 1, tt sample 1 and
ss_cold sample 2), rerun with rows 1 to 14 saved, no unselected wordline
rose above 13.4, 8.5 and 6.1 mV while the address moved between words 0
and 15.

53 BIST passing unknown words on the zero-delay model
-----------------------------------------------------

Run as the RTL is written, with the BIST's CS, WE, A and D reaching the
behavioural model on the clock edge itself, the model reported "CS or WE
hold after the access edge" at the four pass boundaries, where WE or CS
changes. It turned word 15 unknown in both write passes and Q unknown in
the last read of both read passes, and the BIST took the two unknown
compares as matches and raised PASS after 71 cycles. A stuck bit planted
in word 15 of a copy of the model still passed. The bist bench delayed
every BIST output by 1 ns, beyond the model's 0.3 ns window, and read only
the BIST's flags, so it could show neither.

The model checked the hold of CS and WE after the rising edge, while the
macro samples both only at the falling edge half a cycle before it and
ignores a change in the low phase (section 3 of the datasheet). It also
reported a change between that falling edge and the access as an error.
Its CS and WE windows now refer to the falling edge that samples them, 1
ns of setup and 0.3 ns of hold, and a later change is ignored until the
next falling edge. The bist bench runs every case with no delay beside the
1 ns run, counts each model error and each compare of an unknown Q as a
failure, and has a stuck bit in word 15 among its cases. Before the mend
the zero-delay runs gave 27 failures (four model errors and two or four
unknown compares in each, and the word-15 fault passing), and after it 0,
with all eight verdicts as expected (``signoff sim`` of the bist bench).
