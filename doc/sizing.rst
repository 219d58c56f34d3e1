========================
sa_latch sizer (NSGA-II)
========================

1 Description
=============

``madlatch size`` sizes the StrongARM latch ``sa_latch`` by a constrained
NSGA-II (Deb et al., 2002) that simulates every individual with ngspice on
the sizing netlist, which carries the drawn junctions, contacts and gate
straps and the extracted wiring. The run reads the committed sizes from ``designs/sense_amp.toml``,
which join the first generation, and the corners and rows from the
specification and the sign-off configuration built into the program. Noise
is not yet in the loop, so the objectives are energy per decision at tt and
decision delay at ss_hot, and the constraints are the rows that sign-off
judges on the latch's transient benches, tightened by guard bands
(section 3). A run
writes its Pareto front, a plot and a short report to ``runs/NAME/`` and
checkpoints every generation, so an interrupted run resumes where it
stopped when it is started again with the same name and settings. The front
is taken from every individual that the run simulated, not only from the
last population, because NSGA-II drops points of a crowded front when it
keeps its population size.

``make size`` runs the default, a short run of 20 individuals over 10
generations with seed 1. The full run of the reference study's size is 64
individuals over 156 generations, about 10,000 evaluations, and the committed
one is described in section 8.

2 Variables
===========

Each device group has three variables: finger width, finger count and
length. The variables are listed in the following table. Widths and lengths
lie on the 10 nm grid of the design file, and every individual passes the
same checks as a design file before it is drawn, so that the sizing netlist
and the layout come from one finger list.

=========  ============  =============  ============  =====================
group      finger width  fingers        length        count applies to
=========  ============  =============  ============  =====================
tail       0.42 to 5 µm  2 to 8, even   0.15 to 1 µm  whole group
input      0.42 to 5 µm  4 to 8, even   0.15 to 1 µm  each side
latch_n    0.42 to 5 µm  1 to 4         0.15 to 1 µm  each side
latch_p    0.42 to 5 µm  1 to 4         0.15 to 1 µm  each side
reset      0.42 to 5 µm  1 to 4         0.15 to 1 µm  each of four switches
=========  ============  =============  ============  =====================

The layout draws up to 32 fingers per group, but the sizer stops well below
that. The committed first cut already spends 238 fJ of the 250 fJ allowed at
ff_cold on its loads, wiring and clock (datasheet of ``sa_latch``, section
"Sizing netlist"), and 5 µm fingers give every group several times the first
cut's width within these counts.

3 Objectives and constraints
============================

The objectives are energy per decision at tt and decision delay at ss_hot.
The constraints are the rows that ``signoff run`` judges on the transient
and alternating benches of the latch, at every corner where it judges them,
read from the specification (``signoff/sense_amp.limits.toml``) and from the
project's own rows of ``signoff/sense_amp.toml``, both built into the
program. No limit is written in the code. A row that names a figure the
sizer does not know stops the run, so that a new row is never left out
unnoticed. The rows that the loop does not hold are the noise row, which is
to be an objective applied when a point is chosen, because a noise
constraint would collapse a population in which no point meets it onto the
least-violating point (design review, row R30), the agreement of the two
noise methods, and the offset row, which sign-off judges by a Monte Carlo
run.

Every figure comes from one transient per corner of the sizing loop bench
``benches/sizing_loop.sp``. It first runs the cycle of the transient bench
exactly (reset until 1 ns, 2 ns high, 2 ns low, INP 20 mV above INN), from
which the decision delay, reset delay, energy and clock share are measured
as that bench measures them. Two cycles of the alternating bench's timing
follow, 1 ns high each: the second with the same split, and the last with
the split reversed after a low phase that the sizer sets. A decision made
right after an opposite one is where an incomplete reset shows. The bench
prints the residue of the second decision on the outputs (OUTP − OUTN) at
the last clock rise, the delay of the last decision (the first output
falling, clamped as the alternating bench clamps it) and the count of wrong
decisions of the three cycles, each sampled 0.85 ns after its clock rise.
The 8-decision alternating bench stays in sign-off, because it costs 7 to 8
single transients.

Each constraint carries a guard band no smaller than the largest difference
of either sign between the sizing netlist and the extraction for its figure
in the agreement table of the sense amplifier datasheet (section "Sizing
netlist"). ``make agreement`` writes that table as
``netlist/sa_latch.agreement.csv`` and fails when it differs from the
committed file, from which the program takes the bands. The constraints are
listed in the following table.

========================  ==============  ===========  =========  ====================================
row                       loop figure     row limit    band       loop limit at tt, ss_hot, ff_cold
========================  ==============  ===========  =========  ====================================
decision_delay            decision_ns     1 ns         20.10%     0.7990 ns
reset_delay               reset_ns        1 ns         22.39%     0.7761 ns
energy                    energy_fj       250 fJ       6.01%      234.975 fJ
alternating_decision      alternating_ns  1 ns         20.10%     0.7990 ns
alternating_wrong         residue_mv      0 wrong      22.39%     10 mV after a 0.7761 ns low phase
alternating_wrong         wrong           0 wrong      none       0
========================  ==============  ===========  =========  ====================================

The decision band comes from ``many_narrow`` at ss_hot (+20.10%), the reset
band from ``wide_short`` at ff_cold (−22.39%) and the energy band from
``many_narrow`` at ff_cold (−6.01%). These are the listed misses of the
agreement gate, sizings with 32 fingers or 5 µm fingers in every group,
far from the front, so the bands are much wider than the 0.1 to 1.7% by
which the committed sizes differ. They are applied as the table stands,
because a band smaller than a difference that the table shows would let a
point pass the loop that sign-off could fail.

A count of wrong decisions with limit 0 cannot carry a band, so the loop
holds a continuous figure in its place, the residue, and shortens the low
phase before the last decision from the alternating bench's 1 ns by the
reset delay band. The residue limit of 10 mV is half the 20 mV split of the
bench. The reset width table of the datasheet (section "Sizes") shows the
least split that decides without error rising about 1.1 mV per mV of
residue, from 10.8 mV at 2.8 mV of residue, so the split is used up near
11 mV. The residue is read where the last clock edge starts, as that table
reads it, because half-way up the edge the next decision has already moved
the outputs (design review, row T1). On the committed sizes the shortened
low phase leaves 14.95 mV at ss_hot, and the last decision goes wrong
there, so the committed first cut is not feasible in the loop although it
passes every row of sign-off. With 1.0 µm reset switches it leaves 5.04 mV
and is feasible at 234.2 fJ at ff_cold (``madlatch evaluate`` on those
sizes). The count of wrong decisions is held as well, with limit 0 and no
band.

Constrained domination ranks a feasible individual above an infeasible one,
and of two infeasible individuals the one with the smaller total violation.
The violation of a constraint is its distance beyond the limit divided by the
limit. Crossover is simulated binary crossover with probability 0.9 and
ηc = 20, and mutation is polynomial with ηm = 20 and probability 0.1 per
variable. Children are snapped to the lattice of each variable. A shift of
ηm = 20 is a few percent of the range, so on a lattice of two to four finger
counts it nearly always snaps back to the parent's count. A mutation that
snaps back therefore moves one lattice point in the direction of its shift,
or the other way at a bound, so that every mutation of a count changes it.
Every random draw comes from one ChaCha8 stream seeded by ``--seed``, so a
seed gives the same run bit for bit, resumed or not.

An individual without figures is infeasible with the largest violation and a
recorded reason, never a zero or a pass. The reasons fall into three kinds,
which the report counts apart.

==========  ======================================================================
kind        cause
==========  ======================================================================
simulator   ngspice reported an error, did not converge, exited, or the
            transient took more than 20,000 time points
measure     the transient ran but a measure found no crossing, for example a
            reset that does not reach 90% of VDD before the next cycle, or a
            last decision taken while an output is still below half VDD
layout      the sizes cannot be drawn in the floorplan of the cell
==========  ======================================================================

A run that loses more than 5% of its simulated individuals to the simulator
stops with an error after writing its checkpoint. A failed measure is a
property of the sizes, not a loss, and does not count toward that limit.

4 Evaluation engine
===================

The engine is a pool of workers, one per core unless ``--workers`` says
otherwise. Each worker owns a folder under ``runs/NAME/work/`` and keeps one
ngspice per corner running in pipe mode with one thread. For each individual
the worker draws the cell, writes its sizing netlist, and each ngspice
sources the deck of its corner afresh and runs the bench's control block. A
generation is spread over the workers, and the outcomes are kept in the
order of the generation whatever the order of the work. An individual seen
earlier in the run, before or after a resume, is not simulated again. A
lock file holds the work folder for one process, so two runs or batches
cannot share it, and a lock left by a process that no longer runs is taken
over.

A new finger count changes the instances, which ``alterparam`` cannot do,
and loading the whole model library of the kit takes about 5 s. The engine
therefore writes, once per run and corner, a model file that holds only the
two devices that the latch uses: the corner's parameter switches and files,
included from ``$PDK_ROOT``, and the subcircuits of nfet_01v8 and pfet_01v8
copied out of the kit's model file. A fresh source of a deck with it takes
88 ms, against 30 ms for ``alterparam`` and ``reset``
(``python3 probes/engine.py pipe``, on a loaded machine).

Sizes are not changed by ``alterparam``. Under the kit's HSPICE
compatibility mode, which its spinit sets and sign-off uses, a width or
length given as a parameter is read differently from the same number written
on the instance. On the committed schematic at ss_hot the decision delay moves
from 0.339073 to 0.339999 ns (0.27%) and the energy from 109.6355 to
109.7689 fJ (``python3 probes/engine.py params``). The engine writes every
size as a number, as the extraction does, and pays the fresh source.

The engine's figures are held against the sign-off tool's own transient
bench by ``cargo test --release --test engine``. ``signoff sim`` runs the
bench on the full model library at tt, ss_hot and ff_cold. On the transient
bench itself the engine gives sign-off's four figures within
10\ :sup:`-9` relative, the last of the ten digits that both print, on the
committed schematic and on the sizing netlists of the committed sizes, of
``tests/cases/agreement/wide_input_latch.toml`` and of the size corner
``many_narrow``. On the sizing loop bench, whose largest step is 4 ps
against sign-off's 1 ps, the four figures must lie within 0.1% of sign-off's
at every corner, and do at the committed sizes (0.033%),
``wide_input_latch`` (0.037%) and the size corner ``smallest``.
``many_narrow`` misses by 0.22% (decision delay and energy), a listed miss
that its own test prints, because with 32 fingers in every group the local
truncation error and not the largest step sets the time points: at 2 ps and
3 ps it still misses by 0.20 and 0.23%, and at 1 ps the loop bench gives
sign-off's figures exactly. Its 32 fingers lie beyond the sizer's finger
ranges. The same test checks that the loop rejects the three points of the
old front (section 8) for their alternating decisions at tt and ss_hot,
that the loop and sign-off's 8-decision bench both pass the least-energy and
fastest points of the committed front, that a second netlist on the same
ngspice does not change the figures of the first, and that a missing
ngspice fails with its name.

5 Kernel
========

The kernel is checked on the ZDT problems of Zitzler, Deb and Thiele with
30 variables, 100 individuals, 250 generations, seed 1 and a mutation
probability of 1/30 (``cargo test --release --test zdt``). Hypervolume is
taken from the reference point (1, 1) and IGD against 1,000 points of the
true front. The results are listed in the following table.

=======  =======  ===========  ==================================
problem  IGD      hypervolume  bar
=======  =======  ===========  ==================================
ZDT1     0.00501  0.6593       IGD at most 0.01, hypervolume at
                               least 0.655 (ideal 2/3)
ZDT2     0.00522  0.3259       sanity bar, hypervolume 0.32
ZDT3     0.00519  1.0402       sanity bar, hypervolume 1.03
=======  =======  ===========  ==================================

Every sizing run repeats the ZDT1 run as a benchmark and records its time in
its report.

6 Runs
======

The files of a run are listed in the following table.

====================  ===========================================================
file                  contents
====================  ===========================================================
``front.csv``         the feasible individuals of the run that no other
                      dominates, each once, sorted by energy at tt, with the
                      sizes and every figure of the bench at every corner
``front.png``         energy at tt against decision delay at ss_hot: the front,
                      every feasible individual and the committed sizes
``report.rst``        settings, seed, code version, counts of failures, core
                      count, core-seconds per evaluation and the ZDT1 benchmark
``evaluations.csv``   every individual simulated so far, with its figures
                      or the reason it has none, and the constraints that
                      it violates
``checkpoint.toml``   the population, the random stream's position, the
                      counts and the fingerprints of the inputs after the
                      last generation
``work/``             the model files and one folder per worker
====================  ===========================================================

A run started again with the same name resumes from its checkpoint, and may
be given more generations than before. A checkpoint with other settings,
other starting sizes, or another wiring file, bench, limits file, set of
rows, agreement table or model file (each held by a fingerprint) is
refused, and the run names
the folder to remove. Committed sizes that lie outside the sizer's ranges do
not join the first generation, and the report says so. The code version
recorded is the one that git described when the binary was built.

``madlatch evaluate --batch F --out G`` simulates a CSV file of individuals,
whose header names the fifteen variables (``tail_width_um``,
``tail_fingers``, ``tail_length_um`` and so on for each group) in any order
beside any other columns, and writes every input column as it came followed
by every figure, the feasibility, the reason of any failure and the
constraints violated. Every line
is checked before anything is simulated, and the output is written only
when every individual has its outcome, so that a batch scheduler can spread
a generation over machines. No scheduler is run by the project.

7 Cost
======

An evaluation runs the sizing loop bench once at each of three corners. The
bench simulates 8.2 ns, against the 5 ns of the transient bench, at a 4 ps
largest step where sign-off steps at 1 ps. Its cost per evaluation was
measured on samples of 240 individuals, each drawn with Python's
``random.seed(22)`` from the individuals simulated by a full run, by
``madlatch evaluate --batch F --workers 4`` under ``/usr/bin/time`` on 4
otherwise idle cores. The first sample is committed as
``tests/cases/batch/cost_sample.csv``, drawn from a full run that read the
residue half-way up the clock edge (design review, row T1), and the second
was drawn from the committed run. The results are listed in the following
table.

=================================================  ======  =========  ===========
engine                                             sample  CPU time   core-seconds
                                                                      per evaluation
=================================================  ======  =========  ===========
before: transient bench, 1 ps (commit 0b340f7)     first   495.8 s    2.07
after: sizing loop bench, 4 ps (commit 0f776fc)    first   268.3 s    1.12
after: sizing loop bench, 4 ps (commit 0f776fc)    second  304.7 s    1.27
=================================================  ======  =========  ===========

Each figure holds the start of twelve ngspice processes. The second sample
costs more because the committed front's points carry two nfet latch and
two reset fingers. The bar of the plan is 1.3 core-seconds per evaluation
with noise, so the noise kicks of the next issue have almost nothing left
under it.

The step was chosen by a probe that is not kept in the project. ``ngspice -b``
runs of the bench at the committed sizes, ``wide_input_latch``, ``smallest``
and the old front's middle point gave the four transient figures within
0.04% of their 1 ps values at 3 ps, 0.05% at 4 ps, 0.11% at 5 ps and 0.70%
at 10 ps, and 4 ps took about four fifths of the CPU time of 3 ps.
``madlatch size --population 16 --generations 3 --seed 5 --workers 2``
took 2.81 core-seconds per evaluation at commit 0b340f7 and 1.86 at commit
aab31df, which stepped the loop bench at 3 ps.

Every run records its measured core-seconds per evaluation, the CPU time of
its ngspice processes and of madlatch divided by the individuals simulated.

8 Committed run
===============

The committed run is ``runs/sa_latch_s1_p64_g156`` (64 individuals, 156
generations, seed 1, mutation probability 0.1, commit 0f776fc), whose
report, front and plot are committed as ``report.rst``, ``front.csv`` and
``front.png``. It lost no individual to ngspice, 33 failed a measure, and
860 repeats were not simulated again. It recorded 1.40 core-seconds per
evaluation over 9,188 simulated individuals (12,822 CPU-seconds and 2,238 s
of wall time with 6 workers on an otherwise idle machine of 8 cores), above
the plan's bar of 1.3 and above the 1.27 that ``madlatch evaluate`` took on
240 of the same individuals (section 7). The difference was not traced:
madlatch itself took 1.2 CPU-seconds over the first two generations of a
run of the same settings, so nearly all of it is ngspice time. The front holds 121 sizings
from 164.1 fJ at 0.510 ns to 194.2 fJ at 0.292 ns (energy at tt, decision
delay at ss_hot). Five of its points are listed in the following table,
with every width and length in µm. The residue is that of the loop bench at
ss_hot after its shortened low phase.

=======  ========  ======  =======  =======  ===========  ===========  ===========  ===========  ===========
energy   decision  reset   energy   residue  tail         input        latch_n      latch_p      reset
tt (fJ)  ss_hot    ss_hot  ff_cold  ss_hot   W × n / L    W × n / L    W × n / L    W × n / L    W × n / L
         (ns)      (ns)    (fJ)     (mV)
=======  ========  ======  =======  =======  ===========  ===========  ===========  ===========  ===========
164.1    0.510     0.342   198.7    7.0      0.43×2/0.15  0.42×4/0.15  0.65×2/0.15  0.50×1/0.15  0.50×2/0.15
171.3    0.410     0.345   207.7    7.8      0.65×2/0.15  0.43×4/0.15  0.69×2/0.15  0.50×1/0.16  0.50×2/0.15
176.9    0.359     0.346   214.7    7.9      0.94×2/0.15  0.42×4/0.15  0.69×2/0.15  0.50×1/0.17  0.50×2/0.15
184.6    0.318     0.350   224.3    8.6      1.31×2/0.15  0.43×4/0.15  0.74×2/0.15  0.50×1/0.16  0.50×2/0.15
194.2    0.292     0.355   235.0    9.5      1.36×2/0.15  0.43×4/0.15  1.07×2/0.15  0.42×1/0.16  0.94×1/0.15
=======  ========  ======  =======  =======  ===========  ===========  ===========  ===========  ===========

Every point of the front has the smallest tail and input counts that the
rules allow, two nfet latch fingers per side and one pfet latch finger.
Of the 121 points, 118 switch the reset with two fingers of 0.50 or
0.52 µm and the three fastest with one finger of 0.94 µm. The front of the
run before this change, whose loop held no alternating row, used one
0.42 µm reset finger at every point, and its least-energy, middle and
fastest points failed the alternating_wrong row of sign-off (design review,
row R23). Speed is bought with the tail and the nfet latch pair, and the
fastest point stops at the banded energy limit of 234.975 fJ at ff_cold.
None of this answers the noise row: the input pair is at its minimum width
because nothing yet rewards a larger one.

``make front``, which ``make test`` runs, draws the least-energy, middle
(row 61) and fastest points, extracts them and runs them through every
check of ``signoff/sense_amp.toml`` but the comparison of committed views.
Each ends with no failing row outside ``signoff/pending``. Their sign-off
figures are listed in the following table.

============  ===================  ===================  ===================  ===========
point         decision (ns)        reset (ns)           energy (fJ)          alternating
              tt, ss_hot, ff_cold  tt, ss_hot, ff_cold  tt, ss_hot, ff_cold  wrong
============  ===================  ===================  ===================  ===========
least energy  0.311 0.512 0.204    0.276 0.344 0.219    164.3 133.1 199.1    0 0 0
middle        0.218 0.360 0.140    0.279 0.349 0.221    178.0 144.7 216.3    0 0 0
fastest       0.179 0.296 0.117    0.290 0.358 0.249    196.4 160.5 237.7    0 0 0
============  ===================  ===================  ===================  ===========

The slowest decision of the alternating bench equals the decision delay of
the transient bench at every corner of the three points. The fastest
point's energy at ff_cold is 237.7 fJ on the extraction against 234.97 fJ
on the sizing netlist (+1.2%), inside the 6.01% band.

9 Open points
=============

- Noise and offset are not in the loop, so no front here answers the noise
  or offset rows.
- The guard bands come from the listed misses of the agreement table
  (``many_narrow`` and ``wide_short``), so they are 20 to 22% on the delays
  where the sizings near the front differ by less than 2%. A better
  agreement at those sizings, or a table that covers only the sizer's
  ranges, would narrow them. The committed first cut is not feasible under
  them.
- The committed run recorded 1.40 core-seconds per evaluation, above the
  plan's bar of 1.3, before any noise kick is added.
- The residue limit of 10 mV rests on the reset width table of the
  datasheet, which was measured at the committed sizes only, and the
  residue has no agreement row of its own, so its band is only the shorter
  low phase (design review, row T2).
- A transient that never ends, or an ngspice that stops answering, would
  hold its worker, because the engine sets no limit in seconds. ngspice's
  own step control has ended every failing run so far with an error.
