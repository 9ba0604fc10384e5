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
and the top level, which short scripts beside them type out. The macro is
simulated as transistors throughout. The core has not been drawn yet, so
every figure below is from the schematic with estimated wire loads.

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
  +---v------+ |      RS_N[15:0]      | 16 x husla_wl_driver     |
  | husla_   |----------------------->| read pull-up from VCL,   |
  | decoder  | |                      | write pull-up from VDD   |
  +----------+ |                      +------------+------------+
               |                                   | WL[15:0]
               |                      +------------v------------+
               |                      | husla_array 16 x 16     |
               |                      +------------+------------+
               | D_R, WRE, PRE_N, SAE              | BL, BLB x 16
               |               +-------------------v---------------+
               +-------------->| per column: husla_precharge,       |
                               | husla_write_driver, husla_sense_amp|
                               +-------------------+---------------+
                                                   | Q[15:0]
```

## 2 Results

The table below gives every row of the specification with the worst figure
over its corners. Each figure comes from the schematic, in the `signoff run`
of CI on a clean clone (see section 6), unless the row says otherwise.

| Row | Limit | Result | Worst at | Run |
|---|---|---|---|---|
| checkerboard_all_bits | 0 errors | 0 | tt | march_full |
| inverse_all_bits | 0 errors | 0 | tt | march_inverse |
| checkerboard_rows | 0 errors | RESULT | every corner, 2 samples | march_rows |
| access_time | 8 ns or less | RESULT | | march_rows |
| replica_tracking | 15 mV or less | RESULT | | march_rows |
| read_snm | 70 mV or more, mean minus 3 sigma | RESULT | | snm, 30 samples |
| read_snm_stretch | 90 mV or more | RESULT | | snm, 30 samples |
| write_margin | 150 mV or more, worst sample | RESULT | | write_margin, 30 samples |
| wordline_trim | within 30 mV of 0.78 V | RESULT | | trim |
| wordline_range | 0.66 to 0.93 V | RESULT | | trim |
| supply_current | 130 uA or less | RESULT | tt | power |
| standby_current | 10 uA or less | RESULT | ff_hot | standby |
| sense_offset (own row) | 8 mV sigma or less | RESULT | tt | sense_offset, 30 samples |
| model_access | within 15 % | not built | | |
| read_failure_stretch | below 1e-6 a bit | not built | | |
| bist_* | 0 failures, no negative slack | not built | | |

The specification judges checkerboard_rows and access_time on the extracted
array. Until the core is drawn they are met on the schematic only, and the
pending list says so.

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
| Q[15:0] | output | read data, held until the next read, loaded by one gate and 10 fF |
| TRIM[2:0] | input | clamp width code, static |
| IREF | input | 4 uA reference current sunk into the macro |
| VREP | analog output | replica read wordline behind 0.5 Mohm, for trim |

## 4 Production trim

Trim is a settled DC reading at 27 C and 1.2 V. CS is held high and WE low,
and CLK is stopped high in a read, so RDE, WLEN and the replica's dummy
wordline stay up. Each of the eight TRIM codes is applied in turn and VREP is
read once it has settled. VREP is loaded by 2 pF in every bench. The trim
script `husla/trim.py` picks the code whose reading is nearest 0.78 V. It
fails when a reading is missing or garbled, when the readings are not
monotonic in the code, when a step lies outside 5 to 40 mV, or when no code
reads within 20 mV of 0.78 V.

## 5 Running it

The sign-off command `signoff` must be installed, and ngspice 45 with the
ihp-sg13g2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. The two commands below do all the set-up on a
fresh machine. The first runs the typical checkerboard on all 256 bits, and
the second passes the tests of the project's own scripts.

    make main
    make test

`make BENCH CORNER=NAME` runs one bench at one corner (for example
`make march_rows CORNER=ss_cold`), and `make signoff` runs the whole
sign-off as CI does. Both set up a Python environment in `build/venv` with
the packages of `requirements.txt`.

## 6 Benches and run time

Every bench that uses the read wordline first runs production trim on the
whole macro at 27 C and 1.2 V with the corner's process and mismatch sample,
then runs at the corner on the chosen code with the same netlist and seed.
Macro runs start from the standby operating point with every cell holding a
defined state, drive every pin through 500 ohm with 100 ps edges, and load
IREF and VREP with 2 pF each. The table below gives the CPU time of one run
of each bench on this machine, and the runs that CI makes.

| Bench | Rows | Runs in CI | CPU time a run |
|---|---|---|---|
CPU_TABLE

CI_TIME

## 7 Open items

`signoff/pending` lists every row that is not met and every part of the
specification that is not built yet: the drawn core and its analog
configuration, the Python model, the BIST with its flow, the layout and
logic faults and the second circuit fault. The design review is kept in
`doc/design_review.rst` and the failures met on the way in
`doc/failures.rst`.
