Design review
=============

The following table is the project's record of failure cases found in review
of the plan. Rows R1 to R10 come from the first review of the architecture,
rows S1 to S3 from a second review, rows R14 to R16 from probes of the first
block, row R20 from the review of the changed plan, rows R25, R26 and R29
from signing off with resistance extraction, rows R23, R24, R27, R28 and R30
from signing off the points of the first sizing front, rows T1 to T4 from a
fresh review of the sizer's feasible set as built, under the numbers that
the architecture's own review gives them, and
rows W1 onwards from failures met while the blocks were built. Each case is kept until the part it
concerns is built and its covering test runs.

.. list-table:: Failure cases and their fixes
   :header-rows: 1
   :widths: 4 30 7 30 12 17

   * - id
     - failing case
     - severity
     - fix
     - status
     - covering test or run
   * - R1
     - The sizer simulated one wide device while the layout draws fingers that
       LVS merges. At tt, four 1 µm nfet_01v8 fingers carry 61 to 95% of the
       current of one 4 µm device and 63 to 79% of its gm, so a point at
       0.9 ns decision delay comes out near 1.1 ns after extraction.
     - high
     - The sizing variables are finger width and finger count. The netlister
       and the layout generator share one finger list, and every simulated
       netlist carries one instance per drawn finger (Architecture,
       section 6).
     - in force
     - Unit test ``finger_list_matches_netlist`` in the ``cells`` module and
       ``sizing_netlist_of_an_individual_has_one_instance_per_drawn_finger``
       in the ``sizer`` module, which draws individuals at both ends of
       every variable. ``cargo test --release --test engine``, in which the
       engine's figures on three sizing netlists equal those of
       ``signoff sim``. LVS in ``signoff run``.
   * - R2
     - Reading "largest square in the butterfly" as the larger lobe lets the
       narrowed pull-down pass. At sf_hot over 40 samples the smaller lobe
       gives mean − 3σ of 69 mV (caught) and the larger lobe 139 mV (passes).
     - high
     - The read SNM of a sample is the side of the largest square in its
       smaller lobe (Architecture, section 4).
     - open: bitcell and arrays not built
     - ``madlatch snm`` tests on an analytic butterfly with unequal lobes, in
       both orders. The narrowed_pulldown fault in ``signoff run``, caught at
       sf_hot.
   * - R3
     - Under a layout fault a bench can probe only nets labelled in the top
       cell. The read SNM bench forces Q and QB, which are inner nets, so the
       fault run errors and the crash does not count as a catch.
     - medium
     - Q and QB are labelled on metal in the bitcell top cell with their
       schematic names (Architecture, section 7).
     - open: bitcell and arrays not built
     - ``signoff run --only faults`` on the array configuration (cell
       ``sram_bitcell``).
   * - R4
     - Energy left out the clock load, which the sizer itself sets. Four reset
       switches of 4.19/0.93 µm hold 120 fF at ff_cold, which is 470 fJ per
       decision from the clock driver against the 250 fJ limit.
     - medium
     - Energy per decision includes VDD times the charge that CLK delivers on
       its rising edge, and the clock share is printed apart as clock_fj.
       ∫V·I of the ideal clock source is not used because it is near zero
       over a full cycle on a capacitive load (Architecture, section 4).
     - in force
     - Hand calculation of gate and wiring capacitance times VDD² in the
       Sense amplifier datasheet, section "Energy", against the bench's
       clock_fj figure. The bench test
       ``transient_figures_match_hand_calculation`` on an ideal stand-in.
   * - R5
     - Kicking every device on a full time grid at two corners costs 80 to 420
       transients, or 4 to 15 core-seconds per evaluation. 10,000 evaluations
       then take 1.4 to 5 hours on 8 cores.
     - medium
     - Kicks go on nodes, and a device's sensitivity is its drain node's less
       its source node's. Inside the optimizer noise is taken at ss_hot only
       on about 16 kick times around the sensitivity peak, symmetric halves
       share kicks, and each worker keeps one ngspice process per corner
       (Architecture, section 5.1).
     - open: impulse sensitivity noise not built. Without any kick an
       evaluation already costs 1.79 core-seconds in the committed sizing
       run (row W20), so the budget is restated in the sizer description,
       section "Cost".
     - Measured core-seconds per evaluation, recorded in the report of every
       sizing run (``runs/NAME/report.rst``), and the kernel benchmark of
       the same run.
   * - R6
     - The Pelgrom rule with the models' 3.356 mV·µm coefficient leaves out
       their size factor and predicts 12 mV at 1.05/0.15 µm, where the models
       give 27.5 mV (probe 28.4 mV). Separately extracted fingers each draw
       their own mismatch, and a 0.42/0.15 µm nfet latch pair adds 10 to 13 mV
       at the input.
     - high
     - The offset estimate evaluates the models' own mismatch expression for
       each drawn finger and adds both latch pairs referred to the input.
       Sizing targets 9.5 mV or less because a 40-sample sigma has about 11%
       standard error (Architecture, section 6).
     - open: offset Monte Carlo and offset estimate not built
     - Monte Carlo on the extracted netlist at the chosen point and at a point
       with minimum latch devices, each compared with the estimate.
   * - R7
     - The halved input pair may leave every row met. A sample beyond ±60 mV
       leaves the bisection without a bracket, so the run errors instead of
       failing the row.
     - medium
     - The offset search widens its bracket toward the supply until the
       decision changes. Both fault patches are run on a point before it is
       committed, and the fault names the row that it fails with margin. The
       design is not weakened to catch the fault, and a miss is listed
       (Architecture, section 8).
     - open: offset Monte Carlo and halved input pair fault not built
     - Offset search tests with a sample beyond 60 mV. The faults check in
       ``signoff run``.
   * - R8
     - trnoise does not repeat under any seed in ngspice 45 (``set rndseed``,
       ``setseed`` and ``.options seed`` were tried), so noise_agreement
       changes at every run. With 700 comparisons the σ fit has 6.6% standard
       error.
     - medium
     - The transient noise bench keeps trnoise and runs at least 2,000
       comparisons, for about 4% standard error. The noise study records the
       spread over five runs at the chosen point (Architecture, section 5.2).
     - open: transient noise bench not built
     - Noise study run with five repeats at the chosen point, spread reported.
   * - R9
     - CI does not fit 60 minutes on 2 cores. The 16x16 pattern test at five
       corners costs 35 to 55 CPU-minutes and read_snm_mismatch 200 processes
       of at least 3.8 s, for 84 to 116 minutes if benches run one at a time.
     - high
     - The 16x16 pattern bench and the read SNM Monte Carlo are timed on
       2 cores at schematic level before the array layout is built. The
       pattern writes even and odd rows as two groups (36 cycles instead of
       64), each transient ends at its last read, and both configurations run
       at once (Architecture, section 10).
     - in force for the sense amplifier configuration

       open: 16x16 pattern bench and read SNM Monte Carlo not built
     - CI wall time on 2 cores, printed by the CI job at every landing.
   * - R10
     - Under logic rules a 6T cell with 0.84 µm pull-downs and ties in every
       cell is 4.2 to 4.7 µm², over the 4.0 µm² stretch row. The 16x16 array
       then comes to 1,710 to 1,900 µm² against 1,600 µm².
     - medium
     - Bitcell ties may move to strap rows no more than 15 µm apart, with a
       pull-down near 0.6 µm if read_snm_mismatch holds there. Both area rows
       stay stretch rows with their limits (Architecture, section 7).
     - open: bitcell and arrays not built
     - Area figures of ``signoff run`` on both arrays.
   * - S1
     - The sense enable of the array comes at a fixed delay that the bench
       chooses, and no minimum bit line split is set. With SAE at a 20 mV
       split and offset sigma at its allowed 12 mV, 9.6% of columns misread
       one data value, so about 80% of 16x16 arrays hold a bad column while
       the pattern and read access rows, run without mismatch, still pass.
     - high
     - The pattern and read access benches use one SAE delay, and both fail
       unless the smallest bit line split at SAE, at every corner, is at least
       six times the measured offset sigma.
     - open: arrays not built
     - Pattern and read access benches of the array configuration. A row in
       the pending list holds the case until then.
   * - S2
     - A latch that only just meets the reset row keeps part of its last
       decision. At ss_hot, 90% of VDD after 1 ns leaves 162 mV between the
       outputs, about 2.9 fC on 18 fF, which acts like 18 mV at the input
       towards the old decision. An opposite 20 mV split in the next cycle
       then decides late or wrong, and a bench with a long reset phase hides
       it.
     - medium
     - The ``alternating`` bench runs eight cycles with CLK 1 ns high and
       1 ns low and the split alternating between +20 mV and −20 mV. It
       prints the slowest decision (slowest_ns, below 1 ns) and the count of
       wrong decisions (wrong, at most 0) as project rows of the sense
       amplifier configuration at every corner.
     - in force. The case held on the extracted latch with 0.6 µm reset
       switches, which left 11 to 14 mV between the outputs after the 1 ns
       reset at ss_hot, and 4 of 8 cycles were not decided in time. The
       first-cut reset switches are 0.84 µm, which leave 1.2 mV.
     - The ``alternating`` bench in ``signoff run``, at tt, ss_hot and
       ff_cold on the extracted latch. The bench tests
       ``alternating_counts_the_cycles_decided_wrong`` and
       ``alternating_picks_the_slowest_in_either_order`` on an ideal
       stand-in.
   * - S3
     - Both noise methods take each device's noise at its bias in mid
       integration, where the reset switches are off, so the kT/C noise that
       they leave on the outputs when CLK rises is missing. At 125 °C and
       about 18 fF this is near 90 µV at the input, so a latch reported at
       295 µV has about 308 µV. The agreement row cannot show it, because
       both methods omit the same source.
     - medium
     - Both methods give the reset switches their on-state noise density
       until they turn off, and the kicks and noise sources start several
       reset time constants before CLK rises.
     - open: noise methods not built
     - Noise bench and agreement study. A row in the pending list holds the
       case until then.
   * - R20
     - One instance per finger means that a change of finger count adds or
       removes instances, which ``alterparam`` cannot do. A fresh parse
       loads the whole sky130 library in about 5 s, and nearly every
       offspring changes some count, so three corners would cost at least
       10 core-seconds per evaluation.
     - high
     - Each worker keeps one ngspice per corner and sources each
       individual's deck afresh on a model file that holds only nfet_01v8
       and pfet_01v8 (88 ms), checked against a fresh parse of the whole
       library (Sizer description, section "Evaluation engine").
     - in force
     - ``cargo test --release --test engine`` on three sizing netlists with
       other finger counts. Core-seconds per evaluation in the report of
       every sizing run, 1.79 in ``runs/sa_latch_s1_p64_g156``, whose
       counts changed between individuals.
   * - W1
     - The first layout ran every net on full-width met2 tracks at different
       heights, so stripes of the upper tracks crossed the lower ones. The
       extracted DP and DN differed by 0.3 fF and the outputs by 0.8 fF, and
       the latch at tt decided against a 10 mV split, with its offset
       between 10 and 20 mV.
     - high
     - The input row is drawn point-symmetric with DP wired above it and DN
       below, the latch rows mirror with half-width lanes, their
       cross-coupled gates cross at the centre, and each met3 trunk spans
       the heights of its mirror. DP and DN then match within 0.05 fF.
     - in force
     - The ``alternating`` bench in ``signoff run``. The offset probe of the
       Sense amplifier datasheet, section "Layout".
   * - W2
     - The run of the centre crossing that stays at the strap lay 0.88 µm
       above the TAIL lane, the other run 1.30 µm, so OUTP took 0.101 fF
       from TAIL against 0.053 fF for OUTN. The extracted latch had 2.7 mV
       of systematic offset, almost all from that pair. A clock trunk on
       the centre line then coupled 0.541 fF into OUTN against 0.558 fF
       into OUTP through the pfet crossing, for 2.5 mV.
     - medium
     - A VSS shield lane lies under the nfet crossing, with a matching one
       under the input row, the latch halves end on their drains at the
       centre, and both risers of a crossing start at the strap. The pfet
       latch crosses above its row, so the clock trunk, which ends at the
       reset strap below it, passes under the nfet crossing only. With the
       OUTN pad taking the tab in both crossings, the clock couples
       0.327 fF into OUTN and 0.326 fF into OUTP, and the systematic offset
       is 0.2 to 0.3 mV over the corners.
     - in force
     - Offset probe of the Sense amplifier datasheet, section "Layout".
       A row in the pending list holds the nominal offset bench.
   * - W3
     - A linear threshold gradient across the rows is not cancelled. The
       nfet latch pair sits wholly on its own half, and AABB|AABB keeps the
       input centroids two gate pitches apart. A gradient of 1 mV/µm gives
       about −4.7 mV from the latch pair, whose halves lie 2.98 µm apart,
       and −0.9 mV from the input pair (a probe on the schematic with a
       source in series with each gate, set by its drawn place).
     - medium
     - A common-centroid latch pair (a cross-quad of two rows) and an input
       pair repeated in a second row turned by 180°. Not built in this
       first cut.
     - open: common-centroid rows not built
     - A gradient probe with a limit per mV/µm, listed in the pending list.
   * - W4
     - The only substrate tap is the bottom rail, so wide fingers pushed the
       nfet latch row past the 15 µm latch-up reach (LU.2 failed for 5 µm
       input fingers with 3.5 µm latch fingers) while the generator drew
       them without complaint.
     - medium
     - The generator refuses sizes whose diffusion lies 15 µm or more from
       the nearest tap of its well, with a message that names the row and
       its distance. Since R15 a substrate tap strip keeps every legal size
       within reach.
     - in force
     - Unit test ``diffusion_just_past_the_latch_up_reach_is_refused``. DRC
       in ``signoff run`` and on the size corners.
   * - W5
     - With clock trunks at the row ends, CLK coupled 0.262 fF into INN and
       0.242 fF into INP, because the INN strap lies next to the tail row.
       Through a bit line of 20 fF fed by 1 MΩ this adds 1.5 mV of offset.
     - medium
     - The clock runs up the centre line. CLK now couples 0.019 fF into INN
       and 0.022 fF into INP.
     - in force
     - The extraction of ``signoff run``. The nominal offset bench, listed
       in the pending list, is to be run with a bit line capacitance.
   * - W6
     - The offset_sigma row takes its sigma about the mean, so a systematic
       offset of a few mV moves only the mean and no row sees it. The
       six-sigma split rule of S1 has the same blind spot.
     - medium
     - The offset bench also reports the offset of the latch without
       mismatch as a project row of its own, at every corner.
     - open: offset bench not built
     - A row in the pending list holds the case.
   * - W7
     - With two input fingers per side the generator drew DUM AA|BB DUM,
       which is not interleaved, while its error message promised an
       interdigitated pair.
     - low
     - The design file must give at least four input fingers per side.
     - in force
     - Unit test ``two_input_fingers_per_side_fail``.
   * - W8
     - The small systematic offset of the committed sizes is partly a
       cancellation. Each centre crossing has one run at the strap and one
       a tab higher, and OUTN takes 1.508 fF from VDD against 1.474 fF for
       OUTP. Other sizes that the generator accepts gave 1.2 to 3.4 mV on
       the extracted latch (a probe over size corners). That probe ran before
       W13 was mended, which found most of such an offset in the lanes beside
       the input row; on today's drawing OUTN takes 1.494 fF from VDD against
       1.460 fF for OUTP.
     - medium
     - A crossing balanced by construction, such as a twisted pair of runs
       with a bridge on met3. Not built. The nominal offset bench is to run
       at size corners as well as at the committed sizes.
     - open: balanced crossing and nominal offset bench not built
     - A row in the pending list holds the case.
   * - W9
     - The cell could not abut itself. The implants of its tap rails ended
       55 nm inside the cell edge, so two cells side by side broke nsdm.1
       and psdm.1 with 0.11 µm against 0.38 µm, and the met1 rails stopped
       0.18 µm short of the edge.
     - medium
     - The tap implants and the met1 rails run to the cell edge. A probe run
       of the kit's KLayout deck on four cells, side by side and flipped at
       both rails, finds no marker.
     - in force
     - Unit test ``rails_and_tap_implants_reach_the_cell_edge``. The probe
       run is not part of CI.
   * - W10
     - The cell is 10.18 µm wide, set by the four trunk columns on each side
       rather than by the devices, so a two-row stagger needs a column pitch
       of 5.09 µm, and 16 amplifiers take about 2,450 µm², more than the
       1,600 µm² stretch row of the 16x16 array.
     - medium
     - A tall, narrow cell for the array, with the inputs at the cell edge on
       the column pitch. To be settled with the tiler.
     - open: tiler and arrays not built
     - A tiler check that the amplifier fits two column pitches. A row in
       the pending list holds the case.
   * - W11
     - When the tail row is wider than the input row, the TAIL lane below the
       input row followed the tail row and the one above only the input
       row, so DN ran beside TAIL over a longer stretch than DP did.
       Tail 8 × 5.0/1.0 µm gave 6.9 mV of offset.
     - low
     - Both TAIL lanes span every TAIL landing. Since R15 the tail row lands
       on neither, so both hold the input row's landings alone.
     - in force
     - Unit test ``lanes_beside_the_input_row_are_images_of_each_other``.
   * - R14
     - The schematic netlist had no junctions or wiring. At ff_cold it took
       143 fJ where the extracted latch takes 235 fJ, and at ss_hot it
       decided in 0.306 ns against 0.480 ns, so a sizer on the schematic
       would return points that fail after extraction.
     - high
     - The netlister writes the drain and source areas and perimeters of the
       drawn diffusion on every finger. ``madlatch build`` writes a sizing
       netlist with those junctions and the wiring of each pair of nets from
       the extraction of the committed layout, scaled by drawn wire length
       and averaged with its mirror image. ``make test`` extracts the
       committed sizes again and sign-off compares the wiring file.
     - in force
     - Agreement table of the Sense amplifier datasheet, section "Sizing netlist" (``python3
       scripts/agreement.py figures``): within 0.4% at three corners at the
       committed sizes and at 1.5 times wider input and latch fingers. Unit
       tests ``two_fingers_split_the_region_that_they_share``,
       ``junctions_follow_the_finger_count``,
       ``junctions_add_up_to_the_drawn_diffusion`` and
       ``sizing_netlist_carries_junctions_and_mirrored_wiring``, the
       ``wiring`` module's reader tests, and the ``[[rebuilt]]`` entries of
       the wiring file and the sizing view in ``signoff run``.
   * - R15
     - Legal sizes built and then failed DRC. The TAIL lane above the tail
       row took via1 landings from the tail row and from the input row, each
       spaced by its own row's finger pitch, so unequal tail and input
       lengths put cuts 0.1 µm apart (tail 4 × 0.5/0.2 µm failed via.1a_b).
       Of 200 random legal sizings, 105 were refused because an nfet row lay
       beyond the 15 µm latch-up reach of the only substrate tap, and 18 of
       21 drawn in a second draw failed via1 or met1 spacing.
     - high
     - The tail row lands nothing on the lane. Its TAIL stripes end on a met1
       bar that climbs to the lane only at the input row's own landings. A
       substrate tap strip between the channel above the nfet latch row and
       the pfet row keeps every nfet diffusion within 11.87 µm of a tap at
       the largest legal sizes, for 0.495 µm of height and about 3 fJ at
       ff_cold. ``drawable`` gives the sizer the tap reach of any sizes.
     - in force
     - Sixteen size corners (``tests/cases/size_corners``) through the drawn
       checks of ``signoff run`` in ``make test``. Unit tests
       ``via1_cuts_coincide_or_keep_their_spacing``,
       ``largest_legal_sizes_draw_within_latch_up_reach`` and
       ``tap_reach_takes_the_nearest_tap_at_the_worst_point``. As a score,
       not a gate, ``scripts/size_sweep.py --count 200 --seed 1 --signoff``
       drew all 200 sizings clean.
   * - R16
     - The bench tests passed a weakened alternating bench. With the
       wrong-decision threshold lowered to 0.1 V, or the sample moved to
       2.04 ns, ``cargo test --test benches`` still passed, and on the
       0.6 µm reset switch layout the bench then reported 0 wrong decisions
       where the real bench reports 4.
     - medium
     - Stand-in cases whose decisions leave a 0.71 V split at the sample, or
       come after it, must count all eight cycles wrong. Both weakenings are
       kept as deliberate test bug patches in ``tests/faults`` and applied to
       copies of the deck.
     - in force
     - Bench tests ``alternating_counts_a_split_short_of_half_as_wrong``,
       ``alternating_counts_a_decision_after_the_sample_as_wrong`` and
       ``alternating_weakened_decks_pass_the_wrong_cycles``.
   * - W12
     - The least split column of the reset width table in the Sense
       amplifier datasheet did not hold for its drawing. At 0.84 µm, 7.0 mV
       gave 4 wrong decisions and 7.2 mV was the first split with none, and
       at 0.72 µm 10.1 mV was the first with none, against 7.0 and 9.7 mV in
       the table. The probe that made the table was not kept.
     - low
     - The probes are committed (``probes/probe.py`` with
       ``probes/least_split.sp``). The least split is bisected and then every
       0.1 mV step up to the bench split is run, because the count of wrong
       decisions need not fall monotonically, and the table gives the largest
       split with a wrong decision beside it. On today's drawing the least
       split is 7.2 mV at 0.84 µm and 10.4 mV at 0.72 µm.
     - in force
     - ``python3 probes/probe.py row --set reset.finger_width_um=W``, named in
       the datasheet, section "Sizes". Not part of CI.
   * - W13
     - The surroundings of the input row were not point-symmetric. The DP
       lane lay 420 nm above the INP strap and the DN lane 460 nm below the
       INN strap, so wherever another row is wider than the input row the
       INP and INN met2 runs out to their trunks coupled unequally to DP and
       DN. DP–INP exceeded DN–INN by 0.040 fF with every group at
       1.0 µm × 4 × 0.15 µm, by 0.17 fF at the size corner tail_wide_long and
       by 0.77 to 0.79 fF at nfet_latch_wide and largest. A probe by the
       offset method of the Sense amplifier datasheet gave +0.95 mV and
       +6.24 mV at tt at the first two, most of it from that pair. At the
       committed sizes the pair differed by 0.008 fF.
     - high
     - The first lane above a point-symmetric row stands as far above its
       top strap as the last lane below it stands below its bottom strap,
       which adds 40 nm of height. At the committed sizes DP–INP and DN–INN
       now agree within 0.003 fF. A probe on a copy of the generator with the
       same change gave +0.25 mV and +1.20 mV at tt at the two sizes above.
     - in force
     - Unit test ``lanes_beside_the_input_row_stand_alike_from_its_straps``.
       The nominal offset at size corners stays in the pending list
       (``project:review:nominal_offset``).
   * - W14
     - INN faces the tail row's CLK gates and INP faces the nfet latch row's
       output gates, so the clock and the outputs couple unequally into the
       inputs, which matters once the inputs have source impedance. At the
       size corner many_narrow CLK–INN is 0.111 fF against 0.029 fF for
       CLK–INP, and INP couples 0.200 fF to the outputs against 0.017 fF for
       INN. With a 20 fF, 1 MΩ bit line on each input and W13 mended, a probe
       gave +3.28 mV of offset at tt there, and +0.28 mV with those pairs at
       their means.
     - medium
     - Not mended. The shapes that carry the coupling are not yet found. The
       choice lies between shielding the input straps from the rows beyond
       their channels and carrying the offset in the offset budget.
     - open: nominal offset bench not built
     - A row in the pending list holds the case
       (``project:review:nominal_offset``, with bit line capacitance at size
       corners).
   * - W15
     - The design file takes 1 to 32 fingers for every group but refuses an
       odd tail count, which the architecture does not state, so a sizer that
       draws from the stated ranges would propose tails that cannot be drawn,
       and the smallest tail is 2 × 0.42 µm.
     - low
     - The datasheet states that the tail count is even, and the sizer is to
       count tail fingers in pairs. An odd tail is not drawn, because the
       halves of the tail row mirror.
     - in force
     - Unit test ``odd_tail_finger_count_fails``.
   * - W16
     - Magic books a dummy whose drain and source are both TAIL with one
       side of its diffusion, and with capacitance-only extraction gave the
       other terminal of the first dummy the whole TAIL diffusion again
       (2.11 µm\ :sup:`2`, 19.5 µm), which made the sign-off figures 2.3%
       slower at ss_hot and 1.9% higher in energy at ff_cold.
     - low
     - Replaced by R26: no device has drain and source on one net, so the
       booking no longer arises, and the sizing netlist books the drawn
       diffusion.
     - closed
     - As R26.
   * - W17
     - The wiring capacitance of the sizing netlist is scaled by each net's
       drawn wire length, which does not follow the distance over which two
       nets run side by side. At size corners that change several groups at
       once the scaled wiring of a net misses its extraction by up to −60%
       (CLK of ``largest``) and +167% (TAIL of ``nfet_latch_wide``), and the
       clock share of ``many_narrow`` comes out 9.8 to 10.0% high.
     - medium
     - None in the scaling yet. A chosen point is extracted again before it
       is committed (``make views``), and its own wiring serves the next
       run. The clock share of ``many_narrow`` is a listed miss of the
       agreement gate.
     - open: scaling by the side-by-side run of each pair of nets not built
     - Agreement gate of ``make test`` with ``tests/cases/agreement/misses.txt``,
       and the wiring study of the Sense amplifier datasheet, section
       "Sizing netlist" (``python3 scripts/agreement.py wiring``).
   * - W18
     - Changing a width or length by ``alterparam`` and ``reset`` instead of
       writing it on the instance moves the figures under the kit's HSPICE
       compatibility mode, which sign-off uses: on the committed schematic
       at ss_hot the decision delay goes from 0.339073 to 0.339999 ns
       (0.27%) and the energy from 109.6355 to 109.7689 fJ. A sizer that
       changes sizes that way measures a slightly different circuit from
       the one signed off.
     - low
     - The engine writes every size as a number and sources each
       individual's deck afresh in its long-lived ngspice, on a model file
       that holds only nfet_01v8 and pfet_01v8, which takes 88 ms instead of
       about 5 s for the whole library.
     - in force
     - ``python3 probes/engine.py params``. ``cargo test --release --test
       engine``, in which the engine gives sign-off's figures to the ten
       printed digits at three corners on four netlists.
   * - W19
     - ngspice 45 in pipe mode keeps its "hit return for more" pager for
       some commands and counts their lines across commands. After 22 such
       lines it reads its answer from the next command, swallows the end
       marker and waits for ever.
     - medium
     - The runner starts ngspice with a screen height of 10\ :sup:`9` lines
       and asks for the scale vector with ``display``, which does not page.
     - in force
     - Integration test ``pager_never_waits_for_a_key`` in
       ``tests/ngspice.rs``, which hangs rather than fails if the pager
       returns, so CI stops at its own limit.
   * - W20
     - The transient bench takes 1 ps as its largest step, so every run
       takes about 5,000 time points whatever the sizes. An evaluation at
       three corners costs 1.8 core-seconds over a full sizing run and about
       3.7 over its first, wide generations, above the plan's 1.3
       core-second bar before any noise kick, and a full run of 10,000
       evaluations took 48 minutes with 6 workers.
     - medium
     - The sizer runs its own loop bench at a 4 ps largest step, whose
       transient figures the engine test holds within 0.1% of sign-off's
       (row R27).
     - open: 1.40 core-seconds per evaluation in the committed run
     - ``loop_bench_gives_the_transient_figures_of_signoff_at_three_sizings``
       in ``cargo test --release --test engine``. 1.40 core-seconds per
       evaluation in the committed run ``runs/sa_latch_s1_p64_g156``, and
       2.07 before against 1.12 after on ``tests/cases/batch/cost_sample.csv``
       (Sizer, section "Cost").
   * - W21
     - Polynomial mutation with ηm = 20 seldom moved a finger count: a shift
       of a few percent of the range snapped back to the same point of a
       lattice of two to four counts. A mutation changed the input count
       (4 to 8 in steps of 2) 0.17% of the time, the tail count 1.6% and the
       counts from 1 to 4 1.65%, and simulated binary crossover of parents
       with 4 and 8 input fingers gave no other count in 200,000 children.
       In the 64 × 156 run at seed 1 made by commit 356ccb8, in which only
       the first cut was feasible in the first generation, all 429 points of
       the front kept the first cut's counts.
     - medium
     - A mutation that snaps back to the parent moves one lattice point in
       the direction of its shift, or the other way at a bound, so that
       every mutation of a count changes it. Continuous variables and the
       10 nm grid of widths and lengths are hardly touched by the rule.
     - in force
     - Unit test ``mutation_moves_a_count_every_time_it_fires``.
       ``cargo test --release --lib count_moves -- --nocapture`` prints the
       rates of both operators. Finger counts on the front in the report of
       the committed run (sizer description, section "Committed run").
   * - W22
     - The front of a run was its last population's first front. NSGA-II
       drops points of a crowded front to keep its population size, so in a
       64 × 156 run on a stand-in problem 29 of the 64 rows were dominated by
       feasible points that the same run had simulated and dropped, and 4
       of 64 rows repeated a sizing.
     - medium
     - The front is taken from every outcome of the run, each sizing once,
       and the outcomes are kept in ``evaluations.csv`` beside the
       checkpoint so that a resumed run has them too.
     - in force
     - Unit test ``archive_keeps_every_non_dominated_feasible_point_once``.
       ``make size-smoke``, in which a resumed run gives the same front,
       outcomes and counts as a straight one.
   * - W23
     - A resume took a different wiring file without notice, so one front
       mixed two circuits. The bench, the specification and the kit's model
       files could change under a run the same way.
     - medium
     - The checkpoint holds a fingerprint of the wiring file, the bench,
       the specification and the model file of every corner, and a resume
       with any of them changed is refused.
     - in force
     - Test ``a_run_resumes_only_with_its_own_settings`` in
       ``tests/sizing.rs``, for the wiring file.
   * - W24
     - Committed sizes outside the sizer's finger ranges entered the first
       generation snapped to the nearest counts, while the report named the
       design file as the first individual.
     - low
     - Such sizes do not join the first generation, and the report says why.
     - in force
     - Test ``committed_sizes_outside_the_ranges_are_named_and_left_out``.
   * - W25
     - An infinite objective, for example a maximised gain that divides by
       zero, ranked as the best value of its front.
     - low
     - A value that is not finite is the worst value in either sense.
     - in force
     - Unit test ``infinite_objectives_count_as_worst_in_either_sense``.
   * - W26
     - The code version came from the git tree of the working folder, so a
       run started from another repository recorded that repository's
       commit, and a stale binary recorded the tree's.
     - low
     - The version is described by git when the binary is built.
     - in force
     - None beyond the version line of every run report.
   * - W27
     - ``madlatch evaluate`` dropped input columns other than the variables
       and wrote the variables in its own order, so a scheduler could match
       rows only by position.
     - low
     - Every input column is written back as it came, in its order, before
       the figures.
     - in force
     - Unit test ``batch_output_keeps_the_input_columns``.
   * - W28
     - Two ``madlatch evaluate`` batches with the default work folder would
       write one worker's netlist over the other's and simulate each other's
       sizes without an error.
     - medium
     - A lock file with the process number holds the work folder, and a
       second process is refused while the first runs.
     - in force
     - Test ``a_work_folder_in_use_is_refused_and_a_stale_lock_taken_over``.
   * - R23
     - The sizer's constraints omitted the project's alternating rows, which
       sign-off judges. The least-energy, middle and fastest points of the
       front of the run before (rows 1, 145 and 288 of 288), drawn,
       extracted and signed off, failed alternating_wrong at tt and ss_hot
       (and the fastest also at ff_cold), because 0.42 µm reset switches
       leave the last decision on the outputs. The sizing netlist failed
       the same way.
     - high
     - The constraints are every row that sign-off judges on the transient
       and alternating benches, at every corner where it judges it, read
       from the specification and the project's rows of the sign-off
       configuration (Sizer, section "Objectives and constraints"). A new
       run replaced the committed one, and ``make front`` signs off the
       least-energy, middle and fastest points of the committed front.
     - in force
     - ``make front`` in ``make test``: rows 1, 61 and 121 of the new front
       end with no failing row outside the pending list. Engine test
       ``loop_rejects_the_old_front_points_for_their_alternating_decisions``
       on ``tests/cases/sizing/alternating_*.toml``. Unit test
       ``goals_hold_every_transient_row_at_every_corner``.
   * - R24
     - A constraint set at the limit on the sizing netlist fails after
       extraction. The fastest point of the run before predicted 249.7 fJ
       at ff_cold and signed off at 252.6 fJ (+1.2%).
     - medium
     - Each constraint carries a guard band, the largest difference of
       either sign between the sizing netlist and the extraction for its
       figure in the agreement table, which ``make agreement`` writes as
       ``netlist/sa_latch.agreement.csv`` and holds to the committed file.
       The run report states each band and its source (decision 20.10%,
       reset 22.39%, energy 6.01%).
     - in force
     - The fastest point of the new front predicts 234.97 fJ at ff_cold and
       signs off at 237.7 fJ in ``make front``. Unit tests
       ``bands_tighten_the_limits_as_a_hand_calculation``,
       ``a_figure_just_past_each_banded_limit_is_infeasible``,
       ``band_is_the_largest_difference_of_either_sign`` and
       ``garbled_agreement_tables_fail``.
   * - R25
     - Capacitance-only extraction is optimistic. At the committed sizes
       with resistance sign-off gave 0.511 ns decision and 0.401 ns reset
       delay at ss_hot and 232.3 fJ at ff_cold, against 0.484 ns, 0.371 ns
       and 238.2 fJ with capacitance only, and the sizing netlist, which
       followed the capacitance-only extraction within 0.4%, inherited the
       error.
     - high
     - Every cell is extracted with resistance (``parasitics = "rc"``), for
       sign-off, the wiring file and every size corner. The sizing netlist
       carries the contact resistance of every drawn column, the drawn poly
       gate straps as ladders, and a route resistance per group of
       terminals (a port, or the diffusion or gates of one row), fitted as
       a least-squares star to the extracted network beyond the drawn part
       (Architecture, sections 6 and 8).
     - in force
     - Agreement gate of ``make test`` on six sizings at tt, ss_hot and
       ff_cold, with its listed misses (``many_narrow``, ``wide_short``).
       ``python3 scripts/agreement.py elmore --gate``, which holds the reset
       delay that resistance adds, on the extraction and on the sizing
       netlist, to 0.67 to 1.5 of ln(10) R C from the extracted
       resistances. Unit tests ``three_resistors_lump_by_hand``,
       ``a_star_is_fitted_exactly``, ``reader_refuses_garbled_lines`` and
       ``a_group_with_no_path_fails``.
   * - R26
     - End dummies of the input row tied drain and source to TAIL. With
       capacitance-only extraction Magic booked the TAIL node's whole area
       again on the second terminal, and with resistance extraction it gave
       that terminal none (1.685 against 2.11 µm\ :sup:`2` drawn), so
       either booking differed from the drawing.
     - medium
     - End dummies tie their outer diffusion to VSS through the pad of
       their own VSS gate strap, the two dummies as point images (Sense
       amplifier datasheet, section "Layout"). The sizing netlist books the
       drawn diffusion, and the tool row of the pending list is removed.
       The change took 0.5 fF of wiring and 0.15 µm\ :sup:`2` of junction
       off TAIL, which moved the decision delay by −1.5% and the energy by
       −1.3% at every corner.
     - in force
     - ``madlatch junctions`` against the extraction of every size corner
       in ``make test``. Unit tests ``no_device_has_drain_and_source_on_one_net``,
       ``dummies_tie_their_outer_diffusion_to_their_gate_pads`` and
       ``sizing_netlist_books_the_drawn_dummy_diffusion``.
   * - R27
     - The 8-decision alternating bench costs 7 to 8 single transients, so
       running it at every corner in the loop would raise an evaluation to
       6 to 8 core-seconds.
     - high
     - The loop runs one transient per corner of its own bench
       (``benches/sizing_loop.sp``): the transient bench's cycle, whose
       four figures are measured as sign-off measures them, then the
       alternating bench's timing for a second decision with the same split
       and a last one against it. The first cycle is kept whole because a
       bench of two cycles, measured on the second, gave a decision delay
       2.3% short of sign-off's at tt on the committed sizes, and an energy
       window cut at the next clock edge gave 0.13% less energy. The step
       is 4 ps.
     - in force
     - ``loop_bench_gives_the_transient_figures_of_signoff_at_three_sizings``
       and ``loop_rejects_the_old_front_points_for_their_alternating_decisions``.
       1.40 core-seconds per evaluation in the committed run, above the
       1.3 bar.
   * - R28
     - A count with limit 0 cannot carry a guard band.
     - high
     - The loop holds the residue of the second decision on the outputs at
       the last clock rise below 10 mV, half the bench's split, after a
       low phase shortened from 1 ns by the 22.39% reset band, and also
       counts the wrong decisions of its three cycles. On the committed
       sizes the shortened phase leaves 14.95 mV at ss_hot and a wrong last
       decision, so the first cut is not feasible in the loop.
     - in force
     - Unit tests ``a_figure_just_past_each_banded_limit_is_infeasible``
       (residue 0.1% inside and outside), ``a_wrong_decision_is_infeasible_whatever_the_residue``
       and ``a_missing_alternating_figure_is_infeasible_with_its_reason``.
       Engine test ``loop_and_the_eight_decision_bench_pass_two_front_points_alike``.
   * - R29
     - Resistances scaled like capacitances run the wrong way at narrow
       fingers: contact resistance per finger falls with width, so scaled
       from a 1 µm reference a 0.5 µm pfet terminal would get 98 to 195 Ω
       where the extraction gives about 585 Ω.
     - high
     - Contact and diffusion resistance is computed per drawn column from
       its licon and mcon cuts and the kit's resistance per cut and per
       square, read from Magic's sky130A tech file. The fitted routes are
       not scaled with wire length: over the size corners they stayed near
       their committed values, and scaled with the wire length of their net
       they came out up to eight times too large (many_narrow decision
       delay +50% against +14.5% unscaled).
     - in force
     - Agreement gate on ``smallest`` (0.42 µm fingers), within 1.2%.
       Unit tests ``column_resistance_by_hand``,
       ``contact_cuts_are_the_drawn_ones``, ``drawn_resistance_by_hand``
       and ``values_are_those_of_the_kit_tech_file``.
   * - R30
     - A noise constraint would empty the front while no point meets the
       noise row, because constrained domination ranks an all-infeasible
       population by its summed violation alone.
     - high
     - The noise row is not a constraint of the loop. It is listed in the
       run report as an objective to be applied when a point is chosen,
       and noise is not measured in the loop yet.
     - open: noise not measured
     - Unit test ``noise_is_not_a_constraint_of_the_run``. A run with noise
       in the loop is not built yet.
   * - W29
     - The loop bench's 4 ps step gives the transient figures of
       ``many_narrow`` (32 fingers in every group) 0.22% away from
       sign-off's, and 2 ps and 3 ps give 0.20 and 0.23%, because the
       local truncation error sets the time points of that network.
     - low
     - None. The sizing lies beyond the sizer's finger ranges and the miss
       is far inside the bands.
     - listed miss
     - ``loop_bench_misses_by_a_fifth_of_a_percent_at_many_narrow_fingers``,
       which fails when the miss no longer occurs.
   * - W30
     - The datasheet and pending list called the offset and noise rows
       unbuilt, though the committed latch misses both, gave no input
       level, and said cells flipped at a rail share it.
     - medium
     - Documents corrected.
     - closed
     - None; documents only.
   * - T1
     - The loop read the residue at the half-rise crossing of the last clock
       edge, 50 ps after the edge starts, while the 10 mV limit rests on the
       reset width table of the datasheet, which reads it where the edge
       starts. The next decision has moved the outputs by then, so the loop
       read 24 to 35% low: 11.33 against 14.95 mV on the committed sizes at
       ss_hot, and 9.84 against 13.0 mV at a point of the first front of
       this change, which it accepted.
     - medium
     - The residue is read where the last clock edge starts, and the
       committed run was made again with it.
     - closed
     - Bench test ``loop_residue_matches_hand_calculation`` on the
       stand-in (30 ps of a 10 ps pull-up before the edge starts). The
       committed run ``runs/sa_latch_s1_p64_g156`` and ``make front``.
   * - T2
     - The agreement table has no row for the residue or the sampled split
       of the loop bench, so the residue is banded only by the low phase
       that the reset delay band shortens. The loop bench run on the
       extraction at the shortened low phase read the residue 7.6 to 19%
       higher than the sizing netlist at five points of the first front of
       this change, two accepted points
       came out above 10 mV, and at the least-energy point the last sample
       read −0.811 V against a half supply of 0.810 V on the sizing
       netlist and counted one wrong decision on the extraction.
     - medium
     - None yet. The agreement check should run the loop bench on both
       netlists, and the residue and the sampled split should carry bands
       of their own. Sign-off's 8-decision bench, with its 1 ns low phase,
       passed all five points with no wrong decision (residues of 0.0 to
       2.6 mV on the extraction).
     - open
     - ``make front`` signs off three points of every committed front with
       the 8-decision bench on the extraction.
   * - T3
     - The decision and energy bands come from ``many_narrow``, whose 32
       fingers per group lie beyond the sizer's finger ranges, and the
       decision band is a difference in which the sizing netlist is the
       slower, which cannot hide a violation of an upper limit. A point
       rejected only for 239.45 fJ at ff_cold signs off at 243.22 fJ and
       is faster than every point of the front.
     - low
     - None. The bands are no smaller than the largest difference of either
       sign in the agreement table, as the plan sets them. Bands from the
       sizer's own ranges and from the optimistic sign only (17.53% for
       decision and 3.57% for energy) would need the plan changed first.
     - open
     - Unit test ``builtin_bands_are_the_datasheet_table``.
   * - T4
     - The sizer read only the name, figure, limits and corners of a row. A
       row with ``at``, ``samples`` or ``statistic``, which ``signoff
       validate`` accepts, would have been held at nominal conditions only,
       without a message.
     - low
     - A held row with any of these settings stops the run with its name,
       and a stretch row, which gates nothing in sign-off, is not held.
       A unit test holds the limits file to the one that the sign-off
       configuration includes.
     - closed
     - Unit tests ``rows_are_held_only_at_their_corners`` and
       ``limits_are_the_file_that_the_signoff_configuration_includes``.
