# Husla

Husla is a 256-bit single-port 6T SRAM hard macro, 16 words of 16 bits, on
IHP SG13G2 sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 125 C). A read uses
a reduced-swing wordline. The selected driver's read pull-up is supplied from
a clamp node VCL, held one PMOS diode drop below VDD by a trimmed clamp and an
NMOS bleed mirrored from a 4 uA reference, so the wordline sits near 0.78 V at
27 C and 1.2 V and the access devices are weakened while the cell is read. A
write uses a full-swing wordline. A replica clamp and driver bring the read
level to the VREP test pin, where production trim reads it and picks one of
eight TRIM codes.

Every block is a hand-written SPICE subcircuit in `cells/`, except the array
and the top level, which the scripts beside them type out. The core (the
16 x 16 array, its 16 wordline drivers, the clamp with its bleed and the
replica) is drawn in Magic by `layout/husla_core.tcl`, and every macro bench
simulates its extracted netlist. The decoder, control, precharge, write
drivers and sense amplifiers stay schematic with estimated wire loads. The
whole macro is simulated as transistors.

## 1 Block diagram

```
   A[3:0] WE CS D[15:0] CLK                    TRIM[2:0] IREF
          |                                        |      |
  +-------v--------+  RDE RD WR WLEN      +--------v------v--+
  | husla_control  |--------------------->| husla_clamp      |--VCL
  | registers,     |  PRE_N SAE WRE       | husla_replica    |--VREP
  | SAE delay      |                      +------------------+
  +---+--------+---+                               | VCL
      | A_R    |                      +------------v------------+
  +---v------+ |      RS_N[15:0]      | 16 x husla_wl_driver    |
  | husla_   |----------------------->| read pull-up from VCL,  |
  | decoder  | |                      | write pull-up from VDD  |
  +----------+ |                      +------------+------------+
               |                                   | WL[15:0]
               |                      +------------v------------+
               |                      | husla_array 16 x 16     |
               |                      +------------+------------+
               | D_R, WRE, PRE_N, SAE              | BL, BLB x 16
               |             +---------------------v---------------+
               +------------>| per column: husla_precharge,         |
                             | husla_write_driver, husla_sense_amp  |
                             +---------------------+---------------+
                                                   | Q[15:0]
```

The array, the wordline drivers, the clamp and the replica form
`husla_core` (`cells/husla_core.spice`), the schematic that LVS compares
with the layout.

## 2 Results

The table below gives every row of the specification and the project's
own rows with the worst figure over the corners and mismatch samples that
the row names. The figures are taken from the `signoff run` that CI made on
a clean clone of commit 6315074 on 2026-12-25. The configuration of the
macro (kind models) closed SIGNOFF OPEN, every row that failed standing on
the pending list, and that of the drawn core (kind analog) SIGNOFF PASS. In
the View column "extracted core" means the run simulated the core's
extracted netlist with the schematic periphery, and "schematic" a block's
own schematic.

| Row | Limit | Result | Worst at | View | Bench |
|---|---|---|---|---|---|
| checkerboard_all_bits | 0 errors | 0 | tt | extracted core | march_full |
| inverse_all_bits | 0 errors | 0 | tt | extracted core | march_inverse |
| checkerboard_rows | 0 errors | 0 | every corner, 2 samples | extracted core | march_rows |
| access_time | 8 ns or less | 5.79 ns | ss_cold, sample 1 | extracted core | march_rows |
| replica_tracking | 15 mV or less | 42.7 mV, open | ss_cold, sample 2 | extracted core | march_rows |
| read_snm | 70 mV or more, mean minus 3 sigma | 268.3 mV | fs_hot, 30 samples | schematic | snm |
| read_snm_stretch | 90 mV or more, mean minus 3 sigma | 268.3 mV | fs_hot, 30 samples | schematic | snm |
| write_margin | 150 mV or more, worst sample | 220.8 mV | sf_cold, 30 samples | schematic | write_margin |
| wordline_trim | within 30 mV of 0.78 V at 27 C | 9.3 mV | tt (code 4) | extracted core | trim |
| wordline_trim, core alone | within 30 mV of 0.78 V at 27 C | 9.3 mV | tt (code 4) | extracted core | core_trim |
| wordline_range | 0.66 to 0.93 V, -40 to 125 C | 0.744 to 0.856 V | ss_cold, -40 and 125 C | extracted core | trim |
| supply_current | 130 uA or less | 137.5 uA, open | tt | extracted core | power |
| standby_current | 10 uA or less | 7.72 uA | ff_hot | extracted core | standby |
| sense_offset (own row) | 8 mV or less, sigma of 30 samples | 9.27 mV, open | tt (7.92 at ss_cold, 7.96 at sf_cold) | schematic | sense_offset |
| sense_split (own row) | 48 mV or more | 17.3 mV, open | ss_cold, sample 2 | extracted core | march_rows |
| wordline_overshoot (own row) | 100 mV or less | 156.7 mV, open | ss_cold, sample 1 | extracted core | march_rows |
| precharge_gap (own row) | 200 ps or more | 418.5 ps | ff_hot, sample 1 | extracted core | march_rows |
| model_access | within 15 % | not built | | | model |
| read_failure_stretch | below 1e-6 a bit at 1.08 V | not built | | | model |
| bist rows | 0 failures, no negative slack | not built | | | bist, bist_flow |

The standby current holds 22.8 % of its limit in hand at ff_hot, and 10
mismatch samples give 8.05 uA at mean plus 3 sigma (section 8). The supply
current misses its limit by 5.8 % on the toggling workload of words 0 to 4
(doc/failures.rst, note 25). At ss_cold the read wordline and the dummy
wordline are still rising when SAE fires. The smallest split there is
17.3 mV, 2.2 offset sigmas at ss_cold, against the six sigmas that the
sense_split row asks, and the replica reads up to 42.7 mV below the
selected wordline (notes 26 and 27). Every bit is still read correctly at
every corner. On the first read after a long standby at ss_cold the
wordline starts 157 mV above its settled level, because VCL has drifted to
VDD. The sense amplifier's offset sigma is 9.27 mV at tt on floating
bitlines. The wordline_trim row is judged at 27 C only, and the trimmed
level follows VDD (section 8).

The drawn core has zero DRC errors in the kit's deck, and LVS matches 1959
devices and 59 ports. Both planted faults were caught in the same CI run:
the bitcell fault (a wide pull-up) by write_margin with 102.2 mV at
sf_cold, and the layout fault (the main clamp's TRIM wires swapped in the
layout script) by wordline_trim with 59.4 mV at ff_hot.

The plot below shows the VREP reading against the trim code at 27 C and
1.2 V for each process corner, from the trim runs of the same CI sign-off
on the extracted core (`doc/plot_trim.py`, which `make plots` runs on the
last local sign-off). The band is the 30 mV trim window.

![Replica level against trim code](doc/trim_codes.png)

## 3 Layout

The core is drawn under the kit's logic rules by one Magic Tcl script with
no router. The bitcell (1.70 x 3.40 um) carries its own substrate tie and
Metal2 VSS shields at its edges, and is mirrored into the array. The 16
drivers sit on the row pitch at the array's left edge with their read
pull-ups in one n-well tied to VCL. The main and replica clamp segments are
interleaved, and the bleed mirrors with the IREF diode form one matched
group with dummies at its ends. `make layout` writes the GDS to `build/`,
and `make rules` measures it with the project's own rule script.

| Figure | Value |
|---|---|
| Core area (reported, not binding) | 12528 um2, 81.5 x 153.8 um |
| Largest distance from N+ outside a well to a substrate tie (LU.b) | 15.69 um, limit 20 um |
| Wide-metal spacing violations | none |
| Extracted bitline wiring | 20.0 to 20.8 fF, 14.7 fF of it to the shields |
| Extracted wordline wiring | 4.85 fF (dummy wordline 11.5 fF with 18 gates) |
| Extracted VCL and replica VCL wiring | 183 and 146 fF |

![Husla core layout](doc/husla_core.png)

## 4 Pins

The macro `husla_macro` has the pins below. CS and WE are also sampled on the
falling edge before the access edge, so they must be valid half a cycle
(10 ns) before it. D is taken by latches that close 0.8 to 1.3 ns after
the rising CLK edge of a write (a deck of the control block alone, nominal
devices at tt, ss at 1.08 V and -40 C, and ff at 1.32 V and 125 C), so D
must be held 2 ns after that edge. The mode registers have no reset, so a
first rising CLK edge after power-up may write D into the addressed word
until a falling edge has sampled CS low.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal |
| CLK | input | 50 MHz clock, 50 % duty, high is the access phase |
| CS | input | macro select, low for standby |
| WE | input | high for a write, low for a read |
| A[3:0] | input | word address |
| D[15:0] | input | write data, held 2 ns after the rising CLK edge |
| Q[15:0] | output | read data, held until the next read, for one gate and 10 fF |
| TRIM[2:0] | input | clamp width code, static |
| IREF | input | 4 uA into the pin, from a source of 10 Mohm with 0.2 pF as the benches drive it; the macro carries 1 pF of its own decoupling |
| VREP | analog output | replica read wordline behind 0.5 Mohm, for trim |

## 5 Production trim

Trim is a settled DC reading at 27 C and 1.2 V. CS is held high and WE low,
and CLK is stopped high in a read, so RDE, WLEN and the replica's dummy
wordline stay up. Each of the eight TRIM codes is applied in turn and VREP is
read once it has settled, 6 us after the code changes. The meter must have
an input resistance of 1 Gohm or more and a leakage of 1 nA or less, and the
pin with its wiring may carry up to 2 pF. The benches read v(vrep) through
that meter and load. The trim script `husla/trim.py` picks the code whose
reading is nearest 0.78 V. It fails when a reading is missing or garbled,
when the readings are not monotonic in the code, when a step lies outside 5
to 40 mV, or when no code reads within 20 mV of 0.78 V.

## 6 Running it

The sign-off command `signoff` must be installed, with ngspice 45, Magic
and the ihp-sg13g2 kit under `$PDK_ROOT`, and `$PYTHON_EXE` must name a
Python with the klayout module. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. The two commands below do all the set-up on a
fresh machine. The first runs the typical checkerboard on all 256 bits, and
the second passes the tests of the project's own scripts.

    make main
    make test

`make BENCH CORNER=NAME` runs one bench at one corner (for example
`make march_rows CORNER=ss_cold`), `make core_trim` runs the core's own
bench, and `make signoff` runs both configurations as CI does. They set up
a Python environment in `build/venv` with the packages of
`requirements.txt` (numpy, matplotlib, pytest).

## 7 Benches and run time

Every bench that uses the read wordline first runs production trim on the
whole macro at 27 C and 1.2 V with the corner's process and mismatch sample,
then runs at the corner on the chosen code with the same netlist and seed.
Macro runs start from the standby operating point with every cell and
output latch holding a defined state and the mode registers sampled low,
drive every pin through 500 ohm with 100 ps edges, load Q with one kit
inverter and 10 fF, and drive IREF and load VREP as sections 4 and 5 state.

The whole-macro decks are solved with KLU at reltol 1e-3 with the time step
held to 0.2 ns, and the core's configuration sets a 1 Tohm shunt on every
node (failures notes 24 and 29). On one tt march_rows deck, reltol 1e-3
with the step held to 1 ns read the same bits as reltol 1e-4, with access
3.71 against 3.68 ns, replica gap 4.7 against 4.9 mV, split 731 against
755 mV, overshoot 48.8 against 54.8 mV and precharge gap 549 against
564 ps.

The table below gives the runs of each bench in that CI sign-off and their
time, read from the file times of the run folders. Each ngspice run uses
one thread and 8 ran in parallel on 8 cores, so the time of a run is about
its CPU time.

| Bench | Rows | Runs in CI | Time a run (min) | Sum (min) |
|---|---|---|---|---|
| march_full | checkerboard_all_bits | tt | 9.1 | 9.1 |
| march_inverse | inverse_all_bits | tt | 9.3 | 9.3 |
| march_rows | checkerboard_rows, access_time, replica_tracking and the own rows | 5 corners x 2 samples | 3.9 to 7.1, median 4.5 | 47.0 |
| trim | wordline_trim, wordline_range | 5 corners x 3 temperatures | 0.8 to 2.1, median 1.3 | 19.7 |
| snm | read_snm, read_snm_stretch | 5 corners x 30 samples | 0.08 to 0.15 | 17.6 |
| write_margin | write_margin | 5 corners x 30 samples | under 0.01 | 0.7 |
| power | supply_current | tt | 3.8 | 3.8 |
| standby | standby_current | ff_hot | 1.6 | 1.6 |
| sense_offset | sense_offset | 3 corners x 30 samples | 0.28 to 0.41 | 28.3 |
| core_trim | wordline_trim of the core | 3 corners | 0.6 | 1.8 |
| bitcell fault | write_margin on the patched copy | 5 corners x 30 samples | under 0.01 | 0.8 |
| layout fault | wordline_trim of the core on the redrawn GDS | 3 corners | 0.6 | 1.9 |

The runs add up to about 142 minutes. CI took 20.5 minutes of wall time
on 8 cores, inside the 30-minute aim, of which the macro's spec check took
17.4 minutes. On 2 cores the same runs give an estimate of about 74
minutes (142 / 2, with about 3 minutes of tests, layout, DRC and LVS). A
clean-clone CI run of the earlier commit 6e25e8b, held to 2 cores with
`taskset -c 0,1`, took 72 minutes; it ran the macro decks with a 1 ns step
and stopped early on one ff_hot sample, so it is not the time of the
present CI.

## 8 Recorded runs

The runs below are too long for CI and are make targets. Each was run
once on the extracted core from commit 6e25e8b.

`make trim-mismatch` runs the trim bench at tt, 27 C and 1.2 V with 30
mismatch samples. The table below gives the mean and sigma of its figures.

| Figure | Mean | Sigma | Mean + 3 sigma |
|---|---|---|---|
| Trimmed wordline against 0.78 V (wl_error_mv) | 9.42 mV | 1.03 mV | 12.5 mV |
| VREP pin against the trimmed wordline (replica_dc_mv) | 1.15 mV | 1.10 mV | 4.45 mV |

`make standby-mismatch` runs the standby bench at ff_hot with 10 mismatch
samples. With CLK running the standby current has a mean of 7.93 uA and a
sigma of 0.043 uA (mean + 3 sigma 8.05 uA, against 10 uA). The nominal
standby run at ff_hot reads 7.72 uA with CLK running and 6.27 uA with CLK
stopped low.

`make crossings` runs the shortest bench of each block (snm, write_margin,
sense_offset, trim and march_rows, two mismatch samples each) at the
crossings of the ranges. `doc/crossings.rst` keeps its table with the
commands. The trimmed wordline follows VDD, as the table below shows from
the same target's trim sweep at tt on code 4 (nominal devices). The
wordline_range row is judged at 1.2 V only.

| Temperature | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| -40 C | 0.640 V | 0.758 V | 0.876 V |
| 27 C | 0.671 V | 0.789 V | 0.907 V |
| 125 C | 0.737 V | 0.855 V | 0.973 V |

## 9 Open items

`signoff/pending` lists every row that is not met and every part of the
specification that is not built yet: the Python model, the BIST with its
flow, the logic fault and the second circuit fault. The design review is
kept in `doc/design_review.rst` and the failures met on the way in
`doc/failures.rst`.
