* sa_latch reset switch probe
* ============================================================================
* hand_reset.sp  Current of one reset switch into a forced output
* ============================================================================

* ----------------------------------------------------------------------------
* Switch
* ----------------------------------------------------------------------------

* gate at VSS, source and well at VDD
XSWITCH  OUT  0  VDD  VDD  sky130_fd_pr__pfet_01v8
+ w={switch_w} l={switch_l} ad={switch_ad} as={switch_as} pd={switch_pd} ps={switch_ps}

VDD   VDD   0  {vdd}
VOUT  OUT   0  0

.csparam points={points}
.csparam top={top}
.csparam half={vdd / 2}

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
let step = 0

* current at the middle of each step from 0 to top
while step < points
  let volts = top * (step + 0.5) / points
  alter vout dc = $&volts
  op
  let switch_current = i(vout)
  print switch_current
  destroy all
  let step = step + 1
end

* current at 0, VDD/2 and top
alter vout dc = 0
op
let zero_current = i(vout)
print zero_current
destroy all

alter vout dc = $&half
op
let half_current = i(vout)
print half_current
destroy all

alter vout dc = $&top
op
let top_current = i(vout)
print top_current
.endc

.end
