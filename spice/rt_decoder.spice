* ------------------------------------------------------------------------------
* rt_decoder.spice: row decoder, 16 wordlines and the replica wordline
* ------------------------------------------------------------------------------

.subckt rt_decoder A0 A1 A2 A3 WLEN_B DONE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS

* predecoders, low and high address pairs
* WLEN_B gates only the four PB lines and the replica line, so the wordline's
* start and end load 5 NOR gates instead of 17 row drivers.
xpredecode_low  A0 A1 VSS    VSS  PA0 PA1 PA2 PA3 PA_UNUSED VDD VSS rt_predecoder
xpredecode_high A2 A3 WLEN_B DONE PB0 PB1 PB2 PB3 PR        VDD VSS rt_predecoder

* row drivers, row = 4 * high + low
xrow0  PA0 PB0 WL0  VDD VSS rt_row_driver
xrow1  PA1 PB0 WL1  VDD VSS rt_row_driver
xrow2  PA2 PB0 WL2  VDD VSS rt_row_driver
xrow3  PA3 PB0 WL3  VDD VSS rt_row_driver
xrow4  PA0 PB1 WL4  VDD VSS rt_row_driver
xrow5  PA1 PB1 WL5  VDD VSS rt_row_driver
xrow6  PA2 PB1 WL6  VDD VSS rt_row_driver
xrow7  PA3 PB1 WL7  VDD VSS rt_row_driver
xrow8  PA0 PB2 WL8  VDD VSS rt_row_driver
xrow9  PA1 PB2 WL9  VDD VSS rt_row_driver
xrow10 PA2 PB2 WL10 VDD VSS rt_row_driver
xrow11 PA3 PB2 WL11 VDD VSS rt_row_driver
xrow12 PA0 PB3 WL12 VDD VSS rt_row_driver
xrow13 PA1 PB3 WL13 VDD VSS rt_row_driver
xrow14 PA2 PB3 WL14 VDD VSS rt_row_driver
xrow15 PA3 PB3 WL15 VDD VSS rt_row_driver

* The replica wordline has a driver of its own. RWL carries the drawn
* column's strap, about three times the wire of a wordline, so it needs a
* stronger rise to lead the wordline, and a slow fall keeps the 16 access
* devices from coupling RBL far below ground.
xrow_replica  PR RWL VDD VSS rt_replica_driver

* estimated wire loads, predecoder group: lines along 16 rows of 5.4 um
cpa0_wire PA0 VSS 15f
cpa1_wire PA1 VSS 15f
cpa2_wire PA2 VSS 15f
cpa3_wire PA3 VSS 15f
cpb0_wire PB0 VSS 15f
cpb1_wire PB1 VSS 15f
cpb2_wire PB2 VSS 15f
cpb3_wire PB3 VSS 15f
cpr_wire  PR  VSS 10f

* estimated wire loads, row driver group: wordlines across 17 columns of 2.14 um
* The replica column stands beside its row driver, and the RWL strap down the
* column comes from the column's extraction.
cwl0_wire  WL0  VSS 10f
cwl1_wire  WL1  VSS 10f
cwl2_wire  WL2  VSS 10f
cwl3_wire  WL3  VSS 10f
cwl4_wire  WL4  VSS 10f
cwl5_wire  WL5  VSS 10f
cwl6_wire  WL6  VSS 10f
cwl7_wire  WL7  VSS 10f
cwl8_wire  WL8  VSS 10f
cwl9_wire  WL9  VSS 10f
cwl10_wire WL10 VSS 10f
cwl11_wire WL11 VSS 10f
cwl12_wire WL12 VSS 10f
cwl13_wire WL13 VSS 10f
cwl14_wire WL14 VSS 10f
cwl15_wire WL15 VSS 10f

.ends rt_decoder
