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

