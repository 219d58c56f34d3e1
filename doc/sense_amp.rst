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

==========  =========  ====================================================================
port        direction  meaning
==========  =========  ====================================================================
CLK         in         sense enable, evaluate while high, reset while low
INP, INN    in         bit line and complement, precharged to VDD, gates of the input pair
OUTP, OUTN  out        decision, both high during reset
VDD         supply     1.8 V nominal
VSS         supply     ground and substrate
==========  =========  ====================================================================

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
and the substrate. The rails and the implants of their taps run to the left
and right cell edges, so that cells placed side by side share them. The
rails end 0.145 µm inside the top and bottom edges, so cells flipped and
abutted there do not share a rail.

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
figures. They are made on the committed drawing and its extraction with
resistance, and they are compared with
``signoff sim signoff/sense_amp.toml transient --corner tt`` on the same
extraction, which gives a decision delay of 0.312 ns, a reset delay of
0.327 ns, an energy of 190.7 fJ and a clock share of 32.3 fJ. Every other
figure in sections 4 to 6 is printed by ``python3 probes/hand.py`` (after
``cargo build --release --locked``), unless another command is named. The
probe draws the committed sizes, runs that ``signoff sim`` command, and runs
its own decks (``probes/hand_*.sp``) under the models, corner, supply and
extracted cells of the deck that signoff writes. It stops with an error when
a run fails or a value is missing. Its transient probe runs the transient
bench with DP, DN and TAIL brought out and the phases of the decision
measured, and it must give the decision, reset, energy and clock figures of
signoff sim within 0.2%.

The extraction splits each net into pieces joined by resistors. The probe
brings DP, DN and TAIL out of the cell at the pieces that carry the net's
name (dp, dn and tail), and it forces or probes those pieces and the ports.
The pieces dp and dn lie at a terminal of the DP and DN reset switches, and
tail at the source of an input finger. Each quantity is measured twice, on
the extraction as it is and with every resistor of the extraction set to
1 mΩ. The quantities are listed in the following table. They come from
ngspice operating point, DC and AC (1 GHz) runs at tt, 27 °C and 1.80 V, with
the nodes named in the bias column forced by sources. Each capacitance
includes the extracted wiring, and where a range is given it is the mean of
the AC values at the middles of 18 steps over that range.

=====================================  ========  ========  ====================================================================
quantity                               rc        shorted   bias
=====================================  ========  ========  ====================================================================
tail current I\ :sub:`T`               347.3 µA  378.6 µA  CLK, DP, DN, outputs at VDD, INN 20 mV below INP
input g\ :sub:`m`, one side            1.194 mS  1.306 mS  same bias, difference of the DP and DN currents over 20 mV
input threshold                        0.876 V   0.874 V   same bias, mean of the input devices
TAIL before CLK rises                  1.429 V   1.422 V   transient probe at 1 ns
C\ :sub:`TAIL`                         12.06 fF  12.56 fF  TAIL from that voltage down to VDD less the input threshold
C\ :sub:`DP` during integration        7.76 fF   7.69 fF   DP and DN together from VDD to 0.910 V, CLK at VDD, TAIL free
clock coupling into DP                 0.594 fF  0.609 fF  CLK from VSS to VDD, DP at VDD, TAIL at its voltage before CLK rises
nfet latch threshold V\ :sub:`TN`      0.890 V   0.890 V   CLK low, source at 0.910 V, where VDD − V\ :sub:`S` = V\ :sub:`TN`
pfet latch threshold ∣V\ :sub:`TP`\ ∣  0.661 V   0.661 V   source at VDD, outputs at 1.2 V, DP and DN at 0.2 V
I\ :sub:`T` in the common-mode phase   259.0 µA  320.6 µA  DP and DN at 0.5 V, outputs at 1.469 V (VDD − ∣V\ :sub:`TP`\ ∣/2)
C\ :sub:`out`, outputs together        16.34 fF  16.68 fF  outputs together from VDD to 1.139 V, DP and DN at 0.5 V
C\ :sub:`DP`, common-mode phase        10.64 fF  15.82 fF  DP and DN together at 0.5 V, outputs at 1.469 V, TAIL free
C\ :sub:`out`, outputs in antiphase    21.26 fF  21.06 fF  outputs at 1.2 V, DP and DN at 0.2 V
nfet latch g\ :sub:`m`, one side       0.390 mS  0.397 mS  same bias
C\ :sub:`out` in reset                 18.14 fF  17.41 fF  OUTN from 0 to 1.62 V, CLK low, DP, DN and TAIL with OUTN
=====================================  ========  ========  ====================================================================

The rc column is the extraction as it is, and the shorted column has every
resistor at 1 mΩ. Nodes not named in the bias column are held at VDD, except
TAIL, which is free unless named. Every output capacitance includes the
10 fF load. The tail current during the clock edge comes from a DC sweep of
CLK at the bias of the first row. The reset switch current comes from
operating points of one 0.84 µm switch with the junction areas of the
extraction, its drain forced at the middles of 18 steps from 0 to 1.62 V.

A forced piece holds only its own end of a net. Where current flows through
the wiring, the pieces at the devices lie below it, so with resistance the
tail current falls from 378.6 to 347.3 µA at the integration bias and from
320.6 to 259.0 µA in the common-mode phase. Where a conducting channel joins
two nets, the pieces behind the wiring follow the forced piece only in part.
In the common-mode phase TAIL takes 0.703 of the drive on DP and DN with
resistance and 0.839 without, and C\ :sub:`DP` falls from 15.82 to 10.64 fF,
although the bench must still remove the charge of those pieces. The
estimates therefore take every capacitance from the shorted column, where
each net moves as one node, and every current, threshold and g\ :sub:`m`
from the rc column.

4.1 Integration
---------------

Before the input pair conducts, the tail must pull TAIL from 1.429 V to
VDD less the input threshold (0.924 V). The rising clock also couples
0.609 fF × 1.8 V = 1.10 fC into each of DP and DN through the reset switches
and the wiring, which the tail must remove as well. DP and DN must then fall
by V\ :sub:`TN` before the nfet latch conducts. The tail therefore delivers

  Q = 12.56 fF · 0.504 V + 2 · (7.69 fF · 0.890 V + 1.10 fC) = 22.2 fC.

During the 100 ps clock edge the tail delivers 9.31 fC, found by integrating
the DC sweep of I\ :sub:`T` against CLK over the linear edge. The remaining
12.9 fC takes 37 ps at 347.3 µA, so integration ends 87.2 ps after CLK
passes VDD/2.

Over the integration the 20 mV input difference builds a split between DP and
DN of g\ :sub:`m`/(I\ :sub:`T`/2) · 20 mV · V\ :sub:`TN` = 6.87/V · 20 mV ·
0.890 V = 122 mV. The input gain of the integration is therefore about 6.1.
The g\ :sub:`m` of the input devices of one side add up to 1.288 mS, which
would give 132 mV, but the difference of the currents drawn from DP and DN
is what discharges them.

4.2 Common-mode phase
---------------------

The outputs then discharge together until they are ∣V\ :sub:`TP`\ ∣ below VDD
and the pfet latch begins to conduct. The input pair is in triode by then, so
TAIL moves with DP and DN and loads them. The phase takes

  t\ :sub:`cm` = (C\ :sub:`out` + C\ :sub:`DP`) · ∣V\ :sub:`TP`\ ∣ / (I\ :sub:`T`/2) = (16.68 fF + 15.82 fF) · 0.661 V / 129.5 µA = 166 ps.

In the transient probe the losing output falls no lower than 1.120 V.

4.3 Regeneration
----------------

The nfet latch sets the regeneration time constant, because the pfet latch is
still nearly off with the outputs at 1.2 V (its g\ :sub:`m` there is
2.62 µS).

  τ = C\ :sub:`out` / g\ :sub:`m,n` = 21.06 fF / 0.390 mS = 54 ps

The falling output must go from VDD − ∣V\ :sub:`TP`\ ∣ = 1.139 V to VDD/2
while the other holds, so the split must grow from 122 mV to 239 mV. This
takes τ · ln(239 mV / 122 mV) = 36 ps.

4.4 Reset
---------

A reset switch with its gate at VSS delivers 157.0 µA into an output at 0 V,
122.5 µA at 0.9 V and 37.9 µA at 1.62 V. The integral of dV/I from 0 to
1.62 V is 15.34 kΩ. With the reset capacitance of the shorted column taken at
each voltage, the switch brings the discharged output to 90% of VDD in
265.5 ps at tt, close to 17.41 fF × 15.34 kΩ = 267.0 ps.

The wiring puts a resistance in series with the switch. The extraction has
358.1 Ω from VDD to the source of the OUTN reset switch and 365.4 Ω from its
drain to OUTN, 723.5 Ω in all. In series with the reset capacitance it adds
ln(10) · 723.5 Ω · 17.41 fF = 29.0 ps to the 90% point, so the reset
estimate is 294.5 ps. With every resistor at 1 mΩ the transient bench resets
in 292.3 ps, so the resistance adds 34.5 ps there. The series term takes the
reset capacitance with DP, DN and TAIL rising together with OUTN.
``python3 scripts/agreement.py elmore --design designs/sense_amp.toml`` takes
the 22.45 fF of OUTN alone, with the same resistances, and gives 37.4 ps.

5 Energy
========

The supply delivers, once per cycle, the charge that the reset switches put
back on the discharged nodes, and the charge that the pfet latch returns to
the losing output. The contributions at tt are listed in the following table.
Each capacitance is the average of the AC values over the swing of its node,
with every resistor of the extraction at 1 mΩ, so that each net moves as one
node. Resistance changes where the energy is dissipated but not the charge,
and the transient bench gives 191.0 fJ with the resistors shorted against
190.7 fJ with them. OUTN, DP, DN and TAIL rise together in the reset phase,
so they are driven together in the AC run (TAIL at 0.650 of their amplitude,
its share of the swing), with CLK low and OUTP at VDD. The capacitance
between nodes that rise together then draws no charge and is left out. The
losing output is taken with CLK high, OUTN at 0.4 V and DP and DN at VSS.
The wiring column is the difference between the runs with and without the
extracted wiring capacitors. Each swing runs from the lowest voltage of its
node in the transient probe to its voltage at the end of the bench (5 ns).
The discharged nodes dip about 27 mV below VSS, so their swings exceed VDD,
and TAIL recharges through the input pair only to 1.159 V. Each node takes
C · VDD · swing from the supply.

==========================================  ========  ========  ========  =======  ========
node                                        device    wiring    total     swing    energy
==========================================  ========  ========  ========  =======  ========
falling output (OUTN, with the 10 fF load)  13.46 fF  3.93 fF   17.39 fF  1.827 V  57.2 fJ
losing output (OUTP, dips to 1.120 V)       13.97 fF  5.17 fF   19.14 fF  0.680 V  23.4 fJ
DP                                          5.11 fF   3.27 fF   8.38 fF   1.826 V  27.6 fJ
DN                                          4.39 fF   4.47 fF   8.86 fF   1.826 V  29.1 fJ
TAIL                                        10.27 fF  1.05 fF   11.32 fF  1.188 V  24.2 fJ
supply share                                                                       161.5 fJ
==========================================  ========  ========  ========  =======  ========

DN carries more wiring than DP in this count because its 1.224 fF to OUTP
acts in full while OUTP stays high, whereas DP and OUTN, which share
1.229 fF, rise together. The wiring of TAIL goes to VSS (2.261 fF) and to DP
and DN (1.608 fF each). DP and DN rise further than TAIL, so their share
counts against it, and the net wiring of TAIL in this count is 1.05 fF.

The clock drives the gates of the tail switch and the four reset switches.
An AC run at CLK, swept from VSS to VDD with the other nodes held at their
reset voltages and the wiring capacitors removed, gives an average gate
capacitance of 4.83 fF. The extracted CLK wiring adds 3.69 fF, so the clock
share is 8.51 fF × VDD\ :sup:`2` = 27.6 fJ.

The estimate is compared in the following table with
``signoff sim signoff/sense_amp.toml transient --corner tt``, whose supply
share is energy_fj less clock_fj.

=======  ========  ========  =====
share    estimate  bench     ratio
=======  ========  ========  =====
supply   161.5 fJ  158.4 fJ  1.02
clock    27.6 fJ   32.3 fJ   0.85
total    189.1 fJ  190.7 fJ  0.99
=======  ========  ========  =====

The clock estimate is low because the bench also counts the charge that CLK
delivers through the switches and the wiring while TAIL, DP, DN and the
falling output come down with CLK high. An AC run with CLK held at VDD and
those nodes driven over their fall gives 2.67 fC for it, or 4.8 fJ, which
brings the clock estimate to 32.4 fJ. The supply estimate is 3.1 fJ above the
bench. While CLK rises, the supply takes back 5.65 fC (10.2 fJ), which the
estimate leaves out, as it leaves out any current that flows from VDD through
both latch pairs while the decision settles. The two were not separated
further.

6 Delay estimate
================

The decision delay is measured from CLK rising through VDD/2. The estimate
at tt is compared in the following table with
``signoff sim signoff/sense_amp.toml transient --corner tt``. The bench
column of the phase rows comes from the transient probe (section 4), where
the integration ends when the piece dp reaches VDD − V\ :sub:`TN`, and the
common-mode phase when the mean of the outputs reaches
VDD − ∣V\ :sub:`TP`\ ∣.

==================================  ========  ========  =====
phase                               estimate  bench     ratio
==================================  ========  ========  =====
clock edge and integration          87.2 ps   89.9 ps   0.97
common-mode discharge               166.0 ps  165.6 ps  1.00
regeneration to VDD/2               36.1 ps   57.0 ps   0.63
decision delay                      289.3 ps  312.4 ps  0.93
reset by the switch                 265.5 ps
series resistance                   29.0 ps
reset delay                         294.5 ps  326.8 ps  0.90
==================================  ========  ========  =====

The first two phases lie close to their estimates, and the shortfall of the
decision estimate lies in the regeneration. When the common-mode phase ends
the outputs differ by 119 mV, close to the 122 mV estimated, and the split
grows to 229 mV by the time OUTN crosses VDD/2. That growth has a time
constant of 87 ps, against the 54 ps of C\ :sub:`out` / g\ :sub:`m,n`. OUTP
does not hold, as the estimate assumes, but falls from 1.198 to 1.129 V in
that time. The cause of the slower growth was not isolated further.

With every resistor of the extraction at 1 mΩ, the transient probe decides
in 277.2 ps and resets in 292.3 ps, so the wiring resistance adds 35.2 ps to
the decision and 34.5 ps to the reset. It adds 6.4 ps to the integration,
22.7 ps to the common-mode phase and 6.2 ps to the regeneration. The estimate
carries the resistance of the decision through the tail currents of the rc
column, 38.0 ps in all, of which 31.9 ps fall in the common-mode phase and
0.8 ps in the regeneration. The same arithmetic on the shorted column alone
gives 251.3 ps against 277.2 ps (0.91). The reset estimate carries the
resistance in its series term, 29.0 ps against the 34.5 ps that it adds in
the bench. Without that term the reset estimate is 0.91 of the bench with the
resistors shorted (265.5 against 292.3 ps). It leaves out the clock edge and
the charge that the falling clock couples into the outputs.

7 Figures
=========

The figures are measured by two benches. The transient bench runs one
compare and reset cycle with INP at VDD and INN 20 mV below it, 100 ps clock
edges and 10 fF on each output. It measures the decision and reset delays on
OUTN, so a wrong decision leaves those measures without a value and the run
fails. The alternating bench runs eight decisions at a 2 ns period with the
split changing sign every cycle. It prints the slowest of the eight decision
delays and the count of cycles in which the output difference, sampled late
in the high phase, is not at least VDD/2 in the expected direction. The
figures hold for inputs precharged to VDD, with the higher input at VDD.

The limits are a decision delay, reset delay and slowest alternating
decision of at most 1 ns, an energy of at most 250 fJ, and no wrong
decision, at every corner. These figures are taken without mismatch. The
limits bind the figures of the extracted netlist, which sign-off extracts
with resistance and capacitance.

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
tt       0.312 ns  0.327 ns  190.7 fJ  32.3 fJ  0.312 ns  0
ss_hot   0.504 ns  0.400 ns  156.4 fJ  26.2 fJ  0.504 ns  0
ff_cold  0.206 ns  0.274 ns  229.3 fJ  39.4 fJ  0.206 ns  0
=======  ========  ========  ========  =======  ========  =====

The energy at ff_cold leaves 20.7 fJ below its limit, and the delays leave
half of theirs. The figures changed twice since the drawing of section 2
was first signed off, and the changes are listed in the following table at
the corner of each limit. The first column is the capacitance-only
extraction with the dummies tied to TAIL, the second the extraction with
resistance of that drawing, and the third today's drawing with the dummies
tied to VSS. The first and third columns are ``signoff run`` at those
drawings, and the second is ``signoff sim`` of the transient bench on the
first drawing with ``parasitics = "rc"``.

==================  ==========  ==============  ===========
figure              c, TAIL     rc, TAIL        rc, VSS
==================  ==========  ==============  ===========
decision (ss_hot)   0.484 ns    0.511 ns        0.504 ns
reset (ss_hot)      0.371 ns    0.401 ns        0.400 ns
energy (ff_cold)    238.2 fJ    232.3 fJ        229.3 fJ
==================  ==========  ==============  ===========

Resistance lengthens both delays, mostly through the contacts of the
fingers (section 8). It lowers the energy because, with resistance, Magic
books no diffusion on the second terminal of a device whose drain and source
are both TAIL, where the capacitance-only extraction booked the whole TAIL
diffusion there once more. Tying the outer diffusion of the dummies to VSS
takes 0.5 fF of wiring and 0.15 µm\ :sup:`2` of junction off TAIL, which
moves the decision delay by −1.5% and the energy by −1.3% at every corner.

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
tt       0.201 ns  0.227 ns  129.7 fJ  17.2 fJ  0.201 ns  0
ss_hot   0.332 ns  0.283 ns  107.0 fJ  14.0 fJ  0.332 ns  0
ff_cold  0.129 ns  0.187 ns  155.0 fJ  21.1 fJ  0.129 ns  0
=======  ========  ========  ========  =======  ========  =====

8 Sizing netlist
================

The sizer simulates the sizing netlist, which ``madlatch build`` writes for
any design file as ``build/sizing/sa_latch.spice``. It holds the schematic's
fingers with their junctions, the contact resistance of every source and
drain column, the poly gate straps, a route resistance for each group of
terminals and the wiring capacitance between every pair of nets. The view of
the committed sizes is kept as ``netlist/sa_latch.sizing.spice``.

Each finger owns the diffusion on either side of its gate. A region between
two gates is split evenly between them, and a region at the end of a
diffusion segment belongs to its one gate. The perimeter counts all four
edges of the region, gate edges included. This is how Magic books the
diffusion of the drawn fingers, and the extraction of the committed layout
gives every finger the same values as the schematic, the end dummies
included now that no device has drain and source on one net. An end region
of a 1.0 µm input finger is 0.285 µm long, so it gives 0.285 µm\ :sup:`2`
and 2.57 µm, and a shared region of 0.280 µm gives each of its fingers
0.14 µm\ :sup:`2` and 1.28 µm.

The resistance is built in three parts, and the nodes of the sizing netlist
are named as Magic names the pieces of a net (NET__piece), so that the same
readers serve both netlists.

1. Contacts. Each drawn source or drain column is a node, which the fingers
   beside it share. Its resistance to its row's group node is that of its
   licon cuts on the diffusion and its mcon cuts in parallel, and of the
   diffusion between the licons and each gate edge beside it, with the
   resistance per cut and per square of the nominal extraction style of
   Magic's sky130A tech file (185 Ω per n-diffusion cut, 585 Ω per
   p-diffusion cut, 9.3 Ω per mcon, 120 and 197 Ω per square). A 0.84 µm
   reset switch column holds two licons and comes to 310 Ω, and a 0.42 µm
   column holds one.
2. Gate straps. Each drawn poly strap is a ladder of 48.2 Ω per square
   between its contact pads and the gates that it joins, in the order in
   which they are drawn. A pad adds a poly contact and an mcon (161.3 Ω), and
   each gate hangs from the strap by the 340 nm of poly between the strap and
   the diffusion.
3. Routes. The rest of the wiring, mostly metal, is one resistance for each
   group of terminals: a port, or the diffusion or the gates of one net in
   one row. It is fitted to the extraction of the committed layout. The
   pieces of each group are joined, each net's extracted network is reduced
   to the effective resistance between every two of its groups, the drawn
   contacts and straps of both are taken off, and a star is fitted to the
   rest by least squares. The fitted routes of the committed layout lie
   between 0 and 171 Ω, and each is averaged with its mirror image.

The extraction with resistance splits each net into many pieces. Lumping
them loses little at the committed sizes. Reduced on its own network to a
star of one resistance per device group (the drain and source, or the gates,
of the fingers of one device, and each port), the committed extraction moves
by at most 1.3% (the decision delay at ff_cold) and ``smallest`` by at most
0.6% (``python3 probes/groups.py --design designs/sense_amp.toml --design
tests/cases/size_corners/smallest.toml --design
tests/cases/size_corners/many_narrow.toml``).

The capacitance comes from the same extraction. ``netlist/sa_latch.wiring.toml``,
which ``make wiring`` writes, holds every capacitance between two nets and the
fitted routes, with the length of drawn wire of each net at those sizes,
summed over its met1, met2 and met3 shapes and its poly and li1 outside the
diffusion. For other sizes each capacitance is scaled by the ratio of drawn
wire length, the geometric mean of the two ratios for a pair of signal nets,
the ratio of the signal net for a pair with a supply, and 1 between the
supplies. Each capacitance is then averaged with its mirror image, so the
sizing netlist has no offset from wiring. ``make test`` extracts the
committed sizes again, and sign-off compares the result with the committed
wiring file, so a new point is committed together with its own wiring
(``make views`` refreshes both).

The routes are not scaled. Four ways of carrying them to other sizes were
compared with the extraction at the size corners, and the spread of the
difference over tt, ss_hot and ff_cold is listed in the following table for
the decision and reset delays. In the first way the routes held the whole
resistance beyond the contacts, gate straps included, and were scaled with
the wire length of their net as the capacitances are. The second drew the
gate straps and scaled the rest. The third drew the gate straps and kept the
rest as fitted, which is the sizing netlist of today. The fourth added to
each gate a third of the poly resistance across its channel. Each column is
one run of ``python3 scripts/agreement.py figures`` with the sizing netlist
of that way.

================  ===========  ==================  ==================  ==================  ==================
sizing            figure       scaled              straps, scaled      straps              straps, channel
================  ===========  ==================  ==================  ==================  ==================
smallest          decision     −0.3 to +0.9%       −0.2 to +1.0%       −0.1 to +1.0%       −0.1 to +1.0%
smallest          reset        −1.1 to −0.8%       −1.1 to −0.8%       −1.1 to −0.8%       −1.1 to −0.8%
uneven            decision     +7.0 to +16.1%      +4.3 to +11.9%      +0.6 to +4.0%       +0.4 to +3.8%
uneven            reset        +6.8 to +15.6%      +3.9 to +8.8%       +2.8 to +4.9%       +2.4 to +4.2%
many_narrow       decision     +59.3 to +67.7%     +50.0 to +53.2%     +14.4 to +20.1%     +13.9 to +19.7%
many_narrow       reset        +25.0 to +25.8%     +9.6 to +10.6%      −1.8 to −0.3%       −2.2 to −0.7%
wide_short        decision     −10.3 to −8.6%      −12.2 to −10.3%     −17.5 to −14.1%     −14.4 to −10.9%
wide_short        reset        −17.4 to −14.8%     −21.5 to −18.0%     −22.4 to −18.5%     −20.2 to −16.8%
================  ===========  ==================  ==================  ==================  ==================

Scaled with the wire length of their net, the routes of ``many_narrow``
came out up to eight times the values that its own extraction gives,
because a longer row also adds parallel paths. Fitted on each size corner's
own extraction (``signoff extract`` of the corner as a variant, then
``madlatch wiring --design`` with its design file), the routes of ``uneven``, ``many_narrow`` and
``tail_wide_long`` stay within a few tens of ohms of the committed ones,
while the routes of ``wide_short`` rise two to five times, for example from
27 to 82 Ω on the pfet diffusion of OUTN and from 470 to 1257 Ω on the nfet
latch gates. The fourth way closed less than a fifth of the ``wide_short``
gap and was not kept.

The sizing netlist is compared with the extracted netlist in the following
table. Each entry gives the extracted figure and the difference of the
sizing netlist from it. The table was produced by ``make agreement``, which
runs ``python3 scripts/agreement.py figures`` with the design files of its
first column (``designs/sense_amp.toml`` for committed,
``tests/cases/agreement/wide_input_latch.toml`` with 1.5 µm input and
0.9 µm latch fingers, and files of ``tests/cases/size_corners``) and with
the committed wiring file, which none of the other sizings refreshes. The
same run writes the table as ``netlist/sa_latch.agreement.csv``, from which
the sizer takes its guard bands, and fails when it differs from the
committed file (``make agreement-table`` refreshes it).

================  =======  =================  =================  =================  =================
sizing            corner   decision           reset              energy             clock share
================  =======  =================  =================  =================  =================
committed         tt       0.312 ns +0.01%    0.327 ns −1.52%    190.7 fJ −0.05%    32.3 fJ +0.00%
committed         ss_hot   0.504 ns +0.04%    0.400 ns −1.30%    156.4 fJ −0.04%    26.2 fJ +0.00%
committed         ff_cold  0.206 ns +0.06%    0.274 ns −1.67%    229.3 fJ −0.05%    39.4 fJ +0.02%
wide_input_latch  tt       0.303 ns +0.81%    0.363 ns −0.88%    218.4 fJ +0.27%    32.9 fJ +0.00%
wide_input_latch  ss_hot   0.491 ns +0.71%    0.445 ns −0.72%    180.4 fJ +0.26%    26.6 fJ +0.00%
wide_input_latch  ff_cold  0.203 ns +0.99%    0.305 ns −0.96%    260.8 fJ +0.32%    40.0 fJ +0.02%
smallest          tt       0.462 ns +0.33%    0.522 ns −0.92%    146.1 fJ −0.27%    24.3 fJ −0.71%
smallest          ss_hot   0.854 ns +1.01%    0.681 ns −0.78%    116.7 fJ −0.33%    19.5 fJ −0.72%
smallest          ff_cold  0.284 ns −0.14%    0.402 ns −1.10%    179.0 fJ −0.31%    29.7 fJ −0.69%
uneven            tt       0.484 ns +1.86%    1.341 ns +3.90%    1366 fJ −1.05%     502.1 fJ −2.53%
uneven            ss_hot   0.779 ns +0.57%    1.639 ns +2.84%    1073 fJ −1.83%     410.6 fJ −2.53%
uneven            ff_cold  0.327 ns +4.05%    1.045 ns +4.93%    1696 fJ −0.29%     616.2 fJ −2.48%
many_narrow       tt       0.258 ns +14.54%   0.374 ns −1.24%    1722 fJ −2.49%     349.3 fJ +9.95%
many_narrow       ss_hot   0.371 ns +20.10%   0.415 ns −0.26%    1218 fJ +0.64%     280.9 fJ +9.96%
many_narrow       ff_cold  0.214 ns +14.43%   0.330 ns −1.78%    2538 fJ −6.01%     430.2 fJ +9.77%
wide_short        tt       0.151 ns −15.55%   0.201 ns −20.43%   660.4 fJ −2.97%    146.1 fJ −1.32%
wide_short        ss_hot   0.214 ns −14.13%   0.233 ns −18.52%   547.9 fJ −2.67%    118.0 fJ −1.33%
wide_short        ff_cold  0.102 ns −17.53%   0.171 ns −22.39%   797.2 fJ −3.57%    178.9 fJ −1.30%
================  =======  =================  =================  =================  =================

Every figure of the committed sizes, ``wide_input_latch``, ``smallest`` (one
licon per finger, where contact resistance is largest) and ``uneven`` lies
within 5% of the extraction, the reset delay of the committed sizes 1.3 to
1.7% short of it. The misses are listed in
``tests/cases/agreement/misses.txt``, which the gate of ``make test`` reads:
a miss that is not listed fails it, and so does a listed miss that no longer
occurs. They are the following.

- ``many_narrow`` (32 fingers of 0.42 µm in every group) decides 14 to 20%
  late, and at ff_cold its energy is 6.0% low. Its rows are about 15 µm
  long on each side of their gate contact, and the extraction spreads their
  wiring over many pieces that a route per group does not follow. The same
  run of ``probes/groups.py`` reduces its own extraction to one resistance
  per device group, and that decides 21 to 36% late and takes 18 to 40%
  less energy, so the miss lies in lumping each group and not only in
  carrying the routes over. Drawing the gate straps recovers part of it.
  Its clock share is 9.8 to 10.0% high
  because the scaled wiring capacitance of CLK is about 20% above its
  extraction there.
- ``wide_short`` (every group at 5 µm fingers) decides 14 to 18% early and
  resets 19 to 22% early, because its own routes are two to five times the
  committed ones and the routes are not scaled.

``largest`` (32 fingers of 5 µm and 1 µm length in every group) is not in
the table, because on its extraction with resistance the outputs have not
moved from VDD by the end of the bench at any corner. Its clock reaches
about 5 pF of gate through poly straps, which take longer than the clock
period, while the capacitance-only extraction decided in 0.72 ns at tt. The
same holds for ``tail_wide_long`` at ss_hot, where the sizing netlist finds
no reset within the bench. Neither is a point that the sizer can choose,
because both miss the delay rows by far.

The reset delay that resistance adds is checked once more against an
estimate from the extraction. ``python3 scripts/agreement.py elmore``, run
by ``make test`` at tt on the committed sizes, sums the effective
resistances of the extracted network from VDD to the source of the OUTN
reset switch (358.1 Ω) and from its drain to OUTN (365.4 Ω), measures the
capacitance that the switch charges on OUTN by AC runs at 1 GHz with CLK low
(22.45 fF with the 10 fF load), and takes ln(10) R C = 37.4 ps. With every
resistor set to 1 mΩ the reset delay falls by 34.5 ps on the extraction and
by 29.7 ps on the sizing netlist, 0.92 and 0.79 of the estimate, and the
check fails outside 0.67 to 1.5, which a resistance off by a factor of 2
leaves.

The wiring itself follows the sizes less closely than the figures do,
because at large sizes the devices hold most of the capacitance, so the
figures alone would hide a poor wiring model there. The total
wiring capacitance of each signal net in the sizing netlist was compared
with the extraction at every design file of ``tests/cases/size_corners`` and
at ``wide_input_latch`` (``python3 scripts/agreement.py wiring``).
On the extraction with resistance, at ``wide_input_latch``, ``smallest``,
``input_018``, ``tail_4x020`` and ``tail_6x030``, which stay close to the
committed sizes, every net lies within 6.6%. At the corners that change the
width and count of several groups at once the length scaling misses by up
to −63% (CLK of ``tail_wide_long``, 12.5 against 33.7 fF, and −60% on CLK
of ``largest``) and +165% (TAIL of ``nfet_latch_wide``, 15.8 against
6.0 fF), because the coupling between two nets follows the distance over
which they run side by side, which the drawn length of each net alone does
not give (design review, row W17). A chosen point is therefore extracted
again before it is committed, and its own wiring then serves the next
sizing run.

The junctions are held against the extraction at every size corner. Each
``corner-NAME`` target of ``make test`` extracts the drawing and runs
``madlatch junctions``, which fails unless the extraction has one device per
finger and, on every net and flavour, the total drain and source area and
perimeter that the sizing netlist books, within 0.5%.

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
offset sigma of 14.4 mV. The latch pairs add to it, and the committed
latch misses the 12 mV row. The offset sizing must enlarge the input pair.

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

Noise is not sized for yet, and the committed latch misses the 300 µV row.
The noise row needs 12 to 14 fF on DP and DN beyond the outputs (Design
review of the architecture, section 2). The extracted DP and DN hold 5.61 fF
of wiring each (section 3), and DP loads the integration with 7.69 fF in all
(section 4).

The energy at ff_cold of the extracted latch, 229.3 fJ, leaves 20.7 fJ below
its 250 fJ limit (section 2). A larger input pair for offset, or more
capacitance on DP and DN for noise, must find its energy elsewhere, because
wider input and latch fingers alone take the extracted latch to 264.5 fJ at
ff_cold (section 2).
