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

Two dummy nfets with their gate at VSS and both terminals on the tail node
are placed at the ends of the input row, so every input finger sees the same
neighbours.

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
group has no sides.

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
10.830 µm by 14.435 µm (156.3 µm\ :sup:`2`). Every finger is one instance in
the schematic netlist, so the simulated devices are the drawn ones.

Energy at ff_cold is the binding row of this first cut. The extracted layout
adds 30.9 fF of wiring capacitance and the drain and source junctions, which
the schematic lacks, and together they raise the energy at ff_cold from
143.3 fJ on the schematic to 244.1 fJ (section 7). The input fingers are
therefore kept at 1.0 µm and the latch devices at 0.6 µm. With 1.5 µm input
fingers and 1.0 µm fingers in both latch pairs, and the other sizes as above,
the extracted latch takes 284.8 fJ at ff_cold
(``signoff sim signoff/sense_amp.toml transient --corner ff_cold`` after
``madlatch build`` and ``signoff extract`` with those sizes).

The reset switches are 0.84 µm wide because a narrower switch leaves part of
the last decision on the outputs. With 0.6 µm switches the extracted latch at
ss_hot resets in 0.475 ns, and at the end of each 1 ns reset phase of the
alternating bench the outputs still differ by 8 mV towards the previous
decision. The 0.84 µm switches cut that residue to 0.9 mV and the reset delay
to 0.351 ns, for 12 fJ more at ff_cold. The alternating bench decides every
cycle right with either width on the committed layout. These figures come
from the transient and alternating benches at ss_hot and ff_cold on the
extracted latch with the reset width changed as stated, and the residue is
read from the waveform of the alternating deck at ss_hot just before each
rising clock edge.

Offset and noise are not sized for yet (section 8).

3 Layout
========

The cell is built from four device rows between two tap rails, from bottom to
top as follows.

1. A substrate tap under a VSS rail on met1.
2. The tail row. Its two fingers share the TAIL region at the centre and
   have VSS at both ends.
3. The input row, with a dummy at each end and the input fingers
   interdigitated as AABB|AABB (A for INP, B for INN). The row is drawn
   point-symmetric, so the INP gate strap runs above the row and the INN
   strap below it. DP is wired above the row and DN below, so each crosses
   the strap of its own input.
4. The nfet latch row, mirrored about the centre line.
5. The pfet row with the latch pair and the four reset switches, mirrored
   like the nfet latch row, under an n-well that reaches the top tap.
6. An n-well tap under a VDD rail on met1.

In both latch rows the cross-coupled gates are contacted at the centre and
crossed to the other half on met2 and met3. Nets run between rows on met2
lanes, which are half-width on the latch rows so that each half carries its
own nets. Met3 trunks stand at both row ends and join the lanes of one net.
Each trunk spans the heights of its mirror too, so a pair of trunks loads its
two nets alike. CLK, INP, INN, OUTP and OUTN are ports on met3 trunks, and
VDD and VSS are ports on the met1 rails, which also tie the well and the
substrate.

The netlist that ``signoff extract signoff/sense_amp.toml sa_latch`` writes
holds 30.9 fF of wiring capacitance between nets. The wiring of each net,
summed over every other net, is listed in the following table.

====  =============  ====  =============
net   wiring         net   wiring
====  =============  ====  =============
DP    5.62 fF        DN    5.67 fF
OUTP  4.43 fF        OUTN  4.47 fF
INP   1.80 fF        INN   1.79 fF
TAIL  5.59 fF        CLK   7.09 fF
VDD   10.39 fF       VSS   14.90 fF
====  =============  ====  =============

DP and DN differ by 0.04 fF (0.8%), and so do OUTP and OUTN (0.9%).

The systematic offset of the extracted latch was measured with a probe run,
which is not a product bench. The probe is a copy of the tt deck that
``signoff sim signoff/sense_amp.toml transient --corner tt`` runs, with the
same models and extracted cell, INN at VDD and INP at VDD + s. Each value of s
is one compare cycle from the reset state, and the sign of OUTP − OUTN
1.15 ns after CLK rises gives the decision. The split s is bisected from
±60 mV to a bracket narrower than 0.1 mV, with no noise sources and no
mismatch. At tt the decision changes between s = 2.75 mV and s = 2.81 mV, so
the extracted latch needs INP 2.8 mV above INN to make OUTN fall. A tighter
tolerance (reltol = 1e-4) gives the same bracket. The same probe gives
2.4 mV at ss_hot and 2.6 mV at ff_cold, and −0.03 mV at tt with the wiring
capacitors removed, so the offset comes from the wiring (section 8).

4 Hand calculation
==================

The estimates below serve as the second method for the delay and energy
figures. The values used are listed in the following table.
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
input threshold                        0.87 V   same bias
TAIL before CLK rises                  1.43 V   operating point of the transient bench
C\ :sub:`TAIL`                         15.6 fF  TAIL from 1.40 to 0.95 V, CLK, DP, DN, outputs at VDD
C\ :sub:`DP` during integration        7.67 fF  DP and DN together from VDD to 1.0 V
clock coupling into DP                 0.86 fF  CLK from VSS to VDD, DP held at VDD
nfet latch threshold V\ :sub:`TN`      0.89 V   source at 0.91 V, where VDD − V\ :sub:`S` = V\ :sub:`TN`
pfet latch threshold ∣V\ :sub:`TP`\ ∣  0.66 V   source at VDD, outputs at 1.2 V
I\ :sub:`T` in the common-mode phase   321 µA   DP and DN at 0.5 V, outputs at 1.5 V
C\ :sub:`out`, outputs together        15.8 fF  outputs at 1.47 V, DP and DN at 0.5 V
C\ :sub:`DP`, common-mode phase        17.1 fF  DP and DN together at 0.5 V, TAIL free
C\ :sub:`out`, outputs in antiphase    20.0 fF  outputs at 1.2 V, DP and DN at 0.2 V
nfet latch g\ :sub:`m`, one side       0.40 mS  same bias
C\ :sub:`out` in reset                 16.3 fF  average over 0 to 1.62 V, CLK low, DP, DN, TAIL with OUTN
=====================================  =======  ========================================================

Every output capacitance includes the 10 fF load. The tail current during
the clock edge comes from a DC sweep of CLK at the bias of the first row. The
reset switch current comes from a DC sweep of the drain of one 0.84 µm switch
with the junction areas of the extraction.

4.1 Integration
---------------

Before the input pair conducts, the tail must pull TAIL from 1.43 V to
VDD less the input threshold (0.93 V). The rising clock also couples
0.86 fF × 1.8 V = 1.56 fC into each of DP and DN through the reset switches,
which the tail must remove as well. DP and DN must then fall by V\ :sub:`TN`
before the nfet latch conducts. The tail therefore delivers

  Q = 15.6 fF · 0.50 V + 2 · (7.67 fF · 0.89 V + 1.56 fC) = 24.6 fC.

During the 100 ps clock edge the tail delivers 10.0 fC, found by integrating
the DC sweep of I\ :sub:`T` against CLK over the linear edge. The remaining
14.5 fC takes 38 ps at 379 µA, so integration ends 88 ps after CLK passes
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

  t\ :sub:`cm` = (C\ :sub:`out` + C\ :sub:`DP`) · ∣V\ :sub:`TP`\ ∣ / (I\ :sub:`T`/2) = (15.8 fF + 17.1 fF) · 0.66 V / 160 µA = 136 ps.

In a waveform probe of the transient bench at tt the losing output falls no
lower than 1.07 V.

4.3 Regeneration
----------------

The nfet latch sets the regeneration time constant, because the pfet latch is
still nearly off with the outputs at 1.2 V (its g\ :sub:`m` there is 2.6 µS).

  τ = C\ :sub:`out` / g\ :sub:`m,n` = 20.0 fF / 0.40 mS = 50 ps

The falling output must go from VDD − ∣V\ :sub:`TP`\ ∣ = 1.14 V to VDD/2 while
the other holds, so the split must grow from 127 mV to 239 mV. This takes
τ · ln(239 mV / 127 mV) = 32 ps.

4.4 Reset
---------

A reset switch with its gate at VSS delivers 157 µA into an output at 0 V,
122 µA at 0.9 V and 38 µA at 1.62 V. The integral of dV/I from 0 to 1.62 V is
15.4 kΩ. With the reset capacitance taken at each voltage, the time to bring
the discharged output to 90% of VDD is 0.249 ns at tt, close to
16.3 fF × 15.4 kΩ.

5 Energy
========

The supply delivers, once per cycle, the charge that the reset switches put
back on the discharged nodes, and the charge that the pfet latch returns to
the losing output. The contributions at tt are listed in the following table.
Each capacitance is the average of the AC values over the swing of its node.
OUTN, DP, DN and TAIL rise together in the reset phase, so they are driven
together in the AC run (TAIL at 0.633 of their amplitude, its share of the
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
falling output (OUTN, with the 10 fF load)  13.23 fF  3.01 fF   16.24 fF  1.80 V  52.6 fJ
losing output (OUTP, dips to 1.07 V)        13.75 fF  4.43 fF   18.18 fF  0.73 V  23.9 fJ
DP                                          5.30 fF   2.97 fF   8.27 fF   1.80 V  26.8 fJ
DN                                          4.60 fF   4.29 fF   8.89 fF   1.80 V  28.8 fJ
TAIL                                        14.26 fF  −0.03 fF  14.23 fF  1.14 V  29.2 fJ
supply share                                                                      161.3 fJ
==========================================  ========  ========  ========  ======  ========

DN carries more wiring than DP in this count because its 1.35 fF to OUTP acts
in full while OUTP stays high, whereas DP and OUTN rise together. The wiring of
TAIL goes mostly to DP and DN, which rise further than TAIL, so it takes
slightly less charge than it would to a fixed net.

The clock drives the gates of the tail switch and the four reset switches.
An AC run at CLK, swept from VSS to VDD with the other nodes at their reset
voltages and the wiring capacitors removed, gives an average gate
capacitance of 4.83 fF. The extracted CLK wiring adds 7.09 fF, so the clock
share is 11.92 fF × VDD\ :sup:`2` = 38.6 fJ.

The estimate is compared in the following table with
``signoff sim signoff/sense_amp.toml transient --corner tt``, whose supply
share is energy_fj less clock_fj.

=======  ========  ========  =====
share    estimate  bench     ratio
=======  ========  ========  =====
supply   161.3 fJ  160.1 fJ  1.01
clock    38.6 fJ   44.0 fJ   0.88
total    199.9 fJ  204.0 fJ  0.98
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
clock edge and integration          88 ps
common-mode discharge               136 ps
regeneration to VDD/2               32 ps
decision delay                      256 ps    286 ps    0.90
reset delay                         0.249 ns  0.283 ns  0.88
==================================  ========  ========  =====

A probe run of the same deck that writes the waveforms shows the first two
phases close to their estimates. DP reaches VDD − V\ :sub:`TN` 90 ps after
the clock crossing, and the mean of the outputs reaches VDD − ∣V\ :sub:`TP`\ ∣
137 ps later. At that moment the outputs differ by 81 mV rather than 127 mV,
and regeneration takes 58 ps, which is where the estimate falls short. The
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
tt       0.286 ns  0.283 ns  204.0 fJ  44.0 fJ  0.286 ns  0
ss_hot   0.483 ns  0.351 ns  168.2 fJ  35.6 fJ  0.483 ns  0
ff_cold  0.179 ns  0.235 ns  244.1 fJ  53.5 fJ  0.179 ns  0
=======  ========  ========  ========  =======  ========  =====

The energy at ff_cold leaves 5.9 fJ below its limit, and the delays leave more
than half of theirs.

The schematic figures are listed in the following table for comparison. Each
figure was produced by
``signoff sim signoff/sense_amp.toml BENCH --corner CORNER --schematic``,
with BENCH the bench that prints it (transient for the first four columns,
alternating for the last two) and CORNER the corner of its row. The schematic
has no wiring and no junction capacitance, because its netlist gives no
drain and source areas.

=======  ========  ========  ========  =======  ========  =====
corner   decision  reset     energy    clock    slowest   wrong
=======  ========  ========  ========  =======  ========  =====
tt       0.187 ns  0.212 ns  117.8 fJ  17.2 fJ  0.187 ns  0
ss_hot   0.306 ns  0.261 ns  95.6 fJ   14.0 fJ  0.306 ns  0
ff_cold  0.121 ns  0.176 ns  143.3 fJ  21.1 fJ  0.121 ns  0
=======  ========  ========  ========  =======  ========  =====

8 Open points
=============

Offset is not sized for yet. The sky130A models give each nfet_01v8 instance
a threshold shift of ``sw_mm_vth0`` · N(0, 1) / √(l · w · mult), scaled by the
size factor (0.008 · 8/l + 0.992) · (0.035 · 7/w + 0.965) ·
(0.001 · 56/(w · l) + 0.999), with l and w in µm and ``sw_mm_vth0`` = 3.356 mV·µm
for nfet_01v8. The term is written once in the nfet_01v8 subcircuit, so the
bin that covers w = 1.0 µm and l = 0.15 µm takes the same term as every other
bin. Evaluated by hand for one 1.0/0.15 µm finger it gives a sigma of
3.356 mV / √0.15 × 1.419 × 1.210 × 1.372 = 8.67 mV × 2.356 = 20.4 mV. An ngspice operating point of 400
such fingers with mismatch switched on gives a sample sigma of 21.8 mV,
within two standard errors of that value. Four fingers per side give 10.2 mV,
and the pair alone has an offset sigma of 14.4 mV. The latch pairs add to it,
so the offset sigma is expected above the 12 mV row, and the offset sizing
must enlarge the input pair. The energy it adds must be found elsewhere,
because ff_cold leaves 5.9 fJ.

Noise is not sized for yet. The noise row needs 12 to 14 fF on DP and DN
beyond the outputs (Design review of the architecture, section 2). The
extracted DP and DN hold 5.6 fF and 5.7 fF of wiring, and DP loads the
integration with 7.67 fF in all (section 4).

The wiring of the two halves still differs. DP and DN differ by 0.04 fF, but
single couplings differ more, and the probe of section 3 finds a systematic
offset of 2.8 mV at tt. The probe was repeated with one mirrored pair of
wiring capacitors set to its mean at a time. The pairs that move the offset
most are listed in the following table with the offset that remains.

========================  =========  =========  ============
wiring pair               OUTP side  OUTN side  offset after
========================  =========  =========  ============
OUTP–TAIL, OUTN–TAIL      0.101 fF   0.053 fF   −0.21 mV
OUTP–VDD, OUTN–VDD        1.097 fF   1.145 fF   1.26 mV
OUTP–DP, OUTN–DN          0.055 fF   0.069 fF   4.31 mV
========================  =========  =========  ============

The coupling of the outputs to TAIL, which falls by 1.4 V as CLK rises,
accounts for most of the offset. The systematic offset shifts the mean of the
offset samples and does not enter their sigma, but it takes from the bit line
split that the array must provide at sense enable.
