* ----------------------------------------------------------------------------
* husla_wl_driver.spice  wordline driver, VCL read and VDD write
* ----------------------------------------------------------------------------
.subckt husla_wl_driver RS_N RD WR WL VCL VDD VSS

* row select
XMIN SEL  RS_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMIP SEL  RS_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* read pull-up gate, NAND of SEL and RD
XMRN1 PUR_N SEL VR  VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMRN2 VR    RD  VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMRP1 PUR_N SEL VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRP2 PUR_N RD  VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* write pull-up gate, NAND of SEL and WR
XMWN1 PUW_N SEL VW  VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMWN2 VW    WR  VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMWP1 PUW_N SEL VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMWP2 PUW_N WR  VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* output stage
* The read pull-up has only VCL (about 0.63 V at ss_cold) across it. Its
* n-well is tied to VCL, because with the well at VDD the 0.45 V back bias
* left the wordline at 0.46 V, 85 mV off the replica, when SAE fired at
* ss_cold. The 16 read pull-ups share that well in the drawn core.
XMPR WL PUR_N VCL VCL sg13_lv_pmos w=5u   l=0.13u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XMPW WL PUW_N VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* The pull-down stack takes the gates of both pull-ups, so the wordline is
* pulled low the moment RD or WR falls. Driven from RS_N it floated until
* the decoder deselected the row, and the pull-up's gate edge lifted it.
XMND1 WL  PUR_N PD  VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.34p ps=4.68u pd=2.34u
XMND2 PD  PUW_N VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.34p ad=0.68p ps=2.34u pd=4.68u
.ends husla_wl_driver
