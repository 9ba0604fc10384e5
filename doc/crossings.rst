Husla corner crossings
======================

1 Crossing runs
---------------

The shortest bench of each block (snm, write_margin, sense_offset, trim
and march_rows) was run once at each crossing of the specification's
ranges below, with two mismatch samples, on the extracted core and the
schematic periphery. Ranges give the two samples. The runs were made by
``make crossings`` from commit 6e25e8b, whose sign-off commands are listed
below. They are records, not sign-off runs.

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - Supply
     - Temperature
     - Command options
   * - ss_cold
     - ss, passives worst case
     - 1.08 V
     - -40 C
     - ``--corner ss_cold``
   * - ff_low
     - ff, passives best case
     - 1.08 V
     - 125 C
     - ``--corner ff_hot --at vdd=1.08``
   * - sf_high
     - sf, passives worst case
     - 1.32 V
     - 125 C
     - ``--corner sf_cold --at vdd=1.32 --at temp=125``
   * - fs_low
     - fs, passives best case
     - 1.08 V
     - -40 C
     - ``--corner fs_hot --at vdd=1.08 --at temp=-40``
   * - ss_passives_best
     - ss MOS, passives best case
     - 1.08 V
     - -40 C
     - ``--corner ss_passives_best``
   * - ff_passives_worst
     - ff MOS, passives worst case
     - 1.32 V
     - 125 C
     - ``--corner ff_passives_worst``

Each command is ``signoff sim records/husla_records.toml snm write_margin
sense_offset trim march_rows --samples 2 -j 4`` with the options above.
The table below gives the figures. The code and wl_level_v columns come
from the first trim run of the case, which trims at 27 C and 1.2 V and
reads the level at 27 C and the case's supply. offset_mv is each sample's
offset, not a sigma.

.. list-table::
   :header-rows: 1

   * - case
     - snm_mv
     - margin_mv
     - offset_mv
     - code
     - wl_level_v
     - replica_dc_mv
     - bit_errors
     - access_ns
     - replica_error_mv
     - split_mv
     - wl_overshoot_mv
     - precharge_gap_ps
   * - ss_cold
     - 426.5 to 430.5
     - 276.8 to 285.3
     - -4.473 to 18.24
     - 6
     - 0.7816
     - 1.186
     - 0
     - 5.681 to 5.842
     - 32.99 to 41.19
     - 18.91 to 36.64
     - 155.3 to 156
     - 884.1 to 986.5
   * - ff_low
     - 284.5 to 285
     - 394 to 395.2
     - -6.953 to 24.16
     - 1
     - 0.6594
     - 0.6162
     - 0
     - 3.729 to 3.811
     - 7.083 to 8.717
     - 822.9 to 856.5
     - 24.27 to 26.35
     - 563.3 to 590.3
   * - sf_high
     - 357.2 to 359.4
     - 450.3 to 454.7
     - -7.32 to 21.03
     - 2
     - 0.9497
     - 0.9176
     - 0
     - 3.13 to 3.191
     - 6.255 to 8.97
     - 1119 to 1130
     - 26.29 to 27.62
     - 468.6 to 486.8
   * - fs_low
     - 376.5 to 380.7
     - 345.9 to 354.5
     - -5.132 to 19.98
     - 5
     - 0.6324
     - 0.7021
     - 0
     - 4.553 to 4.689
     - 16.43 to 27.92
     - 224.4 to 270.9
     - 66.37 to 68.74
     - 718.8 to 783
   * - ss_passives_best
     - 426.5 to 430.5
     - 276.8 to 285.3
     - -4.473 to 18.24
     - 6
     - 0.7816
     - 0.6553
     - 0
     - 5.69 to 5.852
     - 57.71 to 90.63
     - 15.33 to 30.24
     - 135.1 to 145.3
     - 884.2 to 986.3
   * - ff_passives_worst
     - 295 to 297.1
     - 529.7 to 530.2
     - -9.358 to 23.39
     - 1
     - 0.7768
     - 1.209
     - 0
     - 2.783 to 2.834
     - 7.69 to 8.926
     - 1142 to 1146
     - 19.06 to 20.18
     - 418.6 to 426.6

2 Findings
----------

Every case read every bit. Production trim picked a code at every
crossing, and the read SNM and write margin stay far above their rows.
The rows that miss at the crossings are the ones open on the pending list
at ss_cold, and they miss for the same reason: at -40 C the read pull-up
has little overdrive and the dummy wordline rises behind the selected
one. replica_tracking reads up to 41 mV at ss, 28 mV at fs and 1.08 V,
and 91 mV at ss with best-case passives. The split at SAE and the
wordline overshoot on the first read miss at ss as at ss_cold. No other
row misses at a crossing.

The trimmed wordline follows VDD one for one. The wordline_range row is
judged at 1.2 V, where it holds from -40 to 125 C. At 1.08 V and -40 C the
level is 0.640 V and at 1.32 V and 125 C 0.973 V, outside the 0.66 to
0.93 V window of that row. The table below gives the level at tt on code 4
with nominal devices, from the trim sweep of the same target.

.. list-table::
   :header-rows: 1

   * - temperature
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - -40 C
     - 0.640 V
     - 0.758 V
     - 0.876 V
   * - 27 C
     - 0.671 V
     - 0.789 V
     - 0.907 V
   * - 125 C
     - 0.737 V
     - 0.855 V
     - 0.973 V
