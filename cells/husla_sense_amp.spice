* ----------------------------------------------------------------------------
* husla_sense_amp.spice  double-tail latch sense amplifier with held output
* ----------------------------------------------------------------------------
.subckt husla_sense_amp BL BLB SAE Q VDD VSS
* Input stage with its own weak tail. With the bitlines near VDD the input
* pair of a single-tail latch runs in triode and the latch devices set the
* offset, so the pair integrates onto DI_BL and DI_BLB instead.
XMN1  TAIL    SAE     VSS     VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* The pair keeps W L at 1.04 um2 for the offset. At L 0.26 rather than 0.13
* its drains are half as large, and both drains are discharged in every read.
XMN2  DI_BL   BL      TAIL    VSS sg13_lv_nmos w=4.00u l=0.26u as=1.360p ad=1.360p ps=8.68u pd=8.68u
XMN3  DI_BLB  BLB     TAIL    VSS sg13_lv_nmos w=4.00u l=0.26u as=1.360p ad=1.360p ps=8.68u pd=8.68u

* integrator reset while SAE is low, narrow for the SAE load
XMP1  DI_BL   SAE     VDD     VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2  DI_BLB  SAE     VDD     VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch supply switch
XMP3  SAE_N   SAE     VDD     VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN4  SAE_N   SAE     VSS     VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4  TOP     SAE_N   VDD     VDD sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* cross-coupled latch, long L for matching
XMP5  OUT_BL  OUT_BLB TOP     VDD sg13_lv_pmos w=1.50u l=0.20u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMP6  OUT_BLB OUT_BL  TOP     VDD sg13_lv_pmos w=1.50u l=0.20u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMN5  OUT_BL  OUT_BLB VSS     VSS sg13_lv_nmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN6  OUT_BLB OUT_BL  VSS     VSS sg13_lv_nmos w=0.60u l=0.15u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* release devices, the faster falling side lets its output rise first
XMN7  OUT_BL  DI_BL   VSS     VSS sg13_lv_nmos w=1.00u l=0.30u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMN8  OUT_BLB DI_BLB  VSS     VSS sg13_lv_nmos w=1.00u l=0.30u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* Buffer both latch outputs with equal inverters. A set-reset latch hung
* on them directly loads them by its held state and shifts the offset by
* tens of mV. Minimum devices load the latch least.
XMP7  SET_N   OUT_BL  VDD     VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN9  SET_N   OUT_BL  VSS     VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP8  RESET_N OUT_BLB VDD     VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN10 RESET_N OUT_BLB VSS     VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output latch, NAND pair, holds QH while SAE is low
* The QH side drives only the QB gates, so it is narrow.
XMP9  QH      SET_N   VDD     VDD sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP10 QH      QB      VDD     VDD sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMN11 QH      SET_N   NQ      VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMN12 NQ      QB      VSS     VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP11 QB      RESET_N VDD     VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP12 QB      QH      VDD     VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN13 QB      RESET_N NQB     VSS sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN14 NQB     QH      VSS     VSS sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* Q buffer
* The pin is driven from QB by an inverter of its own, so a load on Q
* never reaches the hold latch. The QB pull-down and the buffer's PMOS are
* wide, because a rising Q passes through QH and QB before the buffer.
XMP13 Q       QB      VDD     VDD sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMN15 Q       QB      VSS     VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* internal wiring
C1    TAIL    VSS 0.5f
C2    DI_BL   VSS 0.5f
C3    DI_BLB  VSS 0.5f
C4    TOP     VSS 0.5f
C5    SAE_N   VSS 0.5f
C6    OUT_BL  VSS 1.0f
C7    OUT_BLB VSS 1.0f
C8    SET_N   VSS 0.5f
C9    RESET_N VSS 0.5f
C10   QB      VSS 0.5f
C11   QH      VSS 0.5f
.ends husla_sense_amp
