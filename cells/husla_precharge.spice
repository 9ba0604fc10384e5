* ----------------------------------------------------------------------------
* husla_precharge.spice  bitline precharge and equaliser
* ----------------------------------------------------------------------------
.subckt husla_precharge BL BLB PRE_N VDD
* precharge, sized to restore 21 fF at ss_cold
XMP1 BL  PRE_N VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMP2 BLB PRE_N VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
* equaliser, half width, it only evens out the pair
XMP3 BL  PRE_N BLB VDD sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
.ends husla_precharge
