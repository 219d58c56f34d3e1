* sa_latch transient probe
* ============================================================================
* hand_transient.sp  Transient bench of sa_latch with its phases measured
* ============================================================================

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------

* DP, DN and TAIL are brought out at the pieces that carry the net's name
Xdut  CLK INP INN OUTP OUTN VDD VSS DP DN TAIL  sa_latch

CLP   OUTP  VSS  10f
CLN   OUTN  VSS  10f

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

VDD   VDD   0  {vdd}
VSS   VSS   0  0

* INP input_split above INN
VINP  INP   0  {vdd}
VINN  INN   0  {vdd - input_split}

* reset until 1 ns, then 2 ns high and 2 ns low
VCLK  CLK   0  PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)

.csparam vtn={vtn}
.csparam vtp={vtp}

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 5n 0 1p

meas tran vsupply   find v(vdd) at=0.5n
let vhalf  = vsupply / 2
let vreset = vsupply * 0.9

* figures of the transient bench
meas tran tclkrise  when v(clk)=vhalf   rise=1
meas tran tdecide   when v(outn)=vhalf  fall=1
meas tran tclkfall  when v(clk)=vhalf   fall=1
meas tran treset    when v(outn)=vreset rise=1 td=$&tclkfall
meas tran qsupply   integ i(vdd)  from=1n to=5n
meas tran qclock    integ i(vclk) from=1n to=3n
meas tran qedge     integ i(vdd)  from=1n to=1.1n

let decision_ns = (tdecide - tclkrise) * 1e9
let reset_ns    = (treset - tclkfall) * 1e9
let clock_fj    = -qclock * vsupply * 1e15
let energy_fj   = -qsupply * vsupply * 1e15 + clock_fj

print decision_ns
print reset_ns
print energy_fj
print clock_fj

* supply charge while CLK rises
let supply_edge_fc = -qedge * 1e15
print supply_edge_fc

* phases of the decision
* DP falls by the nfet latch threshold, then the mean of the outputs falls by
* the pfet latch threshold, and then OUTN falls to VDD/2.
let vdp_end = vsupply - vtn
let vcm_end = vsupply - vtp
let common  = (v(outp) + v(outn)) / 2
let split   = v(outp) - v(outn)
meas tran tdp       when v(dp)=vdp_end      fall=1 td=$&tclkrise
meas tran tcommon   when common=vcm_end     fall=1 td=$&tclkrise
meas tran split_common find split at=$&tcommon
meas tran dp_common    find v(dp) at=$&tcommon
meas tran dn_common    find v(dn) at=$&tcommon
meas tran split_decide find split at=$&tdecide

let integration_ps  = (tdp - tclkrise) * 1e12
let common_ps       = (tcommon - tdp) * 1e12
let regeneration_ps = (tdecide - tcommon) * 1e12

print integration_ps
print common_ps
print regeneration_ps

* swings of the nodes that the supply recharges
meas tran tail_start  find v(tail) at=1n
meas tran outn_low    min v(outn) from=1n to=5n
meas tran outp_low    min v(outp) from=1n to=5n
meas tran dp_low      min v(dp)   from=1n to=5n
meas tran dn_low      min v(dn)   from=1n to=5n
meas tran tail_low    min v(tail) from=1n to=5n
meas tran outn_end    find v(outn) at=5n
meas tran outp_end    find v(outp) at=5n
meas tran dp_end      find v(dp)   at=5n
meas tran dn_end      find v(dn)   at=5n
meas tran tail_end    find v(tail) at=5n
.endc

.end
