* sa_latch bias probe
* ============================================================================
* hand_bias.sp  Operating point of sa_latch with its inner nodes forced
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

* TAIL is left free
VCLK  CLK   0  {clk}
VOUTP OUTP  0  {outp}
VOUTN OUTN  0  {outn}
VDP   DP    0  {dp}
VDN   DN    0  {dn}

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
op

* currents into VSS and out of each forced node
let tail_current = i(vss)
let dp_current   = -i(vdp)
let dn_current   = -i(vdn)
let outp_current = -i(voutp)
let outn_current = -i(voutn)
let tail_voltage = v(tail)

print tail_current
print dp_current
print dn_current
print outp_current
print outn_current
print tail_voltage
show m : vth gm id
.endc

.end
