==================================
sa_latch StrongARM sense amplifier
==================================

1 Description
=============

``sa_latch`` is a clocked StrongARM latch for the bit lines of a SKY130 SRAM
column. It is built from nfet_01v8 and pfet_01v8 devices of sky130A and runs
from a 1.8 V supply. Every device is drawn as separate fingers.

While CLK is low the tail switch is off and four pfet reset switches hold
OUTP, OUTN and the internal nodes DP and DN at VDD. When CLK rises the tail
switch turns on and the input pair discharges DP and DN, the side with the
higher gate voltage faster. Once DP or DN has fallen by about one threshold
the nfet latch pair conducts and the outputs discharge together. When they
are one pfet threshold below VDD the pfet latch pair joins in, and the
cross-coupled pairs regenerate the difference until one output is at VSS and
the other is back at VDD. INP above INN makes OUTN fall. When CLK falls the
reset switches recharge every node for the next decision.

Two dummy nfets with their gate at VSS are placed at the ends of the input
row, so every input finger sees the same neighbours. Each dummy shares its
inner diffusion with the input fingers on the tail node and has its outer
diffusion on VSS.

The ports are listed in the following table.

==========  =========  ==================================================
port        direction  meaning
==========  =========  ==================================================
CLK         in         sense enable, evaluate while high, reset while low
INP, INN    in         bit line and complement, gates of the input pair
OUTP, OUTN  out        decision, both high during reset
VDD         supply     1.8 V nominal
VSS         supply     ground and substrate
==========  =========  ==================================================

2 Sizes
=======

The first-cut sizes are held in ``designs/sense_amp.toml`` and are listed in
the following table. All lengths are 0.15 µm. Widths are per finger, and the
totals are per side of a pair, per switch, or for the whole group where the
group has no sides. The design file takes finger widths from 0.42 to 5 µm and
lengths from 0.15 to 1 µm on a 10 nm grid, and 1 to 32 fingers per group. The
tail count must be even, so that the two halves of the tail row mirror, and
the input count per side must be even and at least 4, so that the pair
interdigitates.

========================  ============  =======  ===========
device group              finger width  fingers  total width
========================  ============  =======  ===========
tail switch               0.50 µm       2        1.00 µm
input pair (per side)     1.00 µm       4        4.00 µm
input dummies             1.00 µm       2        2.00 µm
nfet latch (per side)     0.60 µm       2        1.20 µm
pfet latch (per side)     0.60 µm       1        0.60 µm
reset switch (each of 4)  0.84 µm       1        0.84 µm
========================  ============  =======  ===========

The cell has 22 fingers in all, and ``madlatch build`` draws it as a cell of
10.180 µm by 15.665 µm (159.5 µm\ :sup:`2`, reported as 159.47 µm\ :sup:`2` by
``signoff run signoff/sense_amp.toml``). Every finger is one instance in the
schematic netlist, so the simulated devices are the drawn ones.

Energy at ff_cold is the binding row of this first cut. The schematic
carries the drain and source junctions of the drawn diffusion but no wiring.
The extracted layout adds 31.2 fF of wiring capacitance (section 3) and the
resistance of the wiring, which raise the energy at ff_cold from 155.0 fJ on
the schematic to 229.3 fJ. The first figure comes from
``signoff sim signoff/sense_amp.toml transient --corner ff_cold --schematic``,
and the second from the same command without ``--schematic`` and from the
0.84 µm row of the table below. The input fingers are therefore kept at 1.0 µm and the
latch devices at 0.6 µm. With 1.5 µm input fingers and 1.0 µm fingers in both
latch pairs, and the other sizes as above, the extracted latch takes
264.5 fJ at ff_cold (``python3 probes/probe.py row
--set input.finger_width_um=1.5 --set latch_n.finger_width_um=1.0 --set
latch_p.finger_width_um=1.0``, which draws those sizes and runs
``signoff sim signoff/sense_amp.toml transient --corner ff_cold`` on their
extraction), 14.5 fJ above the energy limit (section 7).

The reset switches are 0.84 µm wide because a narrower switch leaves part of
the last decision on the outputs, and the next decision must overcome it. The
effect of the reset width on the extracted latch is listed in the following
table. The residue is OUTP − OUTN at the end of each 1 ns low phase of the
alternating bench at ss_hot, and it always points towards the previous
decision. The least split is the smallest input split on a 0.1 mV grid for
which the alternating bench at ss_hot counts no wrong decision. It is bisected
between 0 and 51.2 mV in copies of that bench with the split as a parameter
(``probes/least_split.sp``). The count of wrong decisions need not fall
monotonically with the split, so every step of the grid up to 20 mV, or 2 mV
past the least split where that is higher, is run as well, and the largest
split that still gives a wrong decision is listed beside it. The reset delay,
slowest, wrong and energy columns are the figures of
``signoff sim signoff/sense_amp.toml transient`` and ``alternating`` at the
corner named. Each row was produced by
``python3 probes/probe.py row --set reset.finger_width_um=W``, with W the
reset width of the row, which draws the committed sizes with that width and
runs the benches and the probe deck on its extraction.

=======  ======  ===============  ===========  ========  ========  ===========  =============  =========
reset    cell    residue          reset delay  slowest   wrong     least split  largest split  energy
width    height  (ss_hot)         (ss_hot)     (ss_hot)  (ss_hot)  (ss_hot)     with wrong     (ff_cold)
=======  ======  ===============  ===========  ========  ========  ===========  =============  =========
0.60 µm  15.425  11.1 to 20.6 mV  0.540 ns     0.638 ns  4         30.5 mV      30.4 mV (1)    222.2 fJ
0.72 µm  15.545  6.9 to 7.1 mV    0.455 ns     0.520 ns  0         15.2 mV      15.1 mV (3)    225.9 fJ
0.84 µm  15.665  2.8 mV           0.400 ns     0.504 ns  0         10.8 mV      10.7 mV (1)    229.3 fJ
=======  ======  ===============  ===========  ========  ========  ===========  =============  =========

Cell heights are in µm, and the count of wrong decisions at the largest such
split is given in brackets. In every row that split lies one grid step below
the least split, so every split of the scan above the least split decides
without error as well. With 0.6 µm switches the fall of OUTN leaves 19.8 to
20.6 mV of residue, as much as the 20 mV split of the bench, and the four
wrong cycles are those in which OUTP must fall. In each of them OUTP − OUTN
is +0.28 to +0.39 V at the sample, so OUTN falls again, slowly, and leaves
11.1 to 14.0 mV of residue towards OUTN. The 0.72 µm switches meet every row,
but their slowest decision is 16 ps longer than with 0.84 µm switches, they
leave 6.9 to 7.1 mV of residue and they need a split of 15.2 mV. The
0.84 µm switches are kept because they cut the residue to 2.8 mV and the
least split to 10.8 mV, which leaves 9.2 mV of the 20 mV bench split in
hand, for 3.4 fJ more at ff_cold.

Offset and noise are not sized for yet (section 9).

3 Layout
========

The cell is built from four device rows between two tap rails, with a
substrate tap strip between the nfet and pfet rows, from bottom to top as
follows.

1. A substrate tap under a VSS rail on met1.
2. The tail row. Its two fingers share the TAIL region at the centre and
   have VSS at both ends. Its TAIL stripes end on a met1 bar just above the
   row.
3. The input row, with a dummy at each end and the input fingers
   interdigitated as AABB|AABB (A for INP, B for INN). The row is drawn
   point-symmetric, so the INP gate strap runs above the row and the INN
   strap below it. DP is wired above the row and DN below, so each crosses
   the strap of its own input. The gate of each dummy is contacted on a VSS
   gate pad beyond the row end, below the row on the left and above it on
   the right. The met1 stripe of the dummy's outer diffusion column runs to
   that pad, which ties the outer diffusion to VSS, and the two ends are
   point images of each other.
4. The nfet latch row, mirrored about the centre line. Each half holds both
   fingers of one latch device and ends on its drain at the centre, OUTN on
   the left and OUTP on the right.
5. A substrate tap strip under a met1 strip tied to VSS, at the top of the
   channel above the nfet latch row.
6. The pfet row, mirrored like the nfet latch row. Each half holds the DP or
   DN reset switch and the output reset switch at the outside and the pfet
   latch device at the centre, which also ends on its drain. The gates of the
   reset switches are strapped below the row and those of the pfet latch pair
   above it. An n-well over the row reaches the top tap.
7. An n-well tap under a VDD rail on met1.

Nets run between the rows on met2 lanes in the channel above each row. The
lanes are listed in the following table, from bottom to top. A split lane
carries its first net on the left half and its second on the right half. A
shield lane is tied to VSS at both VSS trunks and has no other connection.

========================  ================================================
channel                   lanes, bottom to top
========================  ================================================
above the tail row        VSS shield, TAIL, DN
above the input row       DP, TAIL, VSS shield
above the nfet latch row  OUTN and OUTP split, DP and DN split
above the pfet row        OUTN and OUTP split, DP and DN split
========================  ================================================

In both latch rows the cross-coupled gates are contacted at the centre, on
the bottom gate strap in the nfet latch row and on the top gate strap in the
pfet row. Each gate pad crosses to the other half on met2 and rises on met3
to the split output lane of its net in the channel above the row. One pad
runs across at the strap, and the other first climbs a met1 tab and runs
across above it. In both rows the OUTN pad, on the right, takes the tab. Both
met3 risers of a crossing start at the strap. The nfet latch crossing lies
below its row, which is raised 0.7 µm above the channel below it, and the VSS
shield lane at the top of that channel lies under the crossing. The pfet latch
crossing lies above its row, between the row and its channel, whose lanes
start 0.42 µm higher, the rise of the tab. A second shield lane lies at the
bottom of the channel under the input row, and the DP lane stands 0.46 µm
above the INP strap, as far as the DN lane stands below the INN strap, so the
input row's surroundings stay point-symmetric. Where another row is wider than
the input row, the INP and INN runs out to their trunks then pass DP and DN
at equal distances.

CLK runs up one met3 trunk on the centre line, from the bottom gate strap of
the tail row to the bottom gate strap of the pfet row, which holds the reset
switch gates, and is contacted at the centre of each. Both straps span the two
halves, so the clock reaches the tail switch and the reset switches with the
shortest wire and loads both halves alike. The trunk passes the nfet latch
crossing and ends below the pfet row, short of the pfet latch crossing above
that row. The centre gate pads of the latch rows and their tabs stand a met3
spacing clear of the clock trunk.

The other nets are joined by met3 trunks at the row ends. From the outer edge
inwards they are VSS, INP, DP and OUTN on the left, and VSS, INN, DN and OUTP
on the right. Each trunk spans the heights of its mirror too, so a pair of
trunks loads its two nets alike. TAIL has no trunk, because the stripes of the
input row join its lanes, and its two lanes span all of its landings, so the
lanes above and below the input row stay images of each other when the tail
row is the wider one. CLK, INP, INN, OUTP and OUTN are ports on their met3
trunks, and VDD and VSS are ports on the met1 rails, which also tie the well
and the substrate. The rails and the implants of their taps run to the cell
edge, so that cells placed side by side, or flipped at a rail, share them.

The tail row lands nothing on the TAIL lane above it. Its TAIL stripes end on
a met1 bar, placed a met1 spacing above the highest stripe end of the row, and
the bar climbs to the lane only where the input row lands its own TAIL
stripes, or at the nearest such place. The two rows have their own finger
pitches, which differ whenever their gate lengths differ, and landings of
both rows on one lane could otherwise come closer than the via spacing. Every
via on that lane therefore belongs to the input row. At the committed sizes
the tail row has one TAIL region, at the centre under the input row's centre
landing, so the bar is no longer than the stripe is wide.

Every diffusion must lie within 15 µm of a tap of its own well to avoid
latch-up. With wide fingers the VSS rail alone cannot reach the upper nfet
rows, so the substrate tap strip runs the full width of the cell between the
channel above the nfet latch row and the bottom gate strap of the pfet row.
Its met1 strip reaches the cell edge like the rails, and the VSS trunks drop
onto it. The strip stands 0.525 µm below the centre of the strap, where
Magic's spacing of a poly contact to a p-tap binds, and it adds 0.495 µm to
the height of the cell. ``madlatch build`` prints the largest distance from
any diffusion to the nearest tap of its own well. It is 5.115 µm at the
committed sizes and 11.870 µm when every finger is 5 µm wide, the largest
legal width, so no size inside the design file's ranges is refused. The
check stays in the generator, and the sizer can call it as ``drawable``
before it simulates a point. The design file refuses an input pair of fewer
than four fingers per side, which cannot be interdigitated as above.

The strip adds wiring capacitance. Compared with the drawing before it and
before the change of the lanes above the input row described above
(``signoff extract signoff/sense_amp.toml sa_latch`` at both drawings), DP
gains 0.280 fF and DN 0.269 fF, mostly to VSS, the outputs 0.18 fF each and
CLK 0.20 fF, and the energy at ff_cold rises from 234.9 fJ to 238.2 fJ. These
figures were made on the capacitance-only extraction of the drawings before
the dummies were tied to VSS and have not been repeated.

Sixteen size corners in ``tests/cases/size_corners`` take each device group
to its smallest and largest finger width, finger count and length, with
unequal tail and input lengths and the largest cell (252.2 µm by 32.7 µm).
``make test`` draws each and runs it through ``signoff run`` with the drawn
checks (DRC, LVS, extraction and LEF) as a variant of the sense amplifier
configuration, and every corner passes. A sweep of 200 random legal sizings
(``python3 scripts/size_sweep.py --count 200 --seed 1 --signoff``) drew all
200 and found each clean in DRC, LVS and extraction. Before the bar and the
strip, the same draw refused 105 of the 200 for latch-up reach, and the
40 sizings of a second draw (``--count 40 --seed 2``) failed DRC in 18 of
the 21 that were drawn, every one in via1 or met1 spacing. The sweep and
the draws before it were made on drawings before the dummies were tied to
VSS and have not been repeated.

The netlist that ``signoff extract signoff/sense_amp.toml sa_latch`` writes
after ``make build`` holds 31.2 fF of wiring capacitance between nets. It is
extracted with resistance, so each net is split into pieces named
NET__piece (inner nets in lower case) that are joined by resistors, and each
capacitor joins two pieces. The wiring of a net is the sum of every capacitor
between a piece of that net and a piece of another net. It was summed by
``python3 probes/probe.py nets build/extracted/sa_latch.spice``, which takes
the net of each piece from the part of its name before ``__`` and fails on a
node or capacitor that it cannot map. The wiring of each net is listed in the
following table.

====  =============  ====  =============
net   wiring         net   wiring
====  =============  ====  =============
DP    5.61 fF        DN    5.61 fF
OUTP  5.17 fF        OUTN  5.20 fF
INP   1.82 fF        INN   1.82 fF
TAIL  6.02 fF        CLK   3.69 fF
VDD   10.87 fF       VSS   16.52 fF
====  =============  ====  =============

DP and DN differ by 0.003 fF (0.06%), and OUTP and OUTN by 0.034 fF (0.7%).
Nearly all of the output difference lies in the couplings to VDD, 1.494 fF
from OUTN against 1.460 fF from OUTP. CLK couples 0.335 fF into OUTP and
0.334 fF into OUTN.

The systematic offset of the extracted latch was measured with a probe run,
which is not a product bench. The probe deck ``probes/offset.sp`` takes the
models, supply, temperature and extracted cell, with its resistors and
capacitors, of the deck that
``signoff sim signoff/sense_amp.toml transient --corner CORNER`` writes, and
holds INN at VDD and INP at VDD + s. Each value of s is one compare cycle from
the reset state, and the sign of OUTP − OUTN 1.15 ns after CLK rises through
VDD/2 gives the decision. The split s is bisected from ±60 mV to a bracket
narrower than 0.01 mV, with no noise sources and no mismatch. The figures
were produced by ``python3 probes/probe.py offset``.

The offset is given as the value of V(INP) − V(INN) at which the decision
changes. Above it OUTN falls, and below it OUTP falls. It is positive at every
corner, so with INP equal to INN the latch decides as for INP below INN (OUTP
falls), and at tt OUTN falls only once INP is more than 0.11 mV above INN.
The results are listed in the following table.

=======  ======================  ========
corner   bracket of s            offset
=======  ======================  ========
tt       +0.103 to +0.110 mV     +0.11 mV
ss_hot   +0.007 to +0.015 mV     +0.01 mV
ff_cold  +0.139 to +0.146 mV     +0.14 mV
=======  ======================  ========

A tighter tolerance gives the same bracket at tt
(``python3 probes/probe.py offset --corner tt --options reltol=1e-4``). The
probe was repeated with the wiring capacitors removed, with every wiring
resistor set to 1 mΩ, which joins the pieces of each net, and with both. The
results are listed in the following table.

==========  =========  =======  ======================  ========
capacitors  resistors  corner   bracket of s            offset
==========  =========  =======  ======================  ========
drawn       1 mΩ       tt       +0.139 to +0.146 mV     +0.14 mV
drawn       1 mΩ       ss_hot   +0.073 to +0.081 mV     +0.08 mV
drawn       1 mΩ       ff_cold  +0.198 to +0.205 mV     +0.20 mV
removed     drawn      tt       −0.059 to −0.051 mV     −0.05 mV
removed     1 mΩ       tt       −0.007 to 0.000 mV      0.00 mV
==========  =========  =======  ======================  ========

The rows were produced by ``python3 probes/probe.py offset`` with
``--resistors shorted``, ``--corner tt --wiring none`` and
``--corner tt --wiring none --resistors shorted``. With neither capacitors
nor resistance the latch has no offset, so the offset comes from the wiring.
The capacitors move it by about +0.15 mV at tt, and the small differences
between the resistors of the two halves move it by −0.04 to −0.07 mV over
the corners.

The probe at tt was repeated with one mirrored pair of wiring capacitances
set to its mean at a time, over every pair whose two totals differ by 5 aF or
more (``python3 probes/probe.py pairs``). A pair is a coupling of a net of
the left half to another net and its mirror image on the right, each summed
over the pieces of both nets. Every capacitor of a side is scaled by the
ratio of the mean to the total of that side, so the pieces keep their share.
Three pairs differ by that much. They are listed in the following table with
the offset that remains, in order of how far each pair moves it. The left
half holds INP, DP and OUTN, and the right half INN, DN and OUTP.

=====================  ==========  ==========  ============
wiring pair            left half   right half  offset after
=====================  ==========  ==========  ============
OUTN–VDD, OUTP–VDD     1.494 fF    1.460 fF    −0.67 mV
DP–VSS, DN–VSS         1.193 fF    1.201 fF    +0.25 mV
INP–VSS, INN–VSS       1.079 fF    1.089 fF    +0.11 mV
=====================  ==========  ==========  ============

The VDD pair moves the offset most, by −0.78 mV. OUTN carries 0.033 fF more
to VDD than OUTP and falls more slowly, which favours OUTP falling. The DP
and DN pair to VSS moves it by +0.14 mV, and the pair of the inputs to VSS
leaves it unchanged. The next largest differences are 4.9 aF between
INP–OUTP and INN–OUTN and 4.7 aF between DP–OUTN and DN–OUTP, and
DP–INP against DN–INN and DP–TAIL against DN–TAIL differ by less than 1 aF.
The clock pair differs by less than 1 aF and is not among those probed.
Setting every pair to its mean gives −0.03 mV at tt, −0.06 mV at ss_hot and
−0.03 mV at ff_cold (``python3 probes/probe.py offset --wiring mean``), close
to the −0.05 mV that the resistors leave at tt without the capacitors.

4 Hand calculation
==================

The estimates below serve as the second method for the delay and energy
figures. They and the bench figures that sections 4 to 6 compare them with
were made on the extracted netlist of the drawing before the substrate tap
strip (section 3), which held 30.2 fF of wiring, so each comparison is made
on one netlist. On today's drawing the transient bench at tt gives 0.289 ns,
0.299 ns, 198.8 fJ and a clock share of 32.3 fJ (section 7), between 0.9% and
2.0% above the bench column of sections 5 and 6. The values used are listed
in the following table.
They come from ngspice operating point, DC and AC (1 GHz) runs at tt, 27 °C
and 1.80 V on the extracted netlist, with DP, DN and TAIL brought out and the
nodes named in the bias column forced by sources. Each capacitance includes
the extracted wiring. Repeating the AC runs with the wiring capacitors removed
gives the device share.

=====================================  =======  ========================================================
quantity                               value    bias
=====================================  =======  ========================================================
tail current I\ :sub:`T`               379 µA   CLK, DP, DN, outputs at VDD, INN 20 mV below INP
input g\ :sub:`m`, one side            1.35 mS  same bias, mean of the two sides
input threshold                        0.875 V  same bias
TAIL before CLK rises                  1.425 V  operating point of the transient bench
C\ :sub:`TAIL`                         16.5 fF  TAIL from 1.40 to 0.95 V, CLK, DP, DN, outputs at VDD
C\ :sub:`DP` during integration        7.43 fF  DP and DN together from VDD to 1.0 V
clock coupling into DP                 0.61 fF  CLK from VSS to VDD, DP held at VDD
nfet latch threshold V\ :sub:`TN`      0.89 V   source at 0.91 V, where VDD − V\ :sub:`S` = V\ :sub:`TN`
pfet latch threshold ∣V\ :sub:`TP`\ ∣  0.66 V   source at VDD, outputs at 1.2 V
I\ :sub:`T` in the common-mode phase   321 µA   DP and DN at 0.5 V, outputs at 1.5 V
C\ :sub:`out`, outputs together        16.5 fF  outputs at 1.47 V, DP and DN at 0.5 V
C\ :sub:`DP`, common-mode phase        17.2 fF  DP and DN together at 0.5 V, TAIL free
C\ :sub:`out`, outputs in antiphase    20.9 fF  outputs at 1.2 V, DP and DN at 0.2 V
nfet latch g\ :sub:`m`, one side       0.40 mS  same bias
C\ :sub:`out` in reset                 17.3 fF  average over 0 to 1.62 V, CLK low, DP, DN, TAIL with OUTN
=====================================  =======  ========================================================

Every output capacitance includes the 10 fF load. The tail current during
the clock edge comes from a DC sweep of CLK at the bias of the first row. The
reset switch current comes from a DC sweep of the drain of one 0.84 µm switch
with the junction areas of the extraction.

4.1 Integration
---------------

Before the input pair conducts, the tail must pull TAIL from 1.425 V to
VDD less the input threshold (0.925 V). The rising clock also couples
0.61 fF × 1.8 V = 1.10 fC into each of DP and DN through the reset switches
and the wiring, which the tail must remove as well. DP and DN must then fall
by V\ :sub:`TN` before the nfet latch conducts. The tail therefore delivers

  Q = 16.5 fF · 0.50 V + 2 · (7.43 fF · 0.89 V + 1.10 fC) = 23.7 fC.

During the 100 ps clock edge the tail delivers 10.0 fC, found by integrating
the DC sweep of I\ :sub:`T` against CLK over the linear edge. The remaining
13.7 fC takes 36 ps at 379 µA, so integration ends 86 ps after CLK passes
VDD/2.

Over the integration the 20 mV input difference builds a split between DP and
DN of g\ :sub:`m`/(I\ :sub:`T`/2) · 20 mV · V\ :sub:`TN` = 7.1/V · 20 mV ·
0.89 V = 127 mV. The input gain of the integration is therefore about 6.3.

4.2 Common-mode phase
---------------------

The outputs then discharge together until they are ∣V\ :sub:`TP`\ ∣ below VDD
and the pfet latch begins to conduct. The input pair is in triode by then, so
TAIL moves with DP and DN, and half of its capacitance loads each side. The
phase takes

  t\ :sub:`cm` = (C\ :sub:`out` + C\ :sub:`DP`) · ∣V\ :sub:`TP`\ ∣ / (I\ :sub:`T`/2) = (16.5 fF + 17.2 fF) · 0.66 V / 160 µA = 139 ps.

In a waveform probe of the transient bench at tt the losing output falls no
lower than 1.11 V.

4.3 Regeneration
----------------

The nfet latch sets the regeneration time constant, because the pfet latch is
still nearly off with the outputs at 1.2 V (its g\ :sub:`m` there is 2.6 µS).

  τ = C\ :sub:`out` / g\ :sub:`m,n` = 20.9 fF / 0.40 mS = 52 ps

The falling output must go from VDD − ∣V\ :sub:`TP`\ ∣ = 1.14 V to VDD/2 while
the other holds, so the split must grow from 127 mV to 239 mV. This takes
τ · ln(239 mV / 127 mV) = 33 ps.

4.4 Reset
---------

A reset switch with its gate at VSS delivers 157 µA into an output at 0 V,
122 µA at 0.9 V and 38 µA at 1.62 V. The integral of dV/I from 0 to 1.62 V is
15.4 kΩ. With the reset capacitance taken at each voltage, the time to bring
the discharged output to 90% of VDD is 0.264 ns at tt, close to
17.3 fF × 15.4 kΩ.

5 Energy
========

The supply delivers, once per cycle, the charge that the reset switches put
back on the discharged nodes, and the charge that the pfet latch returns to
the losing output. The contributions at tt are listed in the following table.
Each capacitance is the average of the AC values over the swing of its node.
OUTN, DP, DN and TAIL rise together in the reset phase, so they are driven
together in the AC run (TAIL at 0.632 of their amplitude, its share of the
swing), with CLK low and OUTP at VDD. The capacitance between nodes that rise
together then draws no charge and is left out. The losing output is taken with
CLK high, OUTN at 0.4 V and DP and DN near VSS. The wiring column is the
difference between the runs with and without the extracted wiring
capacitors. TAIL recharges through the input pair only to 1.14 V by the end
of the transient bench, which sets its swing. Each node takes
C · VDD · swing from the supply.

==========================================  ========  ========  ========  ======  ========
node                                        device    wiring    total     swing   energy
==========================================  ========  ========  ========  ======  ========
falling output (OUTN, with the 10 fF load)  13.45 fF  3.79 fF   17.25 fF  1.80 V  55.9 fJ
losing output (OUTP, dips to 1.11 V)        13.97 fF  4.99 fF   18.97 fF  0.69 V  23.5 fJ
DP                                          5.07 fF   3.06 fF   8.14 fF   1.80 V  26.4 fJ
DN                                          4.36 fF   4.21 fF   8.57 fF   1.80 V  27.8 fJ
TAIL                                        14.27 fF  1.05 fF   15.32 fF  1.14 V  31.4 fJ
supply share                                                                      164.9 fJ
==========================================  ========  ========  ========  ======  ========

DN carries more wiring than DP in this count because its 1.18 fF to OUTP acts
in full while OUTP stays high, whereas DP and OUTN, which share 1.18 fF, rise
together. The wiring of TAIL goes to VSS (2.42 fF) and to DP and DN (1.71 and
1.72 fF). DP and DN rise further than TAIL, so their share counts against it,
and the net wiring of TAIL in this count is 1.05 fF.

The clock drives the gates of the tail switch and the four reset switches.
An AC run at CLK, swept from VSS to VDD with the other nodes at their reset
voltages and the wiring capacitors removed, gives an average gate
capacitance of 4.83 fF. The extracted CLK wiring adds 3.49 fF, so the clock
share is 8.32 fF × VDD\ :sup:`2` = 26.9 fJ.

The estimate is compared in the following table with
``signoff sim signoff/sense_amp.toml transient --corner tt``, whose supply
share is energy_fj less clock_fj.

=======  ========  ========  =====
share    estimate  bench     ratio
=======  ========  ========  =====
supply   164.9 fJ  164.4 fJ  1.00
clock    26.9 fJ   31.7 fJ   0.85
total    191.8 fJ  196.1 fJ  0.98
=======  ========  ========  =====

The clock estimate is low because the bench also counts the charge that CLK
delivers through the gate-drain capacitance of the tail and reset switches
while TAIL, DP, DN and the falling output come down with CLK high. The
supply estimate leaves out the current that flows from VDD through both latch
pairs while the decision settles.

6 Delay estimate
================

The decision delay is measured from CLK rising through VDD/2. The estimate
at tt is compared in the following table with
``signoff sim signoff/sense_amp.toml transient --corner tt``.

==================================  ========  ========  =====
phase                               estimate  bench     ratio
==================================  ========  ========  =====
clock edge and integration          86 ps
common-mode discharge               139 ps
regeneration to VDD/2               33 ps
decision delay                      258 ps    286 ps    0.90
reset delay                         0.264 ns  0.296 ns  0.89
==================================  ========  ========  =====

A probe run of the same deck that writes the waveforms shows the first two
phases close to their estimates. DP reaches VDD − V\ :sub:`TN` 89 ps after
the clock crossing, and the mean of the outputs reaches VDD − ∣V\ :sub:`TP`\ ∣
147 ps later. At that moment the outputs differ by 115 mV rather than 127 mV.
Regeneration to VDD/2 then takes 50 ps, where τ · ln(239 mV / 115 mV) gives
38 ps, so most of the shortfall of the estimate lies in the regeneration. The
reset estimate leaves out the clock edge and the charge that the falling
clock couples into the outputs.

7 Figures
=========

The figures are measured by two benches. The transient bench runs one
compare and reset cycle with INP at VDD and INN 20 mV below it, 100 ps clock
edges and 10 fF on each output. It measures the decision and reset delays on
OUTN, so a wrong decision leaves those measures without a value and the run
fails. The alternating bench runs eight decisions at a 2 ns period with the
split changing sign every cycle. It prints the slowest of the eight decision
delays and the count of cycles in which the output difference, sampled late
in the high phase, is not at least VDD/2 in the expected direction.

The limits are a decision delay, reset delay and slowest alternating
decision of at most 1 ns, an energy of at most 250 fJ, and no wrong
decision, at every corner. They bind the figures of the extracted netlist.

The extracted figures at the three corners are listed in the following table.
The decision, reset, energy, slowest and wrong columns are the figures of
``signoff run signoff/sense_amp.toml``, which ends SIGNOFF OPEN with every
delay, energy and alternating row met and the offset and noise rows pending.
The clock column comes from
``signoff sim signoff/sense_amp.toml transient --corner CORNER``, on the
same extracted netlist, which gives the same values for the other columns.

=======  ========  ========  ========  =======  ========  =====
corner   decision  reset     energy    clock    slowest   wrong
=======  ========  ========  ========  =======  ========  =====
tt       0.289 ns  0.299 ns  198.8 fJ  32.3 fJ  0.289 ns  0
ss_hot   0.484 ns  0.371 ns  163.6 fJ  26.2 fJ  0.484 ns  0
ff_cold  0.183 ns  0.247 ns  238.2 fJ  39.4 fJ  0.183 ns  0
=======  ========  ========  ========  =======  ========  =====

The energy at ff_cold leaves 11.8 fJ below its limit, and the delays leave
more than half of theirs.

The schematic figures are listed in the following table for comparison. Each
figure was produced by
``signoff sim signoff/sense_amp.toml BENCH --corner CORNER --schematic``,
with BENCH the bench that prints it (transient for the first four columns,
alternating for the last two) and CORNER the corner of its row. The schematic
gives each finger the drain and source areas and perimeters of its drawn
diffusion (section 8) and has no wiring.

=======  ========  ========  ========  =======  ========  =====
corner   decision  reset     energy    clock    slowest   wrong
=======  ========  ========  ========  =======  ========  =====
tt       0.206 ns  0.230 ns  132.7 fJ  17.2 fJ  0.206 ns  0
ss_hot   0.339 ns  0.286 ns  109.6 fJ  14.0 fJ  0.339 ns  0
ff_cold  0.132 ns  0.189 ns  158.3 fJ  21.1 fJ  0.132 ns  0
=======  ========  ========  ========  =======  ========  =====

8 Sizing netlist
================

The sizer simulates the sizing netlist, which ``madlatch build`` writes for
any design file as ``build/sizing/sa_latch.spice``. It holds the schematic's
fingers with their junctions and the wiring capacitance between every pair
of nets. The view of the committed sizes is kept as
``netlist/sa_latch.sizing.spice``.

Each finger owns the diffusion on either side of its gate. A region between
two gates is split evenly between them, and a region at the end of a
diffusion segment belongs to its one gate. The perimeter counts all four
edges of the region, gate edges included. This is how Magic books the
diffusion of the drawn fingers, and the extraction of the committed layout
gives every input, latch, tail and reset finger the same values as the
schematic. An end region of a 1.0 µm input finger is 0.285 µm long, so it
gives 0.285 µm\ :sup:`2` and 2.57 µm, and a shared region of 0.280 µm gives
each of its fingers 0.14 µm\ :sup:`2` and 1.28 µm.

The two dummies, whose drain and source are both TAIL, are booked wrongly
by the extraction. Magic keeps the diffusion on one side of each dummy and
gives the other terminal of the first dummy the whole TAIL diffusion once
more (2.11 µm\ :sup:`2` and 19.5 µm at the committed sizes). The TAIL
junctions of the extracted latch are therefore counted about twice, against
the drawing, which is a fault of the extraction.
On the transient bench that extra junction costs 2.3% of the decision delay
at ss_hot and 1.9% of the energy at ff_cold (0.484 against 0.473 ns and
238.2 against 233.6 fJ). The second figures come from the deck of
``signoff sim signoff/sense_amp.toml transient`` run on a copy of the
extracted netlist in which each dummy's second terminal was given its own
side of diffusion (0.285 µm\ :sup:`2` and 2.57 µm at the outer end,
0.14 µm\ :sup:`2` and 1.28 µm at the inner side). The sign-off figures carry that pessimism, and the sizing
netlist books the dummies as the extraction does, so that it predicts them.
The schematic keeps the diffusion that is drawn.

The wiring comes from ``netlist/sa_latch.wiring.toml``, which ``make wiring``
writes: it draws the committed sizes, extracts them with ``signoff extract``
and reads every capacitor of the extracted netlist with ``madlatch wiring``.
The file also records the length of drawn wire of each net at those sizes,
summed over its met1, met2 and met3 shapes and its poly and li1 outside the
diffusion. For other sizes each capacitance is scaled by the ratio of drawn
wire length, the geometric mean of the two ratios for a pair of signal nets,
the ratio of the signal net for a pair with a supply, and 1 between the
supplies. Each capacitance is then averaged with its mirror image, so the
sizing netlist has no offset from wiring. ``make test`` extracts the
committed sizes again, and sign-off compares the result with the committed
wiring file, so a new point is committed together with its own wiring
(``make views`` refreshes both).

The sizing netlist is compared with the extracted netlist in the following
table. Each entry gives the extracted figure and the difference of the
sizing netlist from it. The table was produced by ``python3
scripts/agreement.py figures`` with the design files of its first column
(``designs/sense_amp.toml`` for committed,
``tests/cases/agreement/wide_input_latch.toml`` with 1.5 µm input and
0.9 µm latch fingers, and files of ``tests/cases/size_corners``) and with
the committed wiring file, which none of the other sizings refreshes. The
first five sizings were one run, and ``tail_wide_long`` and ``largest`` one
run each. ``make test`` repeats the first two sizings and fails if a figure
lies outside 5%.

================  =======  ================  ================  ================  ================
sizing            corner   decision          reset             energy            clock share
================  =======  ================  ================  ================  ================
committed         tt       0.289 ns −0.08%   0.299 ns −0.06%   198.8 fJ −0.03%   32.3 fJ +0.00%
committed         ss_hot   0.484 ns −0.05%   0.371 ns −0.06%   163.6 fJ −0.02%   26.2 fJ +0.01%
committed         ff_cold  0.183 ns −0.08%   0.247 ns −0.06%   238.2 fJ −0.03%   39.4 fJ +0.00%
wide_input_latch  tt       0.285 ns +0.36%   0.337 ns +0.23%   229.5 fJ +0.32%   32.9 fJ +0.02%
wide_input_latch  ss_hot   0.480 ns +0.39%   0.419 ns +0.21%   190.8 fJ +0.30%   26.7 fJ +0.02%
wide_input_latch  ff_cold  0.183 ns +0.34%   0.279 ns +0.26%   272.3 fJ +0.33%   40.1 fJ +0.02%
smallest          tt       0.421 ns +0.49%   0.479 ns −0.33%   150.2 fJ −0.48%   24.3 fJ −0.75%
smallest          ss_hot   0.810 ns +1.22%   0.637 ns −0.31%   120.6 fJ −0.50%   19.6 fJ −0.76%
smallest          ff_cold  0.248 ns −0.00%   0.360 ns −0.38%   183.8 fJ −0.52%   29.7 fJ −0.74%
uneven            tt       0.424 ns −0.79%   0.934 ns −0.42%   1378 fJ −1.32%    502 fJ −2.54%
uneven            ss_hot   0.713 ns −0.54%   1.272 ns −0.56%   1119 fJ −1.40%    411 fJ −2.53%
uneven            ff_cold  0.270 ns −0.96%   0.645 ns −0.44%   1666 fJ −1.35%    616 fJ −2.51%
many_narrow       tt       0.154 ns −2.44%   0.114 ns +1.11%   1241 fJ +1.85%    349 fJ +9.54%
many_narrow       ss_hot   0.290 ns −2.09%   0.145 ns +1.38%   1019 fJ +2.00%    281 fJ +9.61%
many_narrow       ff_cold  0.094 ns −2.57%   0.090 ns +0.87%   1494 fJ +1.71%    430 fJ +9.40%
tail_wide_long    tt       0.198 ns +4.08%   1.198 ns −1.27%   4667 fJ −2.63%    3620 fJ −2.40%
tail_wide_long    ss_hot   0.353 ns +1.91%   1.547 ns −0.90%   3771 fJ −2.43%    2892 fJ −2.39%
tail_wide_long    ff_cold  0.119 ns +4.67%   0.925 ns −1.70%   5614 fJ −2.70%    4461 fJ −2.35%
largest           tt       0.722 ns −1.27%   1.048 ns −0.35%   31058 fJ −1.33%   14071 fJ −2.90%
largest           ss_hot   1.195 ns −1.33%   1.159 ns +0.35%   24146 fJ −1.64%   11422 fJ −2.86%
largest           ff_cold  0.457 ns −1.19%   0.883 ns −0.97%   41052 fJ −1.43%   17381 fJ −2.76%
================  =======  ================  ================  ================  ================

Every figure of the committed and the 1.5 times wider sizing lies within
0.4% of the extraction, inside the 5% that the sizer needs. The clock share
of many_narrow, 32 fingers of 0.42 µm in every group, is a listed miss at
+9.4 to +9.6%, because the scaled wiring of CLK is 21.7% above its
extraction there. Its other figures, and every figure of the other size
corners, lie within 4.7%. The size corners ``nfet_latch_wide``,
``pfet_latch_wide`` and ``tall_long`` are not in the table, because the
transient bench finds no decision or no reset on their extraction at one
corner (ss_hot, ff_cold and ss_hot), so they have no figures to compare.

The wiring itself follows the sizes less closely than the figures do,
because at large sizes the devices hold most of the capacitance, so the
figures alone would hide a poor wiring model there. The total
wiring capacitance of each signal net in the sizing netlist was compared
with the extraction at every design file of ``tests/cases/size_corners`` and
at ``wide_input_latch`` (``python3 scripts/agreement.py wiring``). At
``wide_input_latch``, ``smallest``, ``input_018``, ``tail_4x020`` and
``tail_6x030``, which stay close to the committed sizes, every net lies
within 7.5%. At the corners that change the width and count of several
groups at once the length scaling
misses by up to 60% (CLK of ``largest``, 65.3 against 164.6 fF) and 167%
(TAIL of ``nfet_latch_wide``, 17.1 against 6.4 fF), because the coupling
between two nets follows the distance over which they run side by side,
which the drawn length of each net alone does not give. A chosen point is
therefore extracted again before it is committed, and its own wiring then
serves the next sizing run.

The junctions are held against the extraction at every size corner. Each
``corner-NAME`` target of ``make test`` extracts the drawing and runs
``madlatch junctions``, which fails unless the extraction has one device per
finger and, on every net and flavour, the total drain and source area and
perimeter that the sizing netlist books, within 0.5%. It also fails once a
later Magic books the dummies with the drawn diffusion, and the sizing
netlist must then follow.

9 Open points
=============

Offset is not sized for yet. The sky130A models give each nfet_01v8 instance
a threshold shift of ``sw_mm_vth0`` · N(0, 1) / √(l · w · mult), scaled by the
size factor (0.008 · 8/l + 0.992) · (0.035 · 7/w + 0.965) ·
(0.001 · 56/(w · l) + 0.999), with l and w in µm and ``sw_mm_vth0`` =
3.356 mV·µm for nfet_01v8. The term is written once in the nfet_01v8
subcircuit, so the bin that covers w = 1.0 µm and l = 0.15 µm takes the same
term as every other bin. Evaluated by hand for one 1.0/0.15 µm finger it
gives a sigma of 3.356 mV / √0.15 × 1.419 × 1.210 × 1.372 = 8.67 mV × 2.356 =
20.4 mV. An ngspice operating point of 400 such fingers with mismatch
switched on gives a sample sigma of 21.8 mV, within two standard errors of
that value. Four fingers per side give 10.2 mV, and the pair alone has an
offset sigma of 14.4 mV. The latch pairs add to it, so the offset sigma is
expected above the 12 mV row, and the offset sizing must enlarge the input
pair.

The wiring gives the extracted latch a systematic offset of +0.01 to
+0.14 mV over the corners (section 3), which favours OUTP falling. The output
couplings to VDD, 1.494 fF from OUTN against 1.460 fF from OUTP, account for
0.78 mV of it at tt, and the other wiring pairs and the resistors take part
of that back. The clock couples into the two outputs alike. A study on the
capacitance-only extraction of an older drawing, before the dummies were tied
to VSS, gave the tab of the pfet latch crossing to the OUTP pad instead. The
VDD couplings then changed places (1.465 fF from OUTN against 1.489 fF from
OUTP), but the clock coupled 0.348 fF into OUTN against 0.322 fF into OUTP,
and the probe of section 3 gave +1.59 mV at tt
(``python3 probes/probe.py offset --corner tt`` on a build of the generator
changed in that one respect), so the present tab gave the smaller offset. The
study has not been repeated on the present drawing and its extraction with
resistance. The systematic offset shifts the mean of the offset samples and
does not enter their sigma, but it takes from the bit line split that the
array must provide at sense enable.

A linear threshold gradient across the cell also gives an offset, mostly
from the nfet latch pair, whose two devices each sit entirely on their own
half. The centroids of its halves lie 2.98 µm apart, against 0.86 µm for the
INP and INN fingers of the AABB|AABB input row. A probe of the kind described
in section 3, at tt, with a source in series with each gate that stands for
a threshold rise of 1 mV per µm of distance to the right of the centre line,
moves the offset by −4.7 mV when applied to the nfet latch fingers and by
−0.9 mV when applied to the input fingers. These are estimates of that probe
and not figures of the product. The probe was made on the capacitance-only
extraction of an older drawing, before the substrate tap strip, which left
the devices where they are, and before the dummies were tied to VSS. It has
not been repeated. A gradient rising to the left changes their sign.

Noise is not sized for yet. The noise row needs 12 to 14 fF on DP and DN
beyond the outputs (Design review of the architecture, section 2). The
extracted DP and DN hold 5.61 fF of wiring each (section 3), and DP loaded
the integration with 7.43 fF in all on the older drawing of section 4.

The energy at ff_cold of the extracted latch, 229.3 fJ, leaves 20.7 fJ below
its 250 fJ limit (section 2). A larger input pair for offset, or more
capacitance on DP and DN for noise, must find its energy elsewhere, because
wider input and latch fingers alone take the extracted latch to 264.5 fJ at
ff_cold (section 2).
