* ----------------------------------------------------------------------------
* husla_decoder.spice  static 4 to 16 row decoder
* ----------------------------------------------------------------------------
.subckt husla_decoder A0 A1 A2 A3 WLEN
+ RS_N0 RS_N1 RS_N2 RS_N3 RS_N4 RS_N5 RS_N6 RS_N7
+ RS_N8 RS_N9 RS_N10 RS_N11 RS_N12 RS_N13 RS_N14 RS_N15
+ VDD VSS

* address complements
XMAN0      a0_n     A0       VSS      VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMAP0      a0_n     A0       VDD      VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMAN1      a1_n     A1       VSS      VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMAP1      a1_n     A1       VDD      VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMAN2      a2_n     A2       VSS      VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMAP2      a2_n     A2       VDD      VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMAN3      a3_n     A3       VSS      VSS  sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMAP3      a3_n     A3       VDD      VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* predecode A1 A0, gated by WLEN
* Only the selected line rises, and only in the access phase, so an
* address change in the low phase moves no line of this group, and WLEN
* drives four gates instead of a buffer for sixteen. The address latches
* settle in the low phase, so WLEN needs no delay behind them.
XMNL0E     low0_n   WLEN     low0_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNL0A     low0_s   a1_n     low0_t   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNL0B     low0_t   a0_n     VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPL0E     low0_n   WLEN     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL0A     low0_n   a1_n     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL0B     low0_n   a0_n     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNL0I     low0     low0_n   VSS      VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL0I     low0     low0_n   VDD      VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNL1E     low1_n   WLEN     low1_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNL1A     low1_s   a1_n     low1_t   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNL1B     low1_t   A0       VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPL1E     low1_n   WLEN     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL1A     low1_n   a1_n     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL1B     low1_n   A0       VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNL1I     low1     low1_n   VSS      VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL1I     low1     low1_n   VDD      VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNL2E     low2_n   WLEN     low2_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNL2A     low2_s   A1       low2_t   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNL2B     low2_t   a0_n     VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPL2E     low2_n   WLEN     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL2A     low2_n   A1       VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL2B     low2_n   a0_n     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNL2I     low2     low2_n   VSS      VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL2I     low2     low2_n   VDD      VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNL3E     low3_n   WLEN     low3_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNL3A     low3_s   A1       low3_t   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNL3B     low3_t   A0       VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPL3E     low3_n   WLEN     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL3A     low3_n   A1       VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL3B     low3_n   A0       VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNL3I     low3     low3_n   VSS      VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPL3I     low3     low3_n   VDD      VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* predecode A3 A2
XMNH0A     high0_n  a3_n     high0_s  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNH0B     high0_s  a2_n     VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPH0A     high0_n  a3_n     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH0B     high0_n  a2_n     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNH0I     high0    high0_n  VSS      VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH0I     high0    high0_n  VDD      VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNH1A     high1_n  a3_n     high1_s  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNH1B     high1_s  A2       VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPH1A     high1_n  a3_n     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH1B     high1_n  A2       VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNH1I     high1    high1_n  VSS      VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH1I     high1    high1_n  VDD      VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNH2A     high2_n  A3       high2_s  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNH2B     high2_s  a2_n     VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPH2A     high2_n  A3       VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH2B     high2_n  a2_n     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNH2I     high2    high2_n  VSS      VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH2I     high2    high2_n  VDD      VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNH3A     high3_n  A3       high3_s  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNH3B     high3_s  A2       VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPH3A     high3_n  A3       VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH3B     high3_n  A2       VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNH3I     high3    high3_n  VSS      VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPH3I     high3    high3_n  VDD      VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* row NAND2, gated low line nearest the output
XMN0L      RS_N0    low0     row0_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN0H      row0_s   high0    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP0L      RS_N0    low0     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP0H      RS_N0    high0    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1L      RS_N1    low1     row1_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN1H      row1_s   high0    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP1L      RS_N1    low1     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1H      RS_N1    high0    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2L      RS_N2    low2     row2_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN2H      row2_s   high0    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP2L      RS_N2    low2     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2H      RS_N2    high0    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3L      RS_N3    low3     row3_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN3H      row3_s   high0    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP3L      RS_N3    low3     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP3H      RS_N3    high0    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN4L      RS_N4    low0     row4_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN4H      row4_s   high1    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP4L      RS_N4    low0     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP4H      RS_N4    high1    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN5L      RS_N5    low1     row5_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN5H      row5_s   high1    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP5L      RS_N5    low1     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP5H      RS_N5    high1    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN6L      RS_N6    low2     row6_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN6H      row6_s   high1    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP6L      RS_N6    low2     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP6H      RS_N6    high1    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN7L      RS_N7    low3     row7_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN7H      row7_s   high1    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP7L      RS_N7    low3     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP7H      RS_N7    high1    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN8L      RS_N8    low0     row8_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN8H      row8_s   high2    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP8L      RS_N8    low0     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP8H      RS_N8    high2    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN9L      RS_N9    low1     row9_s   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN9H      row9_s   high2    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP9L      RS_N9    low1     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP9H      RS_N9    high2    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN10L     RS_N10   low2     row10_s  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN10H     row10_s  high2    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP10L     RS_N10   low2     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP10H     RS_N10   high2    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN11L     RS_N11   low3     row11_s  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN11H     row11_s  high2    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP11L     RS_N11   low3     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP11H     RS_N11   high2    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN12L     RS_N12   low0     row12_s  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN12H     row12_s  high3    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP12L     RS_N12   low0     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP12H     RS_N12   high3    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN13L     RS_N13   low1     row13_s  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN13H     row13_s  high3    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP13L     RS_N13   low1     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP13H     RS_N13   high3    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN14L     RS_N14   low2     row14_s  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN14H     row14_s  high3    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP14L     RS_N14   low2     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP14H     RS_N14   high3    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN15L     RS_N15   low3     row15_s  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN15H     row15_s  high3    VSS      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP15L     RS_N15   low3     VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP15H     RS_N15   high3    VDD      VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wiring along 16 rows
CL0  low0   VSS 4f
CL1  low1   VSS 4f
CL2  low2   VSS 4f
CL3  low3   VSS 4f
CH0  high0  VSS 4f
CH1  high1  VSS 4f
CH2  high2  VSS 4f
CH3  high3  VSS 4f
CR0  RS_N0   VSS 5f
CR1  RS_N1   VSS 5f
CR2  RS_N2   VSS 5f
CR3  RS_N3   VSS 5f
CR4  RS_N4   VSS 5f
CR5  RS_N5   VSS 5f
CR6  RS_N6   VSS 5f
CR7  RS_N7   VSS 5f
CR8  RS_N8   VSS 5f
CR9  RS_N9   VSS 5f
CR10 RS_N10  VSS 5f
CR11 RS_N11  VSS 5f
CR12 RS_N12  VSS 5f
CR13 RS_N13  VSS 5f
CR14 RS_N14  VSS 5f
CR15 RS_N15  VSS 5f
.ends husla_decoder
