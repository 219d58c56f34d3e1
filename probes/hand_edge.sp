* sa_latch clock edge probe
* ============================================================================
* hand_edge.sp  Tail current of sa_latch against the clock
* ============================================================================

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------

* DP, DN and TAIL are brought out at the pieces that carry the net's name
Xdut  CLK INP INN OUTP OUTN VDD VSS DP DN TAIL  sa_latch

CLP   OUTP  VSS  10f
CLN   OUTN  VSS  10f

* ----------------------------------------------------------------------------
* Supplies and forced nodes
* ----------------------------------------------------------------------------

VDD   VDD   0  {vdd}
VSS   VSS   0  0

* INP input_split above INN
VINP  INP   0  {vdd}
VINN  INN   0  {vdd - input_split}

* DP, DN and the outputs at VDD, TAIL free
VCLK  CLK   0  0
VOUTP OUTP  0  {vdd}
VOUTN OUTN  0  {vdd}
VDP   DP    0  {vdd}
VDN   DN    0  {vdd}

.csparam top={vdd}

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
* The sweep runs a step past the supply, so that its last point is not
* lost to rounding.
let volts = top / 180
let over  = top + volts
dc vclk 0 $&over $&volts

* integral of the current into VSS over the clock voltage
meas dc edge_integral integ i(vss) from=0 to=$&top
.endc

.end
