Husla corner crossings
======================

1 Crossing runs
---------------

The shortest bench of each block (snm, write_margin, sense_offset, trim
and march_rows) was run once at each crossing of the specification's
ranges below, with two mismatch samples, on the extracted core and the
schematic periphery. Ranges give the two samples. The runs were made with
the commands of ``make crossings`` on the circuits of commit 16451f2, and
for the sf_high case with the held read's shunted rerun of that commit.
They are records, not sign-off runs.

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
     - 428.4 to 433.5
     - 276.8 to 285.3
     - -4.47 to 18.27
     - 6
     - 0.7809
     - 1.192
     - 0
     - 6.528 to 6.752
     - 9.834 to 10.05
     - 86.39 to 90.39
     - 74.9 to 75.66
     - 953.4 to 996.4
   * - ff_low
     - 279.2 to 292.5
     - 394 to 395.2
     - -6.81 to 24.41
     - 1
     - 0.6547
     - 0.6208
     - 0
     - 4.278 to 4.445
     - 14.3 to 16.62
     - 895.1 to 911.9
     - 26.58 to 27.56
     - 583.2 to 621.2
   * - sf_high
     - 351.1 to 364.1
     - 450.3 to 454.7
     - -7.205 to 21.24
     - 2
     - 0.9464
     - 0.9649
     - 0
     - 3.605 to 3.715
     - 11.86 to 12.52
     - 1154 to 1155
     - 24.2 to 28.36
     - 477.7 to 510
   * - fs_low
     - 376.9 to 386.4
     - 345.9 to 354.5
     - -5.063 to 20.02
     - 5
     - 0.6315
     - 0.7044
     - 0
     - 5.255 to 5.432
     - 9.093 to 9.565
     - 341.8 to 356.4
     - 61.53 to 62.7
     - 757.5 to 798.6
   * - ss_passives_best
     - 428.4 to 433.5
     - 276.8 to 285.3
     - -4.47 to 18.27
     - 6
     - 0.7809
     - 0.6584
     - 0
     - 6.522 to 6.752
     - 16.41 to 16.53
     - 81.45 to 89.52
     - 75.36 to 75.63
     - 953.4 to 996.4
   * - ff_passives_worst
     - 288 to 304.1
     - 529.7 to 530.2
     - -9.142 to 23.77
     - 1
     - 0.7722
     - 1.219
     - 0
     - 3.189 to 3.313
     - 11.69 to 12.75
     - 1143 to 1144
     - 20.71 to 21.68
     - 425.1 to 450.3

2 Findings
----------

Every case read every bit, production trim picked a code at every
crossing, and the read SNM and write margin stay far above their rows.
The smallest split at SAE is 81 mV (ss with best-case passives), the
largest wordline overshoot 76 mV and the smallest precharge gap 425 ps, so
those rows hold at every crossing. Two things miss. The replica gap reads
up to 16.6 mV at ff and 1.08 V and 16.5 mV at ss with best-case passives,
against 15 mV, for the reason the replica_tracking row misses at ff_hot:
the VREP pin, discharged in the long standby before the run, draws its
charge from the dummy wordline in the first reads, more with the lower
resistance of best-case passives (Husla design failures, section 48). The
sense offset columns give each sample's offset, not a sigma, and reach
24 mV in one sample, as the tails of the 30-sample runs do. In the sf_high
case the held read of sample 1 stopped with "timestep too small" at a TRIM
pin and finished in its shunted rerun (section 50 of the same).

The trimmed wordline follows VDD one for one. The wordline_range row is
judged at 1.2 V, where it holds from -40 to 125 C. At 1.08 V and -40 C the
level is 0.638 V and at 1.32 V and 125 C 0.972 V, outside the 0.66 to
0.93 V window of that row. The table below gives the level at tt on code 4
with nominal devices, from the trim sweep of the same runs.

.. list-table::
   :header-rows: 1

   * - temperature
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - -40 C
     - 0.638 V
     - 0.756 V
     - 0.875 V
   * - 27 C
     - 0.670 V
     - 0.788 V
     - 0.906 V
   * - 125 C
     - 0.736 V
     - 0.854 V
     - 0.972 V
