* ----------------------------------------------------------------------------
* husla_clamp.spice  trimmed PMOS clamp and bleed for VCL
* ----------------------------------------------------------------------------
.subckt husla_clamp VCL TRIM0 TRIM1 TRIM2 RDE BST IREF VDD VSS

* clamp segments, L 0.5u
* Cumulative widths 4.5, 6, 8, 11, 16, 24, 36 and 56 um give |VGS| steps of
* about 21 mV at 8 uA (tt, 27 C), centred on 0.42 V between codes 3 and 4.
* The two smallest segments have 1.5 um fingers and the rest 1 um, because
* 4.5 and 1.5 um take no whole number of 1 um fingers. The wider fingers
* keep each code within 2.5 mV of the 16 uA clamp of twice the width.
XMC0 VCL GC VDD VDD sg13_lv_pmos w=4.5u l=0.5u ng=3  as=0.9p ad=0.9p ps=6u    pd=6u
XMC1 VCL G1 VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=1  as=0.3p ad=0.3p ps=2u    pd=2u
XMC2 VCL G2 VDD VDD sg13_lv_pmos w=2u   l=0.5u ng=2  as=0.4p ad=0.4p ps=2.7u  pd=2.7u
XMC3 VCL G3 VDD VDD sg13_lv_pmos w=3u   l=0.5u ng=3  as=0.6p ad=0.6p ps=4u    pd=4u
XMC4 VCL G4 VDD VDD sg13_lv_pmos w=5u   l=0.5u ng=5  as=1p   ad=1p   ps=6.5u  pd=6.5u
XMC5 VCL G5 VDD VDD sg13_lv_pmos w=8u   l=0.5u ng=8  as=1.6p ad=1.6p ps=10.5u pd=10.5u
XMC6 VCL G6 VDD VDD sg13_lv_pmos w=12u  l=0.5u ng=12 as=2.4p ad=2.4p ps=16u   pd=16u
XMC7 VCL G7 VDD VDD sg13_lv_pmos w=20u  l=0.5u ng=20 as=4p   ad=4p   ps=26.5u pd=26.5u

* read enable of the clamp gate line
XMRI RDEN RDE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRP RDEN RDE VDD VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* wide pass, it discharges every selected gate into VCL
* It is 8 um wide, because after a write the gate line must come down from
* VDD to VCL within the half cycle of RDE, which a 4 um pass on the VDD well
* left 28 mV short at ss_cold on a clamp of twice this gate charge. Its
* n-well is on GC, never below VCL, so no p+ of the pass is forward biased in
* a write or standby, and GC is its source when it conducts, which keeps it
* free of body effect.
XMGP GC   RDEN VCL GC  sg13_lv_pmos w=8u   l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMGH GC   RDE  VDD VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* thermometer decode of TRIM, static
* t0 = T0 | T1 | T2
XN0A TN0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN0B TN0 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN0C TN0 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP0A P0A TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP0B P0B TRIM1 P0A VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP0C TN0 TRIM2 P0B VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* t1 = T1 | T2
XN1A TN1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN1B TN1 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1A P1A TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP1B TN1 TRIM2 P1A VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* t2 = T2 | T1 T0
XN2A TN2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN2B N2B TRIM1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN2C TN2 TRIM0 N2B VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP2A P2A TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP2B TN2 TRIM1 P2A VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP2C TN2 TRIM0 P2A VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* t3 = T2
XN3A TN3 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP3A TN3 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* t4 = T2 (T1 | T0)
XN4A N4A TRIM2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN4B TN4 TRIM1 N4A VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN4C TN4 TRIM0 N4A VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP4A TN4 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP4B P4B TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP4C TN4 TRIM0 P4B VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* t5 = T2 T1
XN5A N5A TRIM2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN5B TN5 TRIM1 N5A VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP5A TN5 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP5B TN5 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* t6 = T2 T1 T0
XN6A N6A TRIM2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XN6B N6B TRIM1 N6A VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XN6C TN6 TRIM0 N6B VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XP6A TN6 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP6B TN6 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP6C TN6 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* decode outputs, true polarity
XI0N TP0 TN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI0P TP0 TN0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI1N TP1 TN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1P TP1 TN1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI2N TP2 TN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P TP2 TN2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI3N TP3 TN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3P TP3 TN3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI4N TP4 TN4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI4P TP4 TN4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI5N TP5 TN5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI5P TP5 TN5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI6N TP6 TN6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI6P TP6 TN6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* segment gate switches, to GC when selected, else to VDD
XS1P G1 TN0 GC  VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1H G1 TP0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2P G2 TN1 GC  VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2H G2 TP1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3P G3 TN2 GC  VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3H G3 TP2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4P G4 TN3 GC  VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4H G4 TP3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS5P G5 TN4 GC  VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS5H G5 TP4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6P G6 TN5 GC  VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6H G6 TP5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS7P G7 TN6 GC  VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS7H G7 TP6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bleed, 8 uA mirrored 1:2 from IREF
* Two separate 2u/2u devices match the IREF diode in the replica.
XMB1 NB IREF VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 NB IREF VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bleed enable, on only with RDE
XMBE VCL RDE NB VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wake-up boost, 26 to 38 uA mirrored from IREF while BST is high
* Four 2.4u/1u units bring VCL from its standby level down to the clamp's
* level, and not below, over the 6 ns BST pulse at ss_cold. Below its level
* VCL comes back only through the clamp, whose gate line the pass cannot
* pull below about 0.5 V there. The shorter channel gives each unit 6.5 to
* 9.5 uA against the diode's 4 uA on less gate area, which keeps the kick
* on IREF small as BST switches.
XMS1  NS IREF VSS VSS sg13_lv_nmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMS2  NS IREF VSS VSS sg13_lv_nmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMS3  NS IREF VSS VSS sg13_lv_nmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMS4  NS IREF VSS VSS sg13_lv_nmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMSE VCL BST NS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u

* VCL decoupling, 14u x 14u MIM for 0.3 pF
XCV VCL VSS cap_cmim w=14u l=14u

.ends husla_clamp
