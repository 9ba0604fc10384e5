* ----------------------------------------------------------------------------
* husla_precharge.spice  bitline precharge and equaliser
* ----------------------------------------------------------------------------
.subckt husla_precharge BL BLB PRE_N VDD
* precharge, 0.45 um, which restores a drawn bitline well within the low
* half of the cycle at ss_cold and keeps PRE_N light
XMP1 BL  PRE_N VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMP2 BLB PRE_N VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* equaliser, half width, it only evens out the pair
XMP3 BL  PRE_N BLB VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends husla_precharge
