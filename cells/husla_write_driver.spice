* ----------------------------------------------------------------------------
* husla_write_driver.spice  NMOS bitline write driver
* ----------------------------------------------------------------------------
.subckt husla_write_driver BL BLB D_R WRE VSS VDD
* data complement, minimum inverter
XMP1 D_N       D_R VDD       VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN1 D_N       D_R VSS       VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BL pull-down for D_R low, wide enough to beat the cell pull-up
XMN2 BL        WRE BL_STACK  VSS sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMN3 BL_STACK  D_N VSS       VSS sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* BLB pull-down for D_R high
XMN4 BLB       WRE BLB_STACK VSS sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMN5 BLB_STACK D_R VSS       VSS sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* local wiring
C1   D_N       VSS 0.5f
C2   BL_STACK  VSS 0.3f
C3   BLB_STACK VSS 0.3f
.ends husla_write_driver
