cell_mismatch: read current spread of rt_bitcell over mismatch draws
* ------------------------------------------------------------------------------
* cell_mismatch.sp: read current of many bitcells, each its own draw
* ------------------------------------------------------------------------------

.include @HEADER@
.param MC_MM_SWITCH=1
.option seed=@SEED@
.include @NETLIST@

* Every instance of the kit's devices draws its own mismatch, so each cell
* below is one sample. Bitlines and wordline sit at VDD.
vsup vdd 0 {vdd}
vwl  wl  0 {vdd}

@CELLS@

.control
set num_threads=1
op
@PRINTS@
.endc

.end
