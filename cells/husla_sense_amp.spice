* ----------------------------------------------------------------------------
* husla_sense_amp.spice  latch sense amplifier with held output
* ----------------------------------------------------------------------------
.subckt husla_sense_amp BL BLB SAE Q VDD VSS
* tail switch
XMN1 TAIL    SAE     VSS  VSS sg13_lv_nmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u

* input pair, 0.5 um2 each for offset
XMN2 DBL     BL      TAIL VSS sg13_lv_nmos w=2.00u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMN3 DBLB    BLB     TAIL VSS sg13_lv_nmos w=2.00u l=0.25u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* cross-coupled latch, slightly long for matching
XMN4 SET_N   RESET_N DBL  VSS sg13_lv_nmos w=1.50u l=0.15u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMN5 RESET_N SET_N   DBLB VSS sg13_lv_nmos w=1.50u l=0.15u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMP1 SET_N   RESET_N VDD  VDD sg13_lv_pmos w=1.00u l=0.15u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMP2 RESET_N SET_N   VDD  VDD sg13_lv_pmos w=1.00u l=0.15u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* reset to VDD while SAE is low
XMP3 SET_N   SAE     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 RESET_N SAE     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5 DBL     SAE     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP6 DBLB    SAE     VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Buffer both latch nodes with equal inverters. A set-reset latch on SET_N
* and RESET_N directly loads them by its held state and shifts the offset
* by tens of mV.
XMP7 SET     SET_N   VDD  VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMN6 SET     SET_N   VSS  VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMP8 RESET   RESET_N VDD  VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMN7 RESET   RESET_N VSS  VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* output latch, NOR pair, Q side drives the load
XMP9  HOLD   RESET   VDD  VDD sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMP10 Q      QB      HOLD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMN8  Q      RESET   VSS  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN9  Q      QB      VSS  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP11 HOLDB  SET     VDD  VDD sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMP12 QB     Q       HOLDB VDD sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMN10 QB     SET     VSS  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN11 QB     Q       VSS  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* internal wiring
C1 TAIL    VSS 0.5f
C2 DBL     VSS 0.5f
C3 DBLB    VSS 0.5f
C4 SET_N   VSS 1.0f
C5 RESET_N VSS 1.0f
C6 SET     VSS 0.5f
C7 RESET   VSS 0.5f
C8 QB      VSS 0.5f
.ends husla_sense_amp
