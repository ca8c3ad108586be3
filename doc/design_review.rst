.. ----------------------------------------------------------------------------
.. design_review.rst    review findings and where each is covered
.. ----------------------------------------------------------------------------

=====================================
MunTimeBalance design review findings
=====================================

1 Findings on the plan
======================

The plan was reviewed against the specification before any circuit was
designed, by working concrete cases through it. The table below lists each
finding with its failing case, its severity, the fix taken into the design and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 25 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The XOR chain gives offset binary. dt = +20.5 LSB gives q1 = 101110
       and b = 110100, which read as two's complement is -12.
     - code = {~b5, b[4:0]} with the chain unchanged. References use
       floor(dt/LSB), never the encoder equation.
     - tests/test_logic.py known answers (+20.5, -5.5, +8.5, -16.5 LSB and
       both lone edges), the logic bench, the sweep rows.
   * - R2
     - high
     - A capture clocked by the raw completion keeps the old b0 at
       dt = +1.5 LSB, so codes 1 and 2 mod 4 vanish.
     - The raw Gray bits q1[5:0] are registered on the completion delayed by
       sg13g2_dlygate4sd3_1 and decoded after the register.
     - Logic bench, whose grants change in the circuit's order and which
       fails a capture edge closer to the last grant change than the capture
       flop's setup time in the kit's Liberty at each corner; sweep bench,
       which holds codes one LSB apart to a step of exactly one (project row
       function_adjacent); energy bench, whose logic is in kit transistors.
   * - R3
     - medium
     - With dt = t(S) - t(R) the LSB reads negative and the lsb row fails.
     - dt = t(R) - t(S) everywhere.
     - tests/test_measure.py, S and R exchanged and the interval sign.
   * - R4
     - high
     - t(+1) = D16 - D8 - D4 - D2 - D1 carries three times each line's
       excess delay, so an excess of 0.15 LSB gives DNL -0.46 at code 0.
     - Allowances set from the DNL at +-1 LSB: excess 0.05, ratio 0.10,
       multiplexer 0.05, offset 0.05 LSB. Bypass wiring matched to the lines.
     - Metastable bench, which prints the decision points of M1 and M0
       (t(+2) and t(+1)); model bench (dnl row, every corner); converter
       bench (model against transistors at -1 and +1); ``make linearity``
       (doc/linearity.rst).
   * - R5
     - medium
     - The typical allowances added up to 0.5 LSB and left nothing for the
       search resolution.
     - Same reallocation as R4, 0.25 LSB at the major carries.
     - Converter bench, transitions located to 0.05 LSB.
   * - R6
     - medium
     - A capture armed at the R edge misses a conversion that S starts more
       than a conversion time earlier.
     - Armed by the first rising input edge of each cycle.
     - Sweep points at +-1, +-3 and +-5 ns at every corner.
   * - R7
     - medium
     - Recounted with flop clock energy, wires and crowbar current, the
       energy reached 4.05 pJ.
     - Pairs of at most 20 fF switched, capture flops clocked by the
       completion only, wires and crowbar in the budget.
     - Energy bench at tt.
   * - R8
     - medium
     - The Tm rule at 0.01 ps separation asked for far more than the plan
       gave, while the real hazard is a select that lands between two edges.
     - Tm covers the resolution at 1 ps plus select switching, with 1.3
       margin at ss_cold.
     - Metastable bench at every corner.
   * - R9
     - medium
     - The CPU count put CI at 31 to 53 minutes.
     - One worker for each command, root finding instead of bisection, a
       16-cycle sweep, faults aimed at short or typical-only rows.
     - The first circuit's CI took 86 minutes on 8 cores (about 480
       CPU-minutes), so this fix fell short. It is replaced by R12.
   * - R10
     - low
     - The offset bench divides by each sample's own LSB.
     - None. The sample's own 16-unit line gives its LSB, which differs from
       the typical one by that sample's mismatch only.
     - Offset bench.

2 Cases from the second review
==============================

Three further cases were found by reading the plan. Each held for the plan as
written and concerned a part that was not built then, and each part follows
the rule below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 1
     - The model agreement is checked only at the major carries. An excess
       of 0.2 LSB in every line passes there but narrows code 0 by 0.6 LSB,
       with every row met.
     - carry_model_error_lsb also takes the -1 and +1 LSB transitions, under
       the same 0.25 LSB limit at every corner. The metastable bench already
       locates t(+1).
     - Converter bench (carry_model_error_lsb at -16, -8, -1, +1, +8 and
       +16 LSB, model_agreement row at every corner).
   * - 2
     - q1[0] is both data and the source of the capture clock. Timed as an
       ordinary input, hold repair delays q1[0] past its own capture edge.
     - q1 to the capture flops is constrained as a same-edge setup check,
       latest data against earliest delayed completion, and hold is checked
       against the grant hand-over after the first falling input edge.
     - Flow bench (flow/mtb_logic.sdc; flow_setup and flow_hold rows,
       slow and fast corners timed one at a time).
   * - 3
     - The DNL budget gives 1 ps to random mismatch, but ten Tm chains and
       the cell paths sit in t(+1) and are left out.
     - The Tm chains and cell paths get their own mismatch allowance, from
       a fixed-seed run of one cell's path difference, and the model reports
       DNL with it.
     - The cell mismatch bench measures the sigma (finding R11), and the
       model gives the DNL at one and three sigma from it (datasheet,
       section 7).

3 Findings on revision 2
========================

The revised plan, with the LSB as half a unit pair, was reviewed again by
working cases by hand against the first circuit's netlists and notes. The
table below lists the four findings and where each is covered.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 25 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R11
     - high
     - t(0) is decided by M5 ahead of every Tm, while t(+1) carries
       Tm_a - Tm_b of all five cells. A Tm of about eleven pair delays has
       a sigma of 2 to 4 ps, so the width of code 0 has a sigma of 0.3 to
       0.6 LSB, and a three-sigma part has a missing code.
     - Tm devices sized for matching within the energy budget; the sigma of
       one cell's path difference measured over 30 fixed seeds and held by
       the project's stretch row cell_path_sigma (0.10 LSB); the dnl row
       judged on the nominal extracted model; the one- and three-sigma DNL
       given in the datasheet.
     - Cell mismatch bench (30 samples at tt); model bench (dnl row);
       datasheet, section 7 (DNL at one and three sigma).
   * - R12
     - high
     - Priced from a measured 30 to 40 s a conversion, the benches of the
       plan cost at least 270 CPU-minutes, 135 minutes on a 2-core machine
       against the 120 that CI has.
     - Search runs stopped once the deciding latch has resolved, and
       transitions estimated from the residue at the deciding latch's
       inputs; the last runs of each search carry the logic and confirm the
       codes; the idle operating point solved once a bench; 24 sweep cycles
       at tt and 8 at the other corners; faults aimed at short benches.
     - The CPU table of the README, from the CI run.
   * - R13
     - medium
     - Tm at 1.3 times the latch resolution alone leaves the select landing
       within 50 ps of an edge for separations of 0.56 to 1.57 ps at
       ss_cold, the metastable bench's 1 ps points among them.
     - Tm is 1.3 times resolution at 1 ps plus select settling at ss_cold
       (767 ps against 509 ps and 62 ps), and follows the latch over
       corners.
     - Metastable bench at every corner.
   * - R14
     - medium
     - Cell-input pairs with stronger restoring devices in their first
       inverter switch at about 0.53 V against 0.46 V for a line's first
       pair, so each line gains 3.8 ps over its bypass and code 0 loses
       0.36 LSB.
     - The cell-input pair keeps the unit pair's first inverter and takes
       its fast fall from its second stage only.
     - Converter bench (transition errors, and the model's carries at -1
       and +1 against the transistors), metastable bench (decision
       placement of M1 and M0).


4 Findings on the built converter and on revision 3
===================================================

The built converter was reviewed as a design review would, by reading its
netlists, benches, waveforms and drawn array, and the revised plan that adds
the anti-metastability mechanism was reviewed by working its cases by hand.
The table below lists each finding and what covers it. R23, R24 and R27 to
R34 concern the sorted-traces core, its drawing and the 8-bit version, which
are not built yet and stand on the pending list; the rule for each is kept
here for the work that builds them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R15
     - high
     - Every bench converted from the DC idle, while in operation the falling
       edge leaves the Tm stack nodes past the rails and Tm 9% shorter from
       the second cycle on.
     - Every single conversion starts from .ic values taken at the end of
       one 40 MHz cycle of its own circuit; holders give the stack nodes a
       defined idle.
     - Converter bench at every corner (tm_first_cycle_ps and
       tm_second_cycle_ps, rail_excursion_mv over the first cycle); design
       notes 39 and 44.
   * - R16
     - medium
     - Tm's timed edge rose at 3.3 mV/ps at the next pair's threshold, so
       threshold mismatch and noise became time about eight times more
       than in a line.
     - A 2.4 um output PMOS: 122 ps 10-90% at ss_cold; the stack re-trimmed
       to 1.37 times resolution plus select settling there.
     - Cell mismatch bench at tt and ss_cold (cell_path_sigma,
       lock_width_sigma); design note 45.
   * - R17
     - medium
     - At 0.01 ps at ss_cold the select lands inside the Tm edge and the
       codes are right only because both traces rise together.
     - The comments and the datasheet say so; the sorted core removes the
       case.
     - Metastable bench, which prints the residue at the next latch of every
       point against its 1 ps run.
   * - R18
     - high
     - The 0.01 ps points of M1 and M0 sat up to 1 ps from the latch's
       balance, because decisions jumped between runs.
     - A 5 ps largest step (2.5 ps at the fast process), under which the
       residue is smooth in dt (trtol 1 was tried and left jumps of 0.1 ps);
       0.01, 0.03, 0.1, 0.3 and 1 ps either side, placed by a fit of the
       latch's resolution law; a near point counts only when its resolution
       time puts the latch within twice its separation.
     - Metastable bench at every corner (metastability row, the separation
       reached printed for every point); design notes 40 and 41.
   * - R19
     - high
     - Mismatch at the lock point gated nothing, while the model put 94%
       of parts outside DNL +-0.5 LSB.
     - Binding project row lock_width_sigma, at most 0.16 LSB at tt and
       ss_cold; the Tm core keeps it on the pending list with its figure;
       the datasheet gives the part-level yield.
     - Cell mismatch bench (30 samples at tt and ss_cold); datasheet,
       section 7.
   * - R20
     - medium
     - The model's latch offsets were known to 1 ps, and its jitter took
       the unit pair's noise for the whole path.
     - Offsets to 0.05 ps, searched after a cycle of each grant; jitter from
       each block's own .noise at its trip point over its own slope.
     - Model bench (dnl, inl, jitter rows), converter bench
       (model_agreement); design notes 48 and 49.
   * - R21
     - medium
     - A cycle with no completion lost the next conversion too, valid
       never fell, and the outputs were unconstrained.
     - Arming on the inverse of the capture toggle; a per-conversion done
       output; output constraints in the SDC.
     - Logic bench (missed completions followed by normal conversions, done
       in every cycle); flow bench (code_valid_ns); design notes 51 and 52.
   * - R22
     - low
     - The SDC's conversion bound lay under the measured conversion time,
       which covered +-16 LSB only.
     - Conversion time at +-31.5 LSB in the converter bench; the SDC's bound
       above it with margin.
     - Converter bench (conversion_ns); flow bench.
   * - R23
     - high
     - In the drawn array a cell's line and bypass inputs lie 7 to 36 um
       apart, and 1 fF moves the next latch by 0.28 LSB.
     - Folded lines and matched routes in the drawing of the whole core.
     - Not built (pending: sorted-core-layout).
   * - R24
     - medium
     - Nothing checks the array's matching structure.
     - A structure check and a planted missing dummy with the drawn core.
     - Not built (pending: sorted-core-layout).
   * - R25
     - low
     - The MUTEX's comment said that the hand-over waits for the later
       event's fall.
     - The comment corrected with the measured cases.
     - Design note 47.
   * - R26
     - high
     - CI measured 121 to 196 CPU-minutes for the same work.
     - Runs cut below the deciding cell, searches from the model by secant,
       one cycle for the periodic state, one BLAS thread a command.
     - The README's cost table, from the CI run.
   * - R27 to R34
     - high to medium
     - The sorted core's relaxation, its cost, its stack order, its lines'
       mismatch, its bend, its input-inverter sizing, its edges of
       different kinds and its tap routes.
     - As in the plan, with the sorted core, its drawing and the 8-bit
       version.
     - Not built (pending: sorted-core, sorted-core-layout, eight-bit).
       The cell mismatch bench already measures the lines with each sample
       (R30); they give about 0.23 LSB of lock_width_sigma at tt against the
       0.12 estimated (design note 46).
