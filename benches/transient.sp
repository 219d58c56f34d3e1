* sa_latch transient bench
* ============================================================================
* transient.sp  One compare and reset cycle of sa_latch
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

* INP 20 mV above INN
VINP  INP   0  {vdd}
VINN  INN   0  {vdd - 0.02}

* reset until 1 ns, then 2 ns high and 2 ns low
VCLK  CLK   0  PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 5n 0 1p

meas tran vsupply   find v(vdd) at=0.5n
let vhalf  = vsupply / 2
let vreset = vsupply * 0.9

* decision and reset on OUTN
* Only OUTN is measured, so a wrong decision leaves these measures without a
* crossing and voids the run instead of passing it.
meas tran tclkrise  when v(clk)=vhalf   rise=1
meas tran tdecide   when v(outn)=vhalf  fall=1
meas tran tclkfall  when v(clk)=vhalf   fall=1
meas tran treset    when v(outn)=vreset rise=1 td=$&tclkfall

* supply and clock charge
* The clock share is VDD times the charge that CLK delivers while rising and
* high, which a CMOS driver draws from its supply. The V*I integral of an
* ideal source over a whole cycle is near zero on a capacitive load.
meas tran qsupply   integ i(vdd)  from=1n to=5n
meas tran qclock    integ i(vclk) from=1n to=3n

let decision_ns = (tdecide - tclkrise) * 1e9
let reset_ns    = (treset - tclkfall) * 1e9
let clock_fj    = -qclock * vsupply * 1e15
let energy_fj   = -qsupply * vsupply * 1e15 + clock_fj

print decision_ns
print reset_ns
print energy_fj
print clock_fj
.endc

.end
