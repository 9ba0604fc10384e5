* ----------------------------------------------------------------------------
* husla_replica.spice  replica clamp, driver and dummy wordline
* ----------------------------------------------------------------------------
.subckt husla_replica VREP TRIM0 TRIM1 TRIM2 RDE WLEN BST IREF VDD VSS

* IREF diode for both bleed mirrors
XMD IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Reference decoupling, 26u x 26u MIM for about 1 pF. When RDE rises the
* four bleed mirrors leave triode and take gate charge from IREF, so the
* macro holds its own charge rather than rely on the source's capacitance.
XCIR IREF VSS cap_cmim w=26u l=26u

* full-size copy of the clamp, bleed and decoupling
XCLAMP VCLR TRIM0 TRIM1 TRIM2 RDE BST IREF VDD VSS husla_clamp

* select, WLEN in a read
XMSN1 RSR_N WLEN VS  VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMSN2 VS    RDE  VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMSP1 RSR_N WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMSP2 RSR_N RDE  VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* driver, read pull-up only
XDRV RSR_N RDE VSS DWL VCLR VDD VSS husla_wl_driver

* dummy read pull-ups, the 15 unselected rows
* VCL carries 16 read pull-ups with their wells and drains, the replica's
* node one. These copies, off and with the drain low as an unselected row
* holds it, give VCLR the same leakage and junction load, so both nodes park
* at one standby level and fall alike at wake-up.
XMPD01 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD02 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD03 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD04 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD05 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD06 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD07 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD08 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD09 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD10 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD11 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD12 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD13 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD14 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPD15 VSS VDD VCLR VCLR sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* dummy wordline, 18 access gates
* Half the gates sit over a low node as a stored 0 does, the other half
* over VDD, so the gate charge matches a row holding any pattern. There
* are 18 rather than 32, because the drawn dummy wordline carries the
* replica driver's longer wiring. With about 0.45 fF a gate, the total load
* on the driver matches that of a real wordline.
XG00 VSS DWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG01 VSS DWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG02 VSS DWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG03 VSS DWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG04 VSS DWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG05 VSS DWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG06 VSS DWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG07 VSS DWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG08 VSS DWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG09 VDD DWL VDD VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG10 VDD DWL VDD VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG11 VDD DWL VDD VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG12 VDD DWL VDD VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG13 VDD DWL VDD VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG14 VDD DWL VDD VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG15 VDD DWL VDD VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG16 VDD DWL VDD VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG17 VDD DWL VDD VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* test pin isolation
* rhigh of about 0.5 Mohm. With the 2 pF pin load VREP settles in a few us, so
* it is read as a settled level with CLK held high in a read. During 50 MHz
* reads the pin draws under 1 uA from the dummy wordline, about 2 mV on the
* replica clamp.
XRO DWL VREP VSS rhigh w=0.5u l=150u b=0
.ends husla_replica
