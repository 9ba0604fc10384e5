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
and the top level, which the scripts beside them type out. The whole macro is
simulated as transistors. The core has not been drawn yet, so every figure
below comes from the schematic with estimated wire loads.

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

## 2 Results

The table below gives every row of the specification with its worst figure
over the corners and mismatch samples that the row names. Every figure is
from the schematic. Unless the text below the table says otherwise, it was
taken from the `signoff run` that CI made on a clean clone of commit edb7fc6
on 2026-12-25 (section 6), whose verdict was SIGNOFF OPEN: every built row
met, with the rows of the parts not built yet open on the pending list.

| Row | Limit | Result | Worst at | Bench |
|---|---|---|---|---|
| checkerboard_all_bits | 0 errors | 0 | tt | march_full |
| inverse_all_bits | 0 errors | 0 | tt | march_inverse |
| checkerboard_rows | 0 errors | 0 | every corner, 2 samples | march_rows |
| access_time | 8 ns or less | 5.52 ns | ss_cold, sample 2 | march_rows |
| replica_tracking | 15 mV or less | 8.5 mV | ff_hot, sample 2 | march_rows |
| read_snm | 70 mV or more, mean minus 3 sigma | 258.8 mV | fs_hot, 30 samples | snm |
| read_snm_stretch | 90 mV or more, mean minus 3 sigma | 258.8 mV | fs_hot, 30 samples | snm |
| write_margin | 150 mV or more, worst sample | 220.7 mV | sf_cold, 30 samples | write_margin |
| wordline_trim | within 30 mV of 0.78 V at 27 C | 10.3 mV | tt (code 4) | trim |
| wordline_range | 0.66 to 0.93 V, -40 to 125 C | 0.744 to 0.857 V | ss_cold, -40 and 125 C | trim |
| supply_current | 130 uA or less | 128.2 uA | tt | power |
| standby_current | 10 uA or less | 9.94 uA | ff_hot | standby |
| sense_offset (own row) | 8 mV or less, sigma | 7.86 mV | tt, 30 samples | sense_offset |
| model_access | within 15 % | not built | | model |
| read_failure_stretch | below 1e-6 a bit at 1.08 V | not built | | model |
| bist rows | 0 failures, no negative slack | not built | | bist, bist_flow |

The supply and standby currents stand within 2 % and 0.6 % of their
limits, and the sense offset within 2 %. The wordline_trim row is judged at
27 C only; at the range ends the trimmed level moves by up to 36 mV at
-40 C and 77 mV at 125 C, inside the wordline_range row.

The specification judges checkerboard_rows and access_time on the extracted
array. They are met on the schematic core only, and the pending list keeps
them open until the drawn core is extracted.

The plot below shows the replica wordline against the trim code at 27 C and
1.2 V for each process corner, from the trim runs of the same sign-off
(`make plots`, schematic). The band is the 30 mV trim window.

![Replica level against trim code](doc/trim_codes.png)

## 3 Pins

The macro `husla_macro` has the pins below. CS and WE are also sampled on the
falling edge before the access edge, so they must be valid half a cycle
(10 ns) before it.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal |
| CLK | input | 50 MHz clock, 50 % duty, high is the access phase |
| CS | input | macro select, low for standby |
| WE | input | high for a write, low for a read |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read, for one gate and 10 fF |
| TRIM[2:0] | input | clamp width code, static |
| IREF | input | 4 uA reference current sunk into the macro |
| VREP | analog output | replica read wordline behind 0.5 Mohm, for trim |

## 4 Production trim

Trim is a settled DC reading at 27 C and 1.2 V. CS is held high and WE low,
and CLK is stopped high in a read, so RDE, WLEN and the replica's dummy
wordline stay up. Each of the eight TRIM codes is applied in turn and VREP is
read once it has settled. The trim script `husla/trim.py` picks the code
whose reading is nearest 0.78 V. It fails when a reading is missing or
garbled, when the readings are not monotonic in the code, when a step lies
outside 5 to 40 mV, or when no code reads within 20 mV of 0.78 V.

## 5 Running it

The sign-off command `signoff` must be installed, with ngspice 45 and the
ihp-sg13g2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. The two commands below do all the set-up on a
fresh machine. The first runs the typical checkerboard on all 256 bits, and
the second passes the tests of the project's own scripts.

    make main
    make test

`make BENCH CORNER=NAME` runs one bench at one corner (for example
`make march_rows CORNER=ss_cold`), and `make signoff` runs the whole
sign-off as CI does. Both set up a Python environment in `build/venv` with
the packages of `requirements.txt` (numpy, matplotlib, pytest).

## 6 Benches and run time

Every bench that uses the read wordline first runs production trim on the
whole macro at 27 C and 1.2 V with the corner's process and mismatch sample,
then runs at the corner on the chosen code with the same netlist and seed.
Macro runs start from the standby operating point with every cell holding a
defined state, drive every pin through 500 ohm with 100 ps edges, load Q with
one kit inverter and 10 fF, and load IREF and VREP with 2 pF each.

The whole-macro decks are solved with KLU. A 40 ns cut of the schematic
trim deck of a tt march_rows run took 95 s of CPU time with KLU and 236 s
with Sparse 1.3, with the dummy wordline within 0.2 mV.

The table below gives the runs of each bench in CI and their time. Each
ngspice run uses one thread, so the time of a run is about its CPU time. It
was read from the file times in the run folders of the CI sign-off of
section 2, with 8 runs in parallel on 8 cores.

| Bench | Rows | Runs in CI | Time a run (min) |
|---|---|---|---|
| march_full | checkerboard_all_bits | tt | 20.9 |
| march_inverse | inverse_all_bits | tt | 21.1 |
| march_rows | checkerboard_rows, access_time, replica_tracking | 5 corners x 2 samples | 8.1 to 10.9, median 9.7 |
| trim | wordline_trim, wordline_range | 5 corners x 3 temperatures | 2.8 to 4.4, median 3.2 |
| snm | read_snm, read_snm_stretch | 5 corners x 30 samples | 0.1 to 0.2 |
| write_margin | write_margin | 5 corners x 30 samples | under 0.1 |
| power | supply_current | tt | 7.3 |
| standby | standby_current | ff_hot | 1.4 |
| sense_offset | sense_offset | tt x 30 samples | under 0.1 |
| planted fault | wordline_trim on the patched copy | 5 corners | 2.8 to 3.5 |

The runs of that sign-off add up to about 238 minutes. CI took 36 minutes
of wall time on 8 cores, 32 of them in the spec check and 3.5 in the
planted fault, over the 30-minute aim, and the planted fault was caught.
The two march runs of all words, 21 minutes each, set the floor. A
second CI run on a clean clone of commit 7dfdbf4, held to 2 cores with
`taskset -c 0,1`, took 114 minutes (104 in the spec check, 9.6 in the
planted fault) with the same figures and verdict, 6 minutes inside the
120-minute limit. A last CI run on 8 cores, on a clean clone of commit cfb5fe8, gave the
same figures and verdict in 34 minutes. The pending list keeps the CI time open for the missed
30-minute aim and the thin margin on 2 cores.

## 7 Open items

`signoff/pending` lists every row that is not met and every part of the
specification that is not built yet: the drawn core and its analog
configuration, the Python model, the BIST with its flow, the layout and
logic faults and the second circuit fault. The design review is kept in
`doc/design_review.rst` and the failures met on the way in
`doc/failures.rst`.
