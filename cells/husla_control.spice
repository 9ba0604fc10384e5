* ----------------------------------------------------------------------------
* husla_control.spice  input registers, mode strobes and SAE timing
* ----------------------------------------------------------------------------
.subckt husla_control CLK CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ A_R0 A_R1 A_R2 A_R3
+ D_R0 D_R1 D_R2 D_R3 D_R4 D_R5 D_R6 D_R7 D_R8 D_R9 D_R10 D_R11 D_R12 D_R13 D_R14 D_R15
+ RDE RD WR WLEN PRE_N SAE WRE VDD VSS

* falling-edge mode registers
XIREAD  read_next    WE           CS           VDD VSS sg13g2_nor2b_1
XICLK   clk_n        CLK          VDD VSS sg13g2_inv_1
XFCS    cs_f         cs_f_n       clk_n        CS           VDD VDD VSS sg13g2_dfrbp_1
XFREAD  read_mode    read_mode_n  clk_n        read_next    VDD VDD VSS sg13g2_dfrbp_1
* CS_F and not RDE is the write mode, so no third register runs in standby
XIWM    write_mode   read_mode    cs_f         VDD VSS sg13g2_nor2b_1
XBRDE   RDE          read_mode    VDD VSS sg13g2_buf_2

* clock gates
XGCLK   gclk         CLK          cs_f         VDD VSS sg13g2_and2_2
* The data registers are clocked in write cycles only, which saves their
* clock power in reads. D_R holds the last written word in between.
XGWCLK  wclk         CLK          write_mode   VDD VSS sg13g2_and2_1
XBDCLK  dclk         wclk         VDD VSS sg13g2_buf_4

* address registers
XRA0    A_R0         a0_q_n       gclk         A0           VDD VDD VSS sg13g2_dfrbp_1
XRA1    A_R1         a1_q_n       gclk         A1           VDD VDD VSS sg13g2_dfrbp_1
XRA2    A_R2         a2_q_n       gclk         A2           VDD VDD VSS sg13g2_dfrbp_1
XRA3    A_R3         a3_q_n       gclk         A3           VDD VDD VSS sg13g2_dfrbp_1

* data registers
XRD0    D_R0         d0_q_n       dclk         D0           VDD VDD VSS sg13g2_dfrbp_1
XRD1    D_R1         d1_q_n       dclk         D1           VDD VDD VSS sg13g2_dfrbp_1
XRD2    D_R2         d2_q_n       dclk         D2           VDD VDD VSS sg13g2_dfrbp_1
XRD3    D_R3         d3_q_n       dclk         D3           VDD VDD VSS sg13g2_dfrbp_1
XRD4    D_R4         d4_q_n       dclk         D4           VDD VDD VSS sg13g2_dfrbp_1
XRD5    D_R5         d5_q_n       dclk         D5           VDD VDD VSS sg13g2_dfrbp_1
XRD6    D_R6         d6_q_n       dclk         D6           VDD VDD VSS sg13g2_dfrbp_1
XRD7    D_R7         d7_q_n       dclk         D7           VDD VDD VSS sg13g2_dfrbp_1
XRD8    D_R8         d8_q_n       dclk         D8           VDD VDD VSS sg13g2_dfrbp_1
XRD9    D_R9         d9_q_n       dclk         D9           VDD VDD VSS sg13g2_dfrbp_1
XRD10   D_R10        d10_q_n      dclk         D10          VDD VDD VSS sg13g2_dfrbp_1
XRD11   D_R11        d11_q_n      dclk         D11          VDD VDD VSS sg13g2_dfrbp_1
XRD12   D_R12        d12_q_n      dclk         D12          VDD VDD VSS sg13g2_dfrbp_1
XRD13   D_R13        d13_q_n      dclk         D13          VDD VDD VSS sg13g2_dfrbp_1
XRD14   D_R14        d14_q_n      dclk         D14          VDD VDD VSS sg13g2_dfrbp_1
XRD15   D_R15        d15_q_n      dclk         D15          VDD VDD VSS sg13g2_dfrbp_1

* read and write strobes
* RD and WR gate the raw CLK rather than gclk. RDE and the write mode imply
* CS_F, and CLK falls before the mode registers switch, so neither can race.
XGRD    read_phase   CLK          read_mode    VDD VSS sg13g2_and2_1
XBRD    RD           read_phase   VDD VSS sg13g2_buf_4
XBWR    WR           wclk         VDD VSS sg13g2_buf_4

* WLEN rise delay, covers the address clock to Q
XMNW1   gclk_d1      gclk         VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPW1   gclk_d1      gclk         VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNW2   gclk_late    gclk_d1      VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPW2   gclk_late    gclk_d1      VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGWLEN  wlen_phase   gclk         gclk_late    VDD VSS sg13g2_and2_1
XBWLEN  WLEN         wlen_phase   VDD VSS sg13g2_buf_2
* WRE waits for wlen_phase because dclk runs a buffer behind gclk, and the
* write drivers must never pull a bitline for the previous word on D_R.
XGWRE   write_phase  CLK          write_mode   wlen_phase   VDD VSS sg13g2_and3_1
XBWRE   WRE          write_phase  VDD VSS sg13g2_buf_4

* precharge held off until the wordline has fallen
XMCH1N  VSS          gclk_h1      VSS          VSS  sg13_lv_nmos w=0.80u l=1.00u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMCH1P  VDD          gclk_h1      VDD          VDD  sg13_lv_pmos w=0.80u l=1.00u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNH11  gclk_h1      gclk         h1_n1        VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNH12  h1_n1        gclk         VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPH11  gclk_h1      gclk         h1_p1        VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH12  h1_p1        gclk         VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCH2N  VSS          gclk_hold    VSS          VSS  sg13_lv_nmos w=0.80u l=1.00u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMCH2P  VDD          gclk_hold    VDD          VDD  sg13_lv_pmos w=0.80u l=1.00u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNH21  gclk_hold    gclk_h1      h2_n1        VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNH22  h2_n1        gclk_h1      VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPH21  gclk_hold    gclk_h1      h2_p1        VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH22  h2_p1        gclk_h1      VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGPRE   precharge_off gclk         gclk_hold    VDD VSS sg13g2_or2_1
XBPRE   PRE_N        precharge_off VDD VSS sg13g2_buf_8

* SAE delay chain
* The gate area of the XMCS loads sets the delay. Stacks of minimum devices
* are used because long channels barely slow down at ss_cold, where the cell does.
XMCS1N  VSS          sense_d1     VSS          VSS  sg13_lv_nmos w=1.00u l=1.00u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMCS1P  VDD          sense_d1     VDD          VDD  sg13_lv_pmos w=1.00u l=1.00u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNS11  sense_d1     read_phase   s1_n1        VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS12  s1_n1        read_phase   s1_n2        VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS13  s1_n2        read_phase   VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPS11  sense_d1     read_phase   s1_p1        VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS12  s1_p1        read_phase   s1_p2        VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS13  s1_p2        read_phase   VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCS2N  VSS          sense_d2     VSS          VSS  sg13_lv_nmos w=1.00u l=1.00u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMCS2P  VDD          sense_d2     VDD          VDD  sg13_lv_pmos w=1.00u l=1.00u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNS21  sense_d2     sense_d1     s2_n1        VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS22  s2_n1        sense_d1     s2_n2        VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS23  s2_n2        sense_d1     VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPS21  sense_d2     sense_d1     s2_p1        VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS22  s2_p1        sense_d1     s2_p2        VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS23  s2_p2        sense_d1     VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCS3N  VSS          sense_d3     VSS          VSS  sg13_lv_nmos w=1.00u l=1.00u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMCS3P  VDD          sense_d3     VDD          VDD  sg13_lv_pmos w=1.00u l=1.00u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNS31  sense_d3     sense_d2     s3_n1        VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS32  s3_n1        sense_d2     s3_n2        VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS33  s3_n2        sense_d2     VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPS31  sense_d3     sense_d2     s3_p1        VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS32  s3_p1        sense_d2     s3_p2        VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS33  s3_p2        sense_d2     VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCS4N  VSS          sense_late   VSS          VSS  sg13_lv_nmos w=1.00u l=1.00u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMCS4P  VDD          sense_late   VDD          VDD  sg13_lv_pmos w=1.00u l=1.00u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNS41  sense_late   sense_d3     s4_n1        VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS42  s4_n1        sense_d3     s4_n2        VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS43  s4_n2        sense_d3     VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPS41  sense_late   sense_d3     s4_p1        VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS42  s4_p1        sense_d3     s4_p2        VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS43  s4_p2        sense_d3     VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SAE falls with the read phase, not at the end of the chain
XMNSA   sense_n      sense_late   sense_s      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNSB   sense_s      read_phase   VSS          VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPSA   sense_n      sense_late   VDD          VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPSB   sense_n      read_phase   VDD          VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNSD   SAE          sense_n      VSS          VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMPSD   SAE          sense_n      VDD          VDD  sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u

* clock and strobe wiring
CCLK    CLK          VSS 5f
CGCLK   gclk         VSS 6f
CDCLK   dclk         VSS 10f
.ends husla_control
