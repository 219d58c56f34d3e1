* sa_latch least split probe
* ============================================================================
* least_split.sp  Alternating bench with its split as a parameter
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

* rising at 1 ns + 2 ns k, 1 ns high and 1 ns low
VCLK  CLK   0  PULSE(0 {vdd} 1n 100p 100p 0.9n 2n)

* split +input_split on even cycles, -input_split on odd ones
VINP  INP   0  PULSE({vdd} {vdd - input_split} 2.5n 100p 100p 1.9n 4n)
VINN  INN   0  PULSE({vdd - input_split} {vdd} 2.5n 100p 100p 1.9n 4n)

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 17n 0 1p

meas tran vsupply  find v(vdd) at=0.5n
let vhalf  = vsupply / 2
let vclamp = vsupply * 0.4

* first output falling
let lower   = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
let ceiling = v(clk) + vclamp
let first   = (lower + ceiling - abs(lower - ceiling)) / 2
let split   = v(outp) - v(outn)

let slowest_ns = 0
let wrong      = 0
let cycle      = 0
let expected   = 1

* per cycle delay, sign and residue
* The residue is the split left at the end of the low phase that follows the
* decision, just before the next clock edge starts.
while cycle < 8
  let edge   = cycle + 1
  let sample = 1.9e-9 + 2e-9 * cycle
  let rest   = 3e-9 + 2e-9 * cycle
  meas tran tclk     when v(clk)=$&vhalf  rise=$&edge
  meas tran tfirst   when first=$&vhalf   fall=1 td=$&tclk
  meas tran vsplit   find split at=$&sample
  meas tran vresidue find split at=$&rest

  let delay_ns   = (tfirst - tclk) * 1e9
  let residue_mv = vresidue * 1e3
  print residue_mv
  if delay_ns > slowest_ns
    let slowest_ns = delay_ns
  end
  if expected * vsplit < vhalf
    let wrong = wrong + 1
  end

  let expected = -expected
  let cycle    = cycle + 1
end

print slowest_ns
print wrong
.endc

.end
