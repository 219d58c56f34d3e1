========================
sa_latch sizer (NSGA-II)
========================

1 Description
=============

``madlatch size`` sizes the StrongARM latch ``sa_latch`` by a constrained
NSGA-II (Deb et al., 2002) that simulates every individual with ngspice on
the sizing netlist, which carries the drawn junctions, contacts and gate
straps and the extracted wiring. The run reads the committed sizes from ``designs/sense_amp.toml``,
which join the first generation, and the corners and limits from the
specification built into the program. Noise is not yet in the loop, so the
objectives are energy per decision at tt and decision delay at ss_hot. A run
writes its Pareto front, a plot and a short report to ``runs/NAME/`` and
checkpoints every generation, so an interrupted run resumes where it
stopped when it is started again with the same name and settings. The front
is taken from every individual that the run simulated, not only from the
last population, because NSGA-II drops points of a crowded front when it
keeps its population size.

``make size`` runs the default, a short run of 20 individuals over 10
generations with seed 1, which took 208 s on 2 cores (section 7). The full
run of the reference study's size is 64 individuals over 156 generations,
about 10,000 evaluations.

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

Every figure is measured by the transient bench ``benches/transient.sp``,
whose text is built into the program and sent to ngspice unchanged, at the
corners of the specification. The objectives and constraints are listed in
the following table, with the limits of the specification.

=====================  ========  ===========  ============================
figure                 corner    role         limit
=====================  ========  ===========  ============================
energy per decision    tt        minimised
decision delay         ss_hot    minimised
decision delay         ss_hot    constraint   below 1 ns
reset delay            ss_hot    constraint   below 1 ns
energy per decision    ff_cold   constraint   at most 250 fJ
=====================  ========  ===========  ============================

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
            transient took more than 20,000 time points (the bench takes about
            5,000)
measure     the transient ran but a measure found no crossing, for example a
            reset that does not reach 90% of VDD before the end of the bench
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
bench. ``signoff sim`` runs the bench on the full model library at tt, ss_hot
and ff_cold on four netlists: the committed schematic, and the sizing
netlists of the committed sizes, of ``tests/cases/agreement/wide_input_latch.toml``
and of the size corner ``many_narrow``. The test ``cargo test --release
--test engine`` holds the engine's four figures at every corner to sign-off's
within 10\ :sup:`-9` relative, which is the last of the ten digits that both
print. The same test checks that a second netlist on the same ngspice does
not change the figures of the first and that a missing ngspice fails with
its name.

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
                      or the reason it has none
``checkpoint.toml``   the population, the random stream's position, the
                      counts and the fingerprints of the inputs after the
                      last generation
``work/``             the model files and one folder per worker
====================  ===========================================================

A run started again with the same name resumes from its checkpoint, and may
be given more generations than before. A checkpoint with other settings,
other starting sizes, or another wiring file, bench, specification or model
file (each held by a fingerprint of its text) is refused, and the run names
the folder to remove. Committed sizes that lie outside the sizer's ranges do
not join the first generation, and the report says so. The code version
recorded is the one that git described when the binary was built.

``madlatch evaluate --batch F --out G`` simulates a CSV file of individuals,
whose header names the fifteen variables (``tail_width_um``,
``tail_fingers``, ``tail_length_um`` and so on for each group) in any order
beside any other columns, and writes every input column as it came followed
by every figure, the feasibility and the reason of any failure. Every line
is checked before anything is simulated, and the output is written only
when every individual has its outcome, so that a batch scheduler can spread
a generation over machines. No scheduler is run by the project.

7 Cost
======

An evaluation runs the 5 ns bench three times. Its cost is set by the bench's
1 ps largest step, which takes about 5,000 time points whatever the sizes.
On the committed sizing netlist one transient takes 660 ms in the pipe, and
with a 5 ps largest step 177 ms, while the four figures move by less than
0.02% at tt (``python3 probes/engine.py step`` and ``pipe``). The sizer
measures exactly as the bench does, so the saving is left to a later change
of the bench.

The sizing netlist now carries the contact, gate strap and route
resistance of the layout (Sense amplifier datasheet, section "Sizing
netlist"), which adds nodes. One ``ngspice -b`` run of the transient deck of
``signoff sim signoff/sense_amp.toml transient --corner tt`` on the committed
sizing netlist took 0.84 to 1.07 CPU-seconds, model load included, against
0.62 to 0.73 for the sizing netlist before the resistance (three runs each),
so an evaluation is expected to cost about a third more. No sizing run has
been made on the new netlist yet.

Every run records its measured core-seconds per evaluation, the CPU time of
its ngspice processes and of madlatch divided by the individuals simulated.
The committed run of section 8 took 1.79 core-seconds per evaluation over
9,169 simulated individuals (16,409 CPU-seconds and 2,866 s of wall time
with 6 workers on a machine of 8 cores). The default ``make size`` took 208 s
of wall time on 2 cores at 1.96 core-seconds per evaluation over 206
individuals. Wide sizes simulate more slowly, so the first generations,
spread over the whole range, cost about 3.7 core-seconds per evaluation and
the later ones, near the front, less. The plan's estimate of 1.5 to 2
core-seconds per evaluation with noise is therefore spent before any noise
kick is added, and the step of the bench (design review, row W20) is the
first lever for the noise runs.

8 Committed run
===============

The committed run was made on the sizing netlist of that commit, which
carried wiring capacitance but no resistance and booked the dummies as the
capacitance-only extraction did, so its figures are those of that netlist and
not of today's (Sense amplifier datasheet, section "Sizing netlist"). The
committed run is ``runs/sa_latch_s1_p64_g156`` (64 individuals, 156
generations, seed 1, mutation probability 0.1, commit 355cdb5), whose report
and front are committed as ``report.rst`` and ``front.csv``. It lost no
individual to ngspice, 28 failed a measure, and 879 repeats were not
simulated again. The front holds 288 sizings from 149.5 fJ at 0.820 ns to
208.1 fJ at 0.200 ns (energy at tt, decision delay at ss_hot). Five of its
points are listed in the following table, with every width and length in µm
and the counts of the first cut's form.

=======  ========  ======  =======  ===========  ===========  ===========  ===========  ===========
energy   decision  reset   energy   tail         input        latch_n      latch_p      reset
tt (fJ)  ss_hot    ss_hot  ff_cold  W × n / L    W × n / L    W × n / L    W × n / L    W × n / L
         (ns)      (ns)    (fJ)
=======  ========  ======  =======  ===========  ===========  ===========  ===========  ===========
149.5    0.820     0.636   182.5    0.42×2/0.15  0.42×4/0.15  0.42×1/0.15  0.42×1/0.16  0.42×1/0.15
153.6    0.484     0.655   186.3    0.48×2/0.15  0.42×4/0.15  0.88×1/0.15  0.42×1/0.15  0.42×1/0.15
171.8    0.300     0.690   208.0    1.05×2/0.15  0.42×4/0.15  1.38×1/0.15  0.42×1/0.15  0.42×1/0.15
188.4    0.239     0.734   226.7    1.43×2/0.15  0.48×4/0.15  1.91×1/0.15  0.42×1/0.16  0.42×1/0.15
208.1    0.200     0.778   249.7    2.09×2/0.15  0.53×4/0.15  2.37×1/0.15  0.42×1/0.16  0.42×1/0.15
=======  ========  ======  =======  ===========  ===========  ===========  ===========  ===========

Every point of the front has the smallest counts that the rules allow (2
tail fingers, 4 input fingers per side and one finger for every other
device), pfet latch and reset fingers of the minimum width, input fingers
at or near it, and lengths at or near the minimum. Speed is bought with the tail and the nfet latch pair, and the
fastest point stops at the energy limit at ff_cold. At the first cut's
decision delay of 0.484 ns the front spends 153.6 fJ against the first cut's
198.7 fJ, 23% less. None of this answers the noise row: the input pair is at
its minimum width because nothing yet rewards a larger one, and the noise
objective of the next issue will pull the front away from these sizes.

9 Open points
=============

- Noise and offset are not in the loop, so no front here answers the noise
  or offset rows.
- The core-seconds per evaluation are above the 1.3 s bar and the 0.5 s
  target of the plan before any noise kick is run.
- A transient that never ends, or an ngspice that stops answering, would
  hold its worker, because the engine sets no limit in seconds. ngspice's
  own step control has ended every failing run so far with an error.
