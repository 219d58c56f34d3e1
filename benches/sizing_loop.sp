* sa_latch sizing loop bench
* ============================================================================
* sizing_loop.sp  Transient cycle and alternating pair of sa_latch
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

* last clock rise and input change
* The sizer sets low_phase, the low phase from the second clock fall to the
* last rise, shorter than the 1 ns of the alternating bench by its guard
* band.
.param tlast   = {6n + low_phase}
.param tswitch = {6n + low_phase / 2}

* INP 20 mV above INN, then 20 mV below it for the last decision
VINP  INP   0  PWL(0 {vdd} {tswitch} {vdd} {tswitch + 100p} {vdd - 0.02})
VINN  INN   0  PWL(0 {vdd - 0.02} {tswitch} {vdd - 0.02} {tswitch + 100p} {vdd})

* the cycle of the transient bench, reset until 1 ns, 2 ns high and 2 ns
* low, then two cycles of the alternating bench, 1 ns high, low_phase low
* and 1 ns high
VCLK  CLK   0  PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0
+                  {tlast} 0 {tlast + 100p} {vdd} {tlast + 1n} {vdd} {tlast + 1.1n} 0)

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1

* 4 ps largest step
* Sign-off's benches step at most 1 ps. At 4 ps the transient figures lie
* within 0.1% of sign-off's at three sizings, for about a third of the time.
tran 1p 8.2n 0 4p

meas tran vsupply  find v(vdd) at=0.5n
let vhalf  = vsupply / 2
let vreset = vsupply * 0.9
let vclamp = vsupply * 0.4

* first cycle as the transient bench
* Only OUTN is measured, so a wrong first decision leaves these measures
* without a crossing and voids the run instead of passing it.
meas tran tclkrise  when v(clk)=vhalf   rise=1
meas tran tdecide   when v(outn)=vhalf  fall=1
meas tran tclkfall  when v(clk)=vhalf   fall=1
meas tran treset    when v(outn)=vreset rise=1 td=$&tclkfall
meas tran qsupply   integ i(vdd)  from=1n to=5n
meas tran qclock    integ i(vclk) from=1n to=3n

* delay of the last decision
* The lower output is clamped to 40% of VDD above the clock, so a last
* cycle in which no output falls reads as its clock fall instead of voiding
* the run, and the count of wrong decisions names it.
let lower   = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
let ceiling = v(clk) + vclamp
let first   = (lower + ceiling - abs(lower - ceiling)) / 2
let split   = v(outp) - v(outn)
meas tran tsecond   when v(clk)=vhalf  rise=2
meas tran tlast     when v(clk)=vhalf  rise=3
meas tran tsettle   when first=$&vhalf  fall=1 td=$&tlast

* residue where the last clock edge starts
* The residue is read at the end of the low phase, half of the 100 ps rise
* before the crossing, where the reset width table of the datasheet reads
* it. At the crossing the next decision has already moved the outputs.
let tend = tlast - 50e-12
meas tran vresidue  find split at=$&tend

* decisions right or wrong, sampled 0.85 ns after each clock rise
let sample_first  = tclkrise + 0.85e-9
let sample_second = tsecond + 0.85e-9
let sample_last   = tlast + 0.85e-9
meas tran vfirst    find split at=$&sample_first
meas tran vsecond   find split at=$&sample_second
meas tran vlast     find split at=$&sample_last

let decision_ns    = (tdecide - tclkrise) * 1e9
let reset_ns       = (treset - tclkfall) * 1e9
let clock_fj       = -qclock * vsupply * 1e15
let energy_fj      = -qsupply * vsupply * 1e15 + clock_fj
let alternating_ns = (tsettle - tlast) * 1e9
let residue_mv     = vresidue * 1e3
let wrong          = (vfirst lt vhalf) + (vsecond lt vhalf) + (vlast gt -vhalf)

print decision_ns
print reset_ns
print energy_fj
print clock_fj
print alternating_ns
print residue_mv
print wrong
.endc

.end
