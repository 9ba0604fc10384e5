* ----------------------------------------------------------------------------
* husla_control.spice  input registers, mode strobes and SAE timing
* ----------------------------------------------------------------------------
.subckt husla_control CLK CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ A_R0 A_R1 A_R2 A_R3
+ D_R0 D_R1 D_R2 D_R3 D_R4 D_R5 D_R6 D_R7 D_R8 D_R9 D_R10 D_R11 D_R12 D_R13 D_R14 D_R15
+ RDE RD WR WLEN PRE_N SAE WRE BST VDD VSS

* falling-edge mode registers
XIREAD  read_next    WE           CS           VDD VSS sg13g2_nor2b_1
XICLK   clk_n        CLK          VDD VSS sg13g2_inv_1
XFCS    cs_f         cs_f_n       clk_n        CS           VDD VDD VSS sg13g2_dfrbp_1
* The read-mode register is clocked only while CS, CS_F or the read mode
* itself is high. It still takes the edge that samples CS low, so RDE falls as
* before and the register then stops in standby. CS_F falls while clk_n is
* high, which ends that clock pulse early but makes no rising edge. A CS edge
* in the low phase of a standby cycle does make a clock edge mid-phase, which
* races its own data, so RDE and the read strobes also wait for CS_F.
XOREAD  read_enable  CS           cs_f         read_mode    VDD VSS sg13g2_or3_1
XGREAD  read_clock   clk_n        read_enable  VDD VSS sg13g2_and2_1
XFREAD  read_mode    read_mode_n  read_clock   read_next    VDD VDD VSS sg13g2_dfrbp_1
* CS_F and not RDE is the write mode, so no third register runs in standby
XIWM    write_mode   read_mode    cs_f         VDD VSS sg13g2_nor2b_1
* RDE waits for CS_F too, so a read mode set mid-phase by a late CS
* turns neither the bleed nor the wake-up boost on early.
XBRDE   RDE          read_mode    cs_f         VDD VSS sg13g2_and2_2

* clock gates
XGCLK   gclk         CLK          cs_f         VDD VSS sg13g2_and2_2
XGWCLK  wclk         CLK          write_mode   VDD VSS sg13g2_and2_1

* address latches
* Open in the low phase of an access cycle and closed from the rising edge,
* so A_R settles while the wordlines are off. They replace flip-flops whose
* clock buffers switched in every cycle, so only changed bits draw current.
* CS_F keeps them closed through standby.
XGAL    addr_open    CLK          cs_f_n       VDD VSS sg13g2_nor2_1
XIAL    addr_open_n  addr_open    VDD VSS sg13g2_inv_1
XMTA0   ax0          addr_open    A0           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMPA0   ax0          addr_open_n  A0           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLA0   ax0_n        ax0          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLB0   ax0_n        ax0          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* keeper, weaker than the pass gate
XMKA0   ax0          ax0_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKB0   ax0          ax0_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* drives the decoder's complement inverter and two predecode gates
XMOA0   A_R0         ax0_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOB0   A_R0         ax0_n        VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMTA1   ax1          addr_open    A1           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMPA1   ax1          addr_open_n  A1           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLA1   ax1_n        ax1          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLB1   ax1_n        ax1          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKA1   ax1          ax1_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKB1   ax1          ax1_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMOA1   A_R1         ax1_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOB1   A_R1         ax1_n        VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMTA2   ax2          addr_open    A2           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMPA2   ax2          addr_open_n  A2           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLA2   ax2_n        ax2          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLB2   ax2_n        ax2          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKA2   ax2          ax2_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKB2   ax2          ax2_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMOA2   A_R2         ax2_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOB2   A_R2         ax2_n        VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMTA3   ax3          addr_open    A3           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMPA3   ax3          addr_open_n  A3           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLA3   ax3_n        ax3          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLB3   ax3_n        ax3          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKA3   ax3          ax3_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKB3   ax3          ax3_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMOA3   A_R3         ax3_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOB3   A_R3         ax3_n        VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* write pulse
* The data latches are open for a pulse after CLK rises in a write, so D must
* be held for the pulse width after the edge. Three long-channel inverters set
* that width.
XMND1   wclk_d1      wclk         VSS          VSS  sg13_lv_nmos w=0.30u l=0.60u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD1   wclk_d1      wclk         VDD          VDD  sg13_lv_pmos w=0.30u l=0.60u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND2   wclk_d2      wclk_d1      VSS          VSS  sg13_lv_nmos w=0.30u l=0.60u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD2   wclk_d2      wclk_d1      VDD          VDD  sg13_lv_pmos w=0.30u l=0.60u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND3   wclk_d3      wclk_d2      VSS          VSS  sg13_lv_nmos w=0.30u l=0.60u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD3   wclk_d3      wclk_d2      VDD          VDD  sg13_lv_pmos w=0.30u l=0.60u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNP1   pulse_n      wclk         pulse_s      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNP2   pulse_s      wclk_d3      VSS          VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMPP1   pulse_n      wclk         VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPP2   pulse_n      wclk_d3      VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* drives 16 pass gates and their wire
XMNP3   pulse        pulse_n      VSS          VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMPP3   pulse        pulse_n      VDD          VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* data latches
* A pass gate, an inverter with a long-channel keeper, and an output inverter
* for D_R. They replace flip-flops whose internal clock buffers switched in
* every write, so only the pulse and the changed bits draw current.
XMTN0   dx0          pulse        D0           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP0   dx0          pulse_n      D0           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN0   dx0_n        dx0          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP0   dx0_n        dx0          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* keeper, weaker than the pass gate
XMKN0   dx0          dx0_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP0   dx0          dx0_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON0   D_R0         dx0_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP0   D_R0         dx0_n        VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN1   dx1          pulse        D1           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP1   dx1          pulse_n      D1           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN1   dx1_n        dx1          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP1   dx1_n        dx1          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN1   dx1          dx1_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP1   dx1          dx1_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON1   D_R1         dx1_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP1   D_R1         dx1_n        VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN2   dx2          pulse        D2           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP2   dx2          pulse_n      D2           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN2   dx2_n        dx2          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP2   dx2_n        dx2          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN2   dx2          dx2_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP2   dx2          dx2_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON2   D_R2         dx2_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP2   D_R2         dx2_n        VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN3   dx3          pulse        D3           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP3   dx3          pulse_n      D3           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN3   dx3_n        dx3          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP3   dx3_n        dx3          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN3   dx3          dx3_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP3   dx3          dx3_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON3   D_R3         dx3_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP3   D_R3         dx3_n        VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN4   dx4          pulse        D4           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP4   dx4          pulse_n      D4           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN4   dx4_n        dx4          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP4   dx4_n        dx4          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN4   dx4          dx4_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP4   dx4          dx4_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON4   D_R4         dx4_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP4   D_R4         dx4_n        VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN5   dx5          pulse        D5           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP5   dx5          pulse_n      D5           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN5   dx5_n        dx5          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP5   dx5_n        dx5          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN5   dx5          dx5_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP5   dx5          dx5_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON5   D_R5         dx5_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP5   D_R5         dx5_n        VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN6   dx6          pulse        D6           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP6   dx6          pulse_n      D6           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN6   dx6_n        dx6          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP6   dx6_n        dx6          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN6   dx6          dx6_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP6   dx6          dx6_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON6   D_R6         dx6_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP6   D_R6         dx6_n        VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN7   dx7          pulse        D7           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP7   dx7          pulse_n      D7           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN7   dx7_n        dx7          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP7   dx7_n        dx7          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN7   dx7          dx7_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP7   dx7          dx7_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON7   D_R7         dx7_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP7   D_R7         dx7_n        VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN8   dx8          pulse        D8           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP8   dx8          pulse_n      D8           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN8   dx8_n        dx8          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP8   dx8_n        dx8          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN8   dx8          dx8_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP8   dx8          dx8_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON8   D_R8         dx8_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP8   D_R8         dx8_n        VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN9   dx9          pulse        D9           VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP9   dx9          pulse_n      D9           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN9   dx9_n        dx9          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP9   dx9_n        dx9          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN9   dx9          dx9_n        VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP9   dx9          dx9_n        VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON9   D_R9         dx9_n        VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP9   D_R9         dx9_n        VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN10  dx10         pulse        D10          VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP10  dx10         pulse_n      D10          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN10  dx10_n       dx10         VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP10  dx10_n       dx10         VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN10  dx10         dx10_n       VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP10  dx10         dx10_n       VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON10  D_R10        dx10_n       VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP10  D_R10        dx10_n       VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN11  dx11         pulse        D11          VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP11  dx11         pulse_n      D11          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN11  dx11_n       dx11         VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP11  dx11_n       dx11         VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN11  dx11         dx11_n       VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP11  dx11         dx11_n       VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON11  D_R11        dx11_n       VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP11  D_R11        dx11_n       VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN12  dx12         pulse        D12          VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP12  dx12         pulse_n      D12          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN12  dx12_n       dx12         VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP12  dx12_n       dx12         VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN12  dx12         dx12_n       VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP12  dx12         dx12_n       VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON12  D_R12        dx12_n       VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP12  D_R12        dx12_n       VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN13  dx13         pulse        D13          VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP13  dx13         pulse_n      D13          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN13  dx13_n       dx13         VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP13  dx13_n       dx13         VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN13  dx13         dx13_n       VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP13  dx13         dx13_n       VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON13  D_R13        dx13_n       VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP13  D_R13        dx13_n       VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN14  dx14         pulse        D14          VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP14  dx14         pulse_n      D14          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN14  dx14_n       dx14         VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP14  dx14_n       dx14         VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN14  dx14         dx14_n       VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP14  dx14         dx14_n       VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON14  D_R14        dx14_n       VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP14  D_R14        dx14_n       VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTN15  dx15         pulse        D15          VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMTP15  dx15         pulse_n      D15          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLN15  dx15_n       dx15         VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP15  dx15_n       dx15         VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN15  dx15         dx15_n       VSS          VSS  sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP15  dx15         dx15_n       VDD          VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON15  D_R15        dx15_n       VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP15  D_R15        dx15_n       VDD          VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* read and write strobes
* RD and WR gate the raw CLK rather than gclk. The write mode implies CS_F,
* and CLK falls before the mode registers switch, so neither can race. A
* read mode set mid-phase by a late CS raises no read strobe or SAE,
* because the read phase waits for CS_F.
XGRD    read_phase   CLK          read_mode    cs_f         VDD VSS sg13g2_and3_1
XBRD    RD           read_phase   VDD VSS sg13g2_buf_4
XBWR    WR           wclk         VDD VSS sg13g2_buf_4

* WLEN rise delay
XMNW1   gclk_d1      gclk         VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPW1   gclk_d1      gclk         VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNW2   gclk_late    gclk_d1      VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPW2   gclk_late    gclk_d1      VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGWLEN  wlen_phase   gclk         gclk_late    VDD VSS sg13g2_and2_1
XBWLEN  WLEN         wlen_phase   VDD VSS sg13g2_buf_2
* WRE waits for wlen_phase and two more gates, by which time D_R has settled
* behind the data latches at every corner, so the write drivers never pull a
* bitline for the previous word.
* The first stage is gated by the write mode, so the delay stands still in
* reads. The write mode is nearest the output. The wlen_phase device keeps
* its width, so WLEN carries no more load than before.
XMNE1   wre_d1       write_mode   wre_s        VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNE1B  wre_s        wlen_phase   VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPE1   wre_d1       wlen_phase   VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPE1B  wre_d1       write_mode   VDD          VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNE2   wre_ready    wre_d1       VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPE2   wre_ready    wre_d1       VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGWRE   write_phase  CLK          write_mode   wre_ready    VDD VSS sg13g2_and3_1
* The write drivers' gates need no more than buf_2, because WRE rises after
* D_R and falls well before PRE_N.
XBWRE   WRE          write_phase  VDD VSS sg13g2_buf_2

* precharge held off until the wordline has fallen
* Only the falling edge of gclk is timed. Each stage has one switching device
* and always-on devices in series on its timed side, which halves the current,
* so half the load gives the same delay for half the charge. The other side
* resets through a single device within the high phase.
* delay load
XMCH1N  VSS           gclk_h1      VSS          VSS  sg13_lv_nmos w=0.80u l=0.50u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMCH1P  VDD           gclk_h1      VDD          VDD  sg13_lv_pmos w=0.80u l=0.50u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPH10  gclk_h1       gclk         gclk_h1_p1   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* always on, sets the current
XMPH11  gclk_h1_p1    VSS          gclk_h1_p2   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH12  gclk_h1_p2    VSS          gclk_h1_p3   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH13  gclk_h1_p3    VSS          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* reset
XMNH10  gclk_h1       gclk         VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* delay load
XMCH2N  VSS           gclk_hold    VSS          VSS  sg13_lv_nmos w=0.80u l=0.50u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMCH2P  VDD           gclk_hold    VDD          VDD  sg13_lv_pmos w=0.80u l=0.50u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNH20  gclk_hold     gclk_h1      gclk_hold_n1 VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* always on, sets the current
XMNH21  gclk_hold_n1  VDD          gclk_hold_n2 VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNH22  gclk_hold_n2  VDD          gclk_hold_n3 VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNH23  gclk_hold_n3  VDD          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* reset
XMPH20  gclk_hold     gclk_h1      VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XGPRE   precharge_off gclk         gclk_hold    VDD VSS sg13g2_or2_1
XBPRE   PRE_N        precharge_off VDD VSS sg13g2_buf_4

* SAE delay chain
* Stacks of minimum devices set the delay, because long channels barely slow
* down at ss_cold, where the cell does. Only the rising edge of read_phase is
* timed, so each stage is built as in the precharge delay above, with six
* devices in its timed stack.
* delay load
XMCS1N  VSS           sense_d1     VSS          VSS  sg13_lv_nmos w=1.00u l=0.80u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMCS1P  VDD           sense_d1     VDD          VDD  sg13_lv_pmos w=1.00u l=0.80u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNS10  sense_d1      read_phase   sense_d1_n1  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* always on, sets the current
XMNS11  sense_d1_n1   VDD          sense_d1_n2  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS12  sense_d1_n2   VDD          sense_d1_n3  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS13  sense_d1_n3   VDD          sense_d1_n4  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS14  sense_d1_n4   VDD          sense_d1_n5  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS15  sense_d1_n5   VDD          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* reset
XMPS10  sense_d1      read_phase   VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* delay load
XMCS2N  VSS           sense_d2     VSS          VSS  sg13_lv_nmos w=1.00u l=0.80u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMCS2P  VDD           sense_d2     VDD          VDD  sg13_lv_pmos w=1.00u l=0.80u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMPS20  sense_d2      sense_d1     sense_d2_p1  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* always on, sets the current
XMPS21  sense_d2_p1   VSS          sense_d2_p2  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS22  sense_d2_p2   VSS          sense_d2_p3  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS23  sense_d2_p3   VSS          sense_d2_p4  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS24  sense_d2_p4   VSS          sense_d2_p5  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS25  sense_d2_p5   VSS          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* reset
XMNS20  sense_d2      sense_d1     VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* delay load
XMCS3N  VSS           sense_d3     VSS          VSS  sg13_lv_nmos w=1.00u l=0.80u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMCS3P  VDD           sense_d3     VDD          VDD  sg13_lv_pmos w=1.00u l=0.80u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNS30  sense_d3      sense_d2     sense_d3_n1  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* always on, sets the current
XMNS31  sense_d3_n1   VDD          sense_d3_n2  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS32  sense_d3_n2   VDD          sense_d3_n3  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS33  sense_d3_n3   VDD          sense_d3_n4  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS34  sense_d3_n4   VDD          sense_d3_n5  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNS35  sense_d3_n5   VDD          VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* reset
XMPS30  sense_d3      sense_d2     VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* delay load
XMCS4N  VSS           sense_late   VSS          VSS  sg13_lv_nmos w=1.00u l=0.80u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMCS4P  VDD           sense_late   VDD          VDD  sg13_lv_pmos w=1.00u l=0.80u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMPS40  sense_late    sense_d3     sense_late_p1 VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* always on, sets the current
XMPS41  sense_late_p1 VSS          sense_late_p2 VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS42  sense_late_p2 VSS          sense_late_p3 VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS43  sense_late_p3 VSS          sense_late_p4 VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS44  sense_late_p4 VSS          sense_late_p5 VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPS45  sense_late_p5 VSS          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* reset
XMNS40  sense_late    sense_d3     VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SAE falls with the read phase, not at the end of the chain
XMNSA   sense_n      sense_late   sense_s      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNSB   sense_s      read_phase   VSS          VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPSA   sense_n      sense_late   VDD          VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPSB   sense_n      read_phase   VDD          VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNSD   SAE          sense_n      VSS          VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMPSD   SAE          sense_n      VDD          VDD  sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u

* wake-up boost
* BST is a single pulse when RDE rises with a standby cycle since RDE was
* last high, while VCL still stands at its standby drift. CS_F in the gate
* keeps it low at the falling edge that enters standby, where CS_F falls
* before the read mode. The latch is set in standby and cleared by the end
* of the pulse, so in steady access only the read-mode gate below switches.
XLSTA   stale        boost_late   stale_n      VDD VSS sg13g2_nor2_1
XLSTB   stale_n      cs_f_n       stale        VDD VSS sg13g2_nor2_1
* read mode nearest VSS, so it moves no charge while the latch is clear
XMNBA   boost_n      stale        boost_s1     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNBB   boost_s1     cs_f         boost_s2     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNBC   boost_s2     read_mode    VSS          VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPBA   boost_n      stale        VDD          VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPBB   boost_n      cs_f         VDD          VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPBC   boost_n      read_mode    VDD          VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BST width, three stages timed on the wake-up edge as in the SAE chain
* The middle stage is one long device. Stacked stages alone slowed 2.1 times
* from ff_hot to ss_cold, and the pulse must last 3 ns at ff_hot yet end 2 ns
* before the next CLK edge at ss_cold.
* delay load
XMCB1N  VSS           boost_d1     VSS          VSS  sg13_lv_nmos w=1.00u l=1.60u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMCB1P  VDD           boost_d1     VDD          VDD  sg13_lv_pmos w=1.00u l=1.60u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMPB10  boost_d1      boost_n      boost_d1_p1  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* always on, sets the current
XMPB11  boost_d1_p1   VSS          boost_d1_p2  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB12  boost_d1_p2   VSS          boost_d1_p3  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB13  boost_d1_p3   VSS          boost_d1_p4  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB14  boost_d1_p4   VSS          boost_d1_p5  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB15  boost_d1_p5   VSS          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* reset
XMNB10  boost_d1      boost_n      VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* delay load
XMCB2N  VSS           boost_d2     VSS          VSS  sg13_lv_nmos w=1.00u l=1.60u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMCB2P  VDD           boost_d2     VDD          VDD  sg13_lv_pmos w=1.00u l=1.60u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMNB20  boost_d2      boost_d1     VSS          VSS  sg13_lv_nmos w=0.30u l=0.80u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* reset
XMPB20  boost_d2      boost_d1     VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* delay load
XMCB3N  VSS           boost_late   VSS          VSS  sg13_lv_nmos w=1.00u l=1.60u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMCB3P  VDD           boost_late   VDD          VDD  sg13_lv_pmos w=1.00u l=1.60u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMPB30  boost_late    boost_d2     boost_late_p1 VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* always on, sets the current
XMPB31  boost_late_p1 VSS          boost_late_p2 VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB32  boost_late_p2 VSS          boost_late_p3 VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB33  boost_late_p3 VSS          boost_late_p4 VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB34  boost_late_p4 VSS          boost_late_p5 VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB35  boost_late_p5 VSS          VDD          VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* reset
XMNB30  boost_late    boost_d2     VSS          VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BST driver, NOR of boost_n and boost_late, for two enable gates and wire
XMPBD1  bst_p         boost_late   VDD          VDD  sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMPBD2  BST           boost_n      bst_p        VDD  sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XMNBD1  BST           boost_n      VSS          VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMNBD2  BST           boost_late   VSS          VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* clock and strobe wiring
CCLK    CLK          VSS 5f
CGCLK   gclk         VSS 6f
CPULSE  pulse        VSS 10f
CPULSEN pulse_n      VSS 10f
.ends husla_control
