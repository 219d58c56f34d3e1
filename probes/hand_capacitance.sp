* sa_latch capacitance probe
* ============================================================================
* hand_capacitance.sp  Charge per volt at the nodes of sa_latch
* ============================================================================

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------

* DP, DN and TAIL are brought out at the pieces that carry the net's name
Xdut  CLK INP INN OUTP OUTN VDD VSS DP DN TAIL  sa_latch

CLP   OUTP  VSS  10f
CLN   OUTN  VSS  10f

* ----------------------------------------------------------------------------
* Supplies and driven nodes
* ----------------------------------------------------------------------------

VDD   VDD   0  {vdd}
VSS   VSS   0  0

* INP input_split above INN
VINP  INP   0  {vdd}
VINN  INN   0  {vdd - input_split}

* each node steps from NODE_from to NODE_to with an AC amplitude of NODE_ac
VCLK  CLK   0  dc {clk_from}   ac {clk_ac}
VOUTP OUTP  0  dc {outp_from}  ac {outp_ac}
VOUTN OUTN  0  dc {outn_from}  ac {outn_ac}
VDP   DP    0  dc {dp_from}    ac {dp_ac}
VDN   DN    0  dc {dn_from}    ac {dn_ac}

* TAIL is forced through tail_ohm, and a large value leaves it free
RTAIL TAIL  TAILSET  {tail_ohm}
VTAIL TAILSET  0  dc {tail_from}  ac {tail_ac}

.csparam points={points}
.csparam clk_from={clk_from}   clk_to={clk_to}
.csparam outp_from={outp_from} outp_to={outp_to}
.csparam outn_from={outn_from} outn_to={outn_to}
.csparam dp_from={dp_from}     dp_to={dp_to}
.csparam dn_from={dn_from}     dn_to={dn_to}
.csparam tail_from={tail_from} tail_to={tail_to}

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
let omega = 2 * pi * 1e9
let step  = 0

* one AC run at 1 GHz at the middle of each step
* Each q is the charge per volt of its own source's drive that the source
* delivers, so a driven node gives its capacitance times its amplitude and a
* held node minus its coupling to the driven ones.
while step < points
  let fraction = (step + 0.5) / points
  let clk_now  = clk_from + (clk_to - clk_from) * fraction
  let outp_now = outp_from + (outp_to - outp_from) * fraction
  let outn_now = outn_from + (outn_to - outn_from) * fraction
  let dp_now   = dp_from + (dp_to - dp_from) * fraction
  let dn_now   = dn_from + (dn_to - dn_from) * fraction
  let tail_now = tail_from + (tail_to - tail_from) * fraction
  alter vclk  dc = $&clk_now
  alter voutp dc = $&outp_now
  alter voutn dc = $&outn_now
  alter vdp   dc = $&dp_now
  alter vdn   dc = $&dn_now
  alter vtail dc = $&tail_now
  ac lin 1 1e9 1e9

  let q_clk  = -imag(i(vclk)) / omega
  let q_outp = -imag(i(voutp)) / omega
  let q_outn = -imag(i(voutn)) / omega
  let q_dp   = -imag(i(vdp)) / omega
  let q_dn   = -imag(i(vdn)) / omega
  let q_tail = -imag(i(vtail)) / omega
  print q_clk
  print q_outp
  print q_outn
  print q_dp
  print q_dn
  print q_tail

  * in-phase share of the drive that TAIL takes
  let tail_follow = real(v(tail))
  print tail_follow
  destroy all
  let step = step + 1
end
.endc

.end
