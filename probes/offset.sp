* sa_latch offset probe
* ============================================================================
* offset.sp  One decision of sa_latch from reset with INP at VDD + s
* ============================================================================

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------

Xdut  CLK INP INN OUTP OUTN VDD VSS  sa_latch

CLP   OUTP  VSS  10f
CLN   OUTN  VSS  10f

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

VDD   VDD   0  {vdd}
VSS   VSS   0  0

* INP input_split above INN
VINP  INP   0  {vdd + input_split}
VINN  INN   0  {vdd}

* reset until 1 ns, then high
VCLK  CLK   0  PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 2.3n 0 1p

meas tran vsupply  find v(vdd) at=0.5n
let vhalf = vsupply / 2

* decision 1.15 ns after the clock crossing
let split  = v(outp) - v(outn)
meas tran tclk     when v(clk)=vhalf rise=1
let sample = tclk + 1.15e-9
meas tran decision find split at=$&sample

print decision
.endc

.end
