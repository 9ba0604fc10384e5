* ----------------------------------------------------------------------------
* husla_core.spice  drawn core: array, drivers, clamp and replica
* ----------------------------------------------------------------------------
.subckt husla_core BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RS_N0 RS_N1 RS_N2 RS_N3 RS_N4 RS_N5 RS_N6 RS_N7 RS_N8 RS_N9 RS_N10 RS_N11 RS_N12 RS_N13 RS_N14 RS_N15
+ RD WR RDE WLEN BST TRIM0 TRIM1 TRIM2 IREF VREP VDD VSS

* read wordline supply and replica
XCLAMP VCL TRIM0 TRIM1 TRIM2 RDE BST IREF VDD VSS husla_clamp
XREP   VREP TRIM0 TRIM1 TRIM2 RDE WLEN BST IREF VDD VSS husla_replica

* wordline drivers
XDRV0  RS_N0  RD WR WL0  VCL VDD VSS husla_wl_driver
XDRV1  RS_N1  RD WR WL1  VCL VDD VSS husla_wl_driver
XDRV2  RS_N2  RD WR WL2  VCL VDD VSS husla_wl_driver
XDRV3  RS_N3  RD WR WL3  VCL VDD VSS husla_wl_driver
XDRV4  RS_N4  RD WR WL4  VCL VDD VSS husla_wl_driver
XDRV5  RS_N5  RD WR WL5  VCL VDD VSS husla_wl_driver
XDRV6  RS_N6  RD WR WL6  VCL VDD VSS husla_wl_driver
XDRV7  RS_N7  RD WR WL7  VCL VDD VSS husla_wl_driver
XDRV8  RS_N8  RD WR WL8  VCL VDD VSS husla_wl_driver
XDRV9  RS_N9  RD WR WL9  VCL VDD VSS husla_wl_driver
XDRV10 RS_N10 RD WR WL10 VCL VDD VSS husla_wl_driver
XDRV11 RS_N11 RD WR WL11 VCL VDD VSS husla_wl_driver
XDRV12 RS_N12 RD WR WL12 VCL VDD VSS husla_wl_driver
XDRV13 RS_N13 RD WR WL13 VCL VDD VSS husla_wl_driver
XDRV14 RS_N14 RD WR WL14 VCL VDD VSS husla_wl_driver
XDRV15 RS_N15 RD WR WL15 VCL VDD VSS husla_wl_driver

* bitcell array
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS husla_array
.ends husla_core
