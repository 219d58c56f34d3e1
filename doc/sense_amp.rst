==================================
sa_latch StrongARM sense amplifier
==================================

1 Description
=============

``sa_latch`` is a clocked StrongARM latch for the bit lines of a SKY130 SRAM
column. It is built from nfet_01v8 and pfet_01v8 devices of sky130A and runs
from a 1.8 V supply. Every device is drawn as separate fingers, and the
schematic netlist carries one instance per finger.

While CLK is low the tail switch is off and four pfet reset switches hold
OUTP, OUTN and the internal nodes DP and DN at VDD. When CLK rises the tail
switch turns on and the input pair discharges DP and DN, the side with the
higher gate voltage faster. Once DP or DN has fallen by about one threshold
the nfet latch pair conducts and the outputs discharge. The cross-coupled
nfet and pfet pairs then regenerate the difference until one output is at
VSS and the other is back at VDD. INP above INN makes OUTN fall. When CLK
falls the reset switches recharge every node for the next decision.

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
totals are per side of a pair or per reset switch.

========================  ============  =======  ===========
device group              finger width  fingers  total width
========================  ============  =======  ===========
tail switch               0.50 µm       2        1.0 µm
input pair (per side)     1.50 µm       2        3.0 µm
input dummies             1.50 µm       2        3.0 µm
nfet latch (per side)     1.00 µm       2        2.0 µm
pfet latch (per side)     1.00 µm       1        1.0 µm
reset switch (each of 4)  0.60 µm       1        0.6 µm
========================  ============  =======  ===========

The cell has 18 fingers in all.

This first cut is sized for delay and energy only. The models' own mismatch
expression gives each 1.5/0.15 µm input finger a threshold sigma of 14.1 mV,
so the input pair alone has an offset sigma of about 14 mV, above the 12 mV
row. DP and DN hold about 3.6 fF each in the schematic, well short of the 12
to 14 fF that the noise row needs (Design review of the architecture, section
2). The sizing run must enlarge both, and the energy will rise with them.

3 Hand calculation
==================

Energy, not delay, limits the first cut. The decision at ss_hot takes about a
third of its 1 ns limit, while the node capacitances set the energy at
ff_cold. Every device was therefore kept small, and the sizes were settled by
ngspice runs at tt, ss_hot and ff_cold with 2 fF of wiring on every internal
node and output. The estimates below explain those sizes and serve as the
second method for the delay and energy figures.

The values used are listed in the following table. They come from ngspice
operating point, DC and AC analyses of the schematic devices at tt, 27 °C and
1.80 V, with the stated node voltages forced.

=================================  =======  ==========================================
quantity                           value    bias
=================================  =======  ==========================================
tail current I\ :sub:`T`           377 µA   CLK, DP and DN at VDD, INN 20 mV below INP
input g\ :sub:`m`, one side        1.16 mS  same bias
C\ :sub:`DP` during integration    1.95 fF  DP at 1.55 V, outputs at VDD
nfet latch threshold V\ :sub:`TN`  0.90 V   source at 1.0 V
pfet latch threshold V\ :sub:`TP`  −0.65 V  gate 0.7 V below source
C\ :sub:`out` in regeneration      14.4 fF  outputs at 1.35 V, DP and DN at 0.35 V
nfet latch g\ :sub:`m`, one side   0.68 mS  same bias
C\ :sub:`out` in reset             14.8 fF  average over 0 to VDD, CLK low
=================================  =======  ==========================================

Both output capacitances include the 10 fF load.

3.1 Integration
---------------

Each side of the input pair carries I\ :sub:`T`/2 = 188 µA. DP and DN must
fall by V\ :sub:`TN` before the nfet latch conducts, which takes

  t\ :sub:`int` = C\ :sub:`DP` · V\ :sub:`TN` / (I\ :sub:`T`/2) = 1.95 fF · 0.90 V / 188 µA = 9.3 ps.

Over that time the input difference of 20 mV builds a split of
g\ :sub:`m` · 20 mV · t\ :sub:`int` / C\ :sub:`DP` = 111 mV between DP and DN.
The input gain of the integration is therefore about 5.5. It is the
threshold times g\ :sub:`m`/I\ :sub:`D` of the input devices (6.2 per volt)
and depends only weakly on the tail current.

The outputs then discharge together until they are 0.65 V below VDD and the
pfet latch begins to conduct. With both C\ :sub:`out` and
C\ :sub:`DP` on each side, this common-mode phase takes

  t\ :sub:`cm` = (C\ :sub:`out` + C\ :sub:`DP`) · 0.65 V / (I\ :sub:`T`/2) = 56 ps.

The tail is kept at 1 µm because a stronger tail shortens this phase but
barely raises the split, so the outputs fall further before regeneration
separates them. With the 1 µm tail the losing output falls no lower than
1.13 V in the transient bench at tt, well above VDD/2.

3.2 Regeneration
----------------

The nfet latch sets the regeneration time constant, because the pfet latch is
still nearly off with the outputs at 1.35 V.

  τ = C\ :sub:`out` / g\ :sub:`m,n` = 14.4 fF / 0.68 mS = 21.3 ps

Growing the 111 mV split to VDD/2 takes τ · ln(0.9 V / 111 mV) = 45 ps. Two
nfet latch fingers per side keep τ near 20 ps with the 10 fF load. One pfet
latch finger per side is enough to restore the losing output, and a wider one
adds its capacitance to both outputs.

3.3 Reset
---------

A reset switch with its gate at VSS delivers 111 µA into an output at 0 V,
88 µA at 0.9 V and 26 µA at 1.62 V. The time to bring the discharged output
to 90% of VDD is C\ :sub:`out` ∫ dV/I from 0 to 1.62 V, which is
14.8 fF × 21.7 kΩ = 0.32 ns at tt. The 0.6 µm switch leaves the reset time at
ss_hot near 0.45 ns with the 2 fF wiring allowance, against the 1 ns limit.

4 Energy
========

The supply delivers, once per cycle, the charge that the reset switches put
back on the discharged nodes, and the charge that the pfet latch returns to
the losing output. The contributions at tt are listed in the following table.
Each capacitance is the average of the AC values over the swing of its node,
with CLK low and the other nodes at their reset voltages (DP follows OUTN).
The losing output takes the regeneration value of section 3.

==========================================  ===========  =======  =======  ======
node                                        capacitance  swing    charge   energy
==========================================  ===========  =======  =======  ======
falling output (OUTN, with the 10 fF load)  14.8 fF      1.80 V   26.6 fC  47.9 fJ
losing output (OUTP, dips to 1.13 V)        14.4 fF      0.67 V   9.7 fC   17.5 fJ
DP                                          3.6 fF       1.80 V   6.4 fC   11.6 fJ
DN                                          3.6 fF       1.80 V   6.4 fC   11.6 fJ
TAIL (reset at 1.44 V)                      7.1 fF       1.44 V   10.3 fC  18.5 fJ
supply total                                                      59.4 fC  107 fJ
==========================================  ===========  =======  =======  ======

The clock drives the gates of the tail switch and the four reset switches.
Their channel area is 0.51 µm\ :sup:`2`, which gives 4.19 fF with the oxide
capacitance of the models (8.3 fF/µm\ :sup:`2` for the nfet and 8.2 fF/µm\ :sup:`2`
for the pfet). The overlap capacitance adds 0.74 fF, so the clock load is
4.9 fF and its share is 4.9 fF × VDD\ :sup:`2` = 16.0 fJ.

The estimate is compared with the transient bench at tt in the following
table.

=======  ========  ========  =====
share    estimate  bench     ratio
=======  ========  ========  =====
supply   107 fJ    100.1 fJ  1.07
clock    16.0 fJ   13.6 fJ   1.18
total    123 fJ    113.7 fJ  1.08
=======  ========  ========  =====

The clock estimate is high because the gate charge only follows the full
oxide capacitance while the channel is inverted. The bench value counts the
charge that CLK delivers while it rises and stays high, which is what a CMOS
clock driver draws from its supply.

5 Delay estimate
================

The decision delay is measured from CLK rising through VDD/2. The clock still
rises for 50 ps after that point, and over the ramp the tail carries on
average 52% of its final current, which delays the integration by about
24 ps. The estimate at tt is compared with the transient bench in the
following table.

==============================  ========  ========  =====
phase                           estimate  bench     ratio
==============================  ========  ========  =====
clock ramp                      24 ps
integration                     9 ps
common-mode discharge           56 ps
regeneration to VDD/2           45 ps
decision delay                  134 ps    166 ps    0.81
reset delay                     0.32 ns   0.30 ns   1.07
==============================  ========  ========  =====

The estimate of the decision delay is low mainly because the tail current
falls as TAIL and DP drop and the input devices leave saturation, which
lengthens the common-mode phase.

6 Figures
=========

The figures are measured by two benches. The transient bench runs one
compare and reset cycle with INP at VDD and INN 20 mV below it, 100 ps clock
edges and 10 fF on each output. It measures the decision and reset delays on
OUTN, so a wrong decision leaves those measures without a value and the run
fails. The alternating bench runs eight decisions at a 2 ns period with the
split changing sign every cycle. It prints the slowest of the eight decision
delays and the count of cycles in which the output difference, sampled late
in the high phase, is not at least VDD/2 in the expected direction.

These are schematic-level figures. The specification binds the figures of
the extracted netlist, which ``signoff run signoff/sense_amp.toml`` produces.

The schematic figures at the three corners are listed in the following
table. Each figure was produced by
``signoff sim signoff/sense_amp.toml BENCH --corner CORNER --schematic``,
with BENCH the bench that prints it (transient for the first four columns,
alternating for the last two) and CORNER the corner of its row, on the
netlist that ``madlatch build`` writes from the sizes of section 2.

=======  ===========  ========  ==========  =========  ==========  =====
corner   decision     reset     energy      clock      slowest     wrong
=======  ===========  ========  ==========  =========  ==========  =====
tt       0.166 ns     0.300 ns  113.7 fJ    13.6 fJ    0.166 ns    0
ss_hot   0.276 ns     0.383 ns  92.9 fJ     11.0 fJ    0.276 ns    0
ff_cold  0.109 ns     0.231 ns  137.8 fJ    16.8 fJ    0.109 ns    0
=======  ===========  ========  ==========  =========  ==========  =====

The same commands were run on that netlist with a 2 fF capacitor added from
each of TAIL, DP, DN, OUTP and OUTN to VSS, as an allowance for wiring before
extraction. Those figures are listed in the following table.

=======  ===========  ========  ==========  =========  ==========  =====
corner   decision     reset     energy      clock      slowest     wrong
=======  ===========  ========  ==========  =========  ==========  =====
tt       0.194 ns     0.349 ns  137.9 fJ    13.6 fJ    0.194 ns    0
ss_hot   0.322 ns     0.444 ns  112.2 fJ    11.0 fJ    0.322 ns    0
ff_cold  0.128 ns     0.269 ns  167.4 fJ    16.8 fJ    0.128 ns    0
=======  ===========  ========  ==========  =========  ==========  =====

The limits are a decision and reset delay below 1 ns and an energy of at most
250 fJ at every corner. Note that the schematic has no junction capacitance,
because the netlist gives no drain and source areas, so the extracted energy
will be higher than these figures.
