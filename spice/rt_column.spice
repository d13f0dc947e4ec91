* ------------------------------------------------------------------------------
* rt_column.spice: one data column of the rt16x16 array
* ------------------------------------------------------------------------------

.subckt rt_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN D SE Q VDD VSS

* bitcells, word 0 nearest the periphery
xcell0  BL BLB WL0  VDD VSS rt_bitcell
xcell1  BL BLB WL1  VDD VSS rt_bitcell
xcell2  BL BLB WL2  VDD VSS rt_bitcell
xcell3  BL BLB WL3  VDD VSS rt_bitcell
xcell4  BL BLB WL4  VDD VSS rt_bitcell
xcell5  BL BLB WL5  VDD VSS rt_bitcell
xcell6  BL BLB WL6  VDD VSS rt_bitcell
xcell7  BL BLB WL7  VDD VSS rt_bitcell
xcell8  BL BLB WL8  VDD VSS rt_bitcell
xcell9  BL BLB WL9  VDD VSS rt_bitcell
xcell10 BL BLB WL10 VDD VSS rt_bitcell
xcell11 BL BLB WL11 VDD VSS rt_bitcell
xcell12 BL BLB WL12 VDD VSS rt_bitcell
xcell13 BL BLB WL13 VDD VSS rt_bitcell
xcell14 BL BLB WL14 VDD VSS rt_bitcell
xcell15 BL BLB WL15 VDD VSS rt_bitcell

* periphery
xprecharge BL BLB PCH_B VDD                 rt_precharge
xwrite     D WEN BL BLB VDD VSS             rt_write_driver
xsense     BL BLB SE SAO SAOB VDD VSS        rt_sense
xlatch     SAO SAOB Q VDD VSS               rt_output_latch

* estimated wire loads, bitcell group: 16 cells of 5.4 um on metal 2, as
* extracted on the drawn replica column
cbl_wire  BL  VSS 11f
cblb_wire BLB VSS 11f

.ends rt_column
