* ----------------------------------------------------------------------------
* husla_precharge.spice  bitline precharge and equaliser
* ----------------------------------------------------------------------------
.subckt husla_precharge BL BLB PRE_N VDD
* precharge, 0.6 of the 1 um that restored the bitline in 0.41 ns at ss_cold,
* so PRE_N stays light
XMP1 BL  PRE_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 BLB PRE_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* equaliser, half width, it only evens out the pair
XMP3 BL  PRE_N BLB VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends husla_precharge
