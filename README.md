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

The [Husla datasheet](doc/datasheet.rst) gives the pins, timing,
production trim, power, corners and layout of the macro, with its run
times, recorded runs and open items.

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

The table below gives every row of the specification and the project's own
rows with the worst figure over the corners and mismatch samples that the
row names. The figures are taken from the `signoff run` of both
configurations on commit 86fcb43, made by `.ci/run` on a clean clone in a
fresh folder with an empty HOME on 2026-12-26. The configuration of the
macro (kind models) closed SIGNOFF OPEN, every failing row standing on
the pending list, and the configuration of the drawn core (kind analog)
closed SIGNOFF PASS. In the View column "extracted core" means the run
simulated the core's extracted netlist with the schematic periphery,
"schematic" a block's own schematic, and "model" a figure of the Python
model.

| Row | Limit | Result | Worst at | View | Bench |
|---|---|---|---|---|---|
| checkerboard_all_bits | 0 errors | 0 | tt | extracted core | march_full |
| inverse_all_bits | 0 errors | 0 | tt | extracted core | march_inverse |
| checkerboard_rows | 0 errors | 0 | every corner, 2 samples | extracted core | march_rows |
| access_time | 8 ns or less | 6.89 ns | ss_cold, sample 2 | extracted core | march_rows |
| replica_tracking | 15 mV or less | 18.6 mV, open | ff_hot, sample 2 | extracted core | march_rows |
| read_snm | 70 mV or more, mean minus 3 sigma | 266.8 mV | fs_hot, 30 samples | schematic | snm |
| read_snm_stretch | 90 mV or more, mean minus 3 sigma | 266.8 mV | fs_hot, 30 samples | schematic | snm |
| write_margin | 150 mV or more, worst sample | 220.8 mV | sf_cold, sample 9 | schematic | write_margin |
| wordline_trim | within 30 mV of 0.78 V at 27 C | 8.6 mV | sf_cold (code 2) | extracted core | trim |
| wordline_trim, core alone | within 30 mV of 0.78 V at 27 C | 7.9 mV | tt (code 4) | extracted core | core_trim |
| wordline_range | 0.66 to 0.93 V, -40 to 125 C | 0.744 to 0.855 V | ss_cold, -40 and 125 C | extracted core | trim |
| supply_current | 130 uA or less | 126.2 uA | tt, address workload (123.0 on the checkerboard) | extracted core | power |
| standby_current | 10 uA or less | 7.74 uA | ff_hot | extracted core | standby |
| sense_offset (own row) | 8 mV or less, sigma of 30 samples | 9.24 mV, open | tt (7.92 at ss_cold, 7.96 at sf_cold) | schematic | sense_offset |
| sense_split (own row) | 48 mV or more | 61.3 mV | ss_cold, sample 1 | extracted core | march_rows |
| wordline_overshoot (own row) | 100 mV or less | 74.8 mV | ss_cold, sample 1 | extracted core | march_rows |
| precharge_gap (own row) | 200 ps or more | 397.4 ps | ff_hot, sample 1 | extracted core | march_rows |
| mode_change (own row) | 0 moved | 0 | every corner, 2 samples | extracted core | march_rows |
| boost_misfires (own row) | 0 | 0 | every corner, 2 samples | extracted core | march_rows |
| model_access | within 15 % | 0.85 % | ss_cold (0.17 to 0.85 % over the corners) | model against extracted core | model |
| read_failure_stretch | below 1e-6 a bit at 1.08 V | 1.0e-3, missed (stretch) | ss_cold (6.7e-5 at sf_cold, 1.2e-11 at tt) | model | model |
| bist_bench | 0 failures | 0 | | logic simulation | bist |
| bist_reset | 0 unknown outputs | 0 | | logic simulation | bist |
| bist_route | 0 violations | 0 | | routed BIST | bist_flow |
| bist setup slack | 0 ns or more, 5 % derate | 7.34 ns | slow corner (8.20 ns fast) | routed BIST | bist_flow |
| bist hold slack | 0 ns or more, 5 % derate | 0.114 ns | fast corner (0.343 ns slow) | routed BIST | bist_flow |

Two rows are open. The replica gap is 18.6 mV at ff_hot and 14.4 mV or
less at the other four corners. At ff_hot the VREP pin, discharged in a
long standby, draws about 1.8 uA from the dummy wordline in the first
reads, against the halved 8 uA bleed. With the pin started settled the gap is 2 to 4 mV
(Husla design failures, section 48). The sense amplifier's offset sigma is
9.24 mV at tt on floating bitlines (7.92 mV at ss_cold, 7.96 mV at
sf_cold), and eight second stages and sizings tried against it and the
read energy were not kept (sections 41 and 42 of the same). The smallest
split at SAE is 61.3 mV, 7.7 offset sigmas at ss_cold. The supply current
is judged on the larger of two write-read workloads: word 15 written
between reads of words 0 and 1, whose address moves 3.5 bits an access,
and the checkerboard on words 0 to 5. It meets its limit with 2.9 % in
hand, against the 10 % that a schematic periphery should keep, since the
address is latched in the low phase and the A1 A0 predecode is gated by
WLEN (section 52 of the same). A read costs 3.58 pJ and a write 2.48 pJ
at tt on the address workload (Husla datasheet, section 5). After a long standby the control fires
one wake-up boost into both clamps, so the first read overshoots no more
than the others, and no boost fired anywhere else in any sample. A CS edge
in the low phase of a standby cycle or of a read moved no Q bit and no
cell. Every bit is read correctly at every corner.

The first read after a long standby at each corner gave the figures below
(march_rows of the same sign-off, extracted core, both samples).

| Corner | Replica gap at SAE | Wordline overshoot |
|---|---|---|
| tt | 3.2 to 5.8 mV | 43.7 to 45.1 mV |
| ss_cold | 7.8 to 11.5 mV | 66.4 to 74.6 mV |
| ff_hot | 10.9 to 14.9 mV | 19.1 to 19.5 mV |
| sf_cold | 1.7 to 3.5 mV | 59.2 to 69.8 mV |
| fs_hot | 9.6 to 13.1 mV | 21.9 to 22.1 mV |

The drawn core covers 12195 um2. It has zero DRC errors in the kit's deck,
and LVS matches 1980 devices and 60 ports. CI took 27 minutes on 8
cores. On 2 cores it is estimated at about 89 minutes from the summed
run times, not measured (Husla datasheet, section 11). The four planted faults were caught
in the same run, as the table below shows.

| Fault | Slip | Caught by | Figure |
|---|---|---|---|
| bitcell_pullup_wide | bitcell pull-ups drawn at the pull-down width, 0.60 um | write_margin | 102.2 mV at sf_cold, sample 12 |
| control_clock_gate_open | enable of the access clock gate tied to VDD | standby_current | 26.21 uA at ff_hot |
| clamp_trim_wires_swapped (layout) | main clamp's TRIM wires swapped in the layout script | wordline_trim of the core | 56.4 to 60.3 mV over its three corners |
| bist_inverse_compare (logic) | inverse read pass compared with the plain pattern | bist_bench | 2 failures |

The model's access time follows the extracted array within 0.9 % at
every corner, because the access is set by the SAE delay chain and the
sense amplifier, whose block runs carry it. Its read-failure probability
at 1.08 V is the stretch row's figure and gates nothing (1.0e-3 a bit at
ss_cold, Husla datasheet, section 8).

The plot below shows the VREP reading against the trim code at 27 C and
1.2 V for each process corner, from the trim runs of the same CI sign-off
on the extracted core (`doc/plot_trim.py`, which `make plots` runs on the
last local sign-off). The band is the 30 mV trim window.

![Replica level against trim code](doc/trim_codes.png)

## 3 Running it

The sign-off command `signoff` must be installed, with ngspice 45, Magic,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` and the ihp-sg13g2 kit under `$PDK_ROOT`, and `$PYTHON_EXE`
must name a Python with the klayout module. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. The two commands below do all the set-up on a
fresh machine. The first runs the typical checkerboard on all 256 bits, and
the second passes the tests of the project's own scripts.

    make main
    make test

`make BENCH CORNER=NAME` runs one bench at one corner (for example
`make march_rows CORNER=ss_cold`), `make core_trim` runs the core's own
bench, and `make signoff` runs both configurations as CI does. They set up
a Python environment in `build/venv` with the packages of
`requirements.txt` (numpy, scipy, matplotlib, pytest). `make model-sweep`
draws the model's curves against supply and temperature, `make
power-breakdown` gives the supply current of each block on both power
workloads, and `make bist` and `make bist_flow` run the BIST's benches.
