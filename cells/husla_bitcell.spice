* ----------------------------------------------------------------------------
* husla_bitcell.spice  6T SRAM bitcell
* ----------------------------------------------------------------------------
.subckt husla_bitcell BL BLB WL VDD VSS
* access, narrow so the cell survives the read
XMA1 BL  WL Q   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA2 BLB WL QB  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pull-down, twice the access width for read stability
XMN1 Q   QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2 QB  Q  VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* pull-up, minimum width and longer than minimum so writes win
XMP1 Q   QB VDD VDD sg13_lv_pmos w=0.15u l=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 QB  Q  VDD VDD sg13_lv_pmos w=0.15u l=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends husla_bitcell
