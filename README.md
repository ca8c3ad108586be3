# MunTimeBalance

MunTimeBalance is a 6-bit bipolar successive-approximation time-to-digital
converter (SA-TDC) for the phase detector of a 2.4 GHz all-digital PLL, on IHP
SG13G2 at 1.2 V. Once per 40 MHz reference cycle it measures the interval
dt = t(R) - t(S) between the rising edges of the reference event R and the
signal event S, and gives a two's complement code from -32 to +31, ideally
floor(dt/LSB), with an LSB of about 20 ps.

It is the feedforward SA-TDC with a single set of delay lines. Cell E5 decides
which event came first and sends the earlier one through the 16 LSB line, cells
E4 to E1 do the same with the 8, 4, 2 and 1 LSB lines, and cell E0 only
decides. The lines are built of asymmetric inverter pairs: a wide NMOS drives
the rising edge in the first inverter and a wide PMOS, through a poly resistor,
in the second. One unit pair is two LSB. The 1 LSB line is a slow pair of three
LSB against a unit pair on the bypass. The MUTEX grants form a Gray code, which
the capture logic registers once per conversion and decodes. The matching delay
Tm in each cell holds both events back until the MUTEX's grant has set the
multiplexer; it is the part that the anti-metastability mechanism of the next
version removes.

One cell Ei (i = 5..1) is drawn below, then the chain of cells.

```
        +---> Tm ---- ta ---+   line = g1 ? ta : tb
        |                   +-> mux ------------------> line of 2^(i-1) LSB
 ca_i --+--> MUTEX Mi -- g1 +-- sel                    (the earlier event)
        |           |-- g2 --> dummy select load
 cb_i --+--------------------+-> mux ------------------> bypass
        |                   |   pass = g1 ? tb : ta
        +---> Tm ---- tb ---+
                    g1, g2 --> sg13g2_buf_1 --> q1[i], q2[i]

 S --> inbuf --> pair_in --> ca5 --+                      +--> pair_in --> cb4
                                   | E5 --> 16 LSB line --+
 R --> inbuf --> pair_in --> cb5 --+   --> bypass --------+--> pair_in --> ca4
                                                                   |
         E4 (8 LSB), E3 (4 LSB), E2 (2 LSB), E1 (slow pair against unit pair)
                                                                   |
                                       pair_in --> ca0, cb0 --> MUTEX M0
 q1[5:0], q2[0], S, R --> mtb_logic: capture on the delayed completion,
                          Gray decode --> code[5:0], valid, done
```

## 1 Pins

The IP's pins are listed below. The analog core (mtb_core) and the logic
(mtb_logic) meet at the grants q1[5:0] and q2[0] and the input taps.

| Pin | Direction | Function |
|---|---|---|
| s | input | Signal event S, rising edge, 40 MHz, 50% duty |
| r | input | Reference event R, rising edge, 40 MHz, 50% duty |
| rst_n | input | Asynchronous reset of the capture logic, active low |
| code[5:0] | output | Two's complement code, floor(dt/LSB), held until the next capture |
| done | output | High from the capture of a conversion to the next cycle's first rising input edge; stays low through a cycle without completion |
| valid | output | High once the first conversion after reset is captured |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | Ground |

The code is valid 2.22 ns after the completion (q1[0] or q2[0]) at the slow
corner and 0.93 ns at the fast one, and done rises 3.56 to 4.05 ns and 1.53 to
1.71 ns after it, at least 0.3 ns after the last code bit (OpenSTA on the
routed logic, 5% derate, flow bench of the CI run of commit 4ed9816). A reader
clocks the code on the rising edge of done. A lone input edge, the other
input missing, completes as an interval beyond the range does: the code reads
+31 (S alone) or -32 (R alone) and done rises, so done does not flag a missing
edge. A cycle whose completion never comes leaves done low and loses only its
own code: the next cycle's first edge arms the capture again.

## 2 Results

The figures below are from the CI run of commit 4ed9816 on 2026-12-21 (`make
test` on a clean clone), which ended SIGNOFF PASS on the drawn array and
SIGNOFF OPEN on the converter, with lock_width_sigma the only item open.
Every converter bench simulates the drawn array from its extracted netlist
(capacitance only) with the other blocks from their schematics; signoff
labels such rows "met on the schematic" because not every block is drawn.
Every single conversion starts from the periodic state of a 40 MHz cycle
(section 5). The model takes its parameters from block runs on the same
netlists at each corner. The mismatch benches simulate schematic cells. The
datasheet (`doc/datasheet.rst`, section 4) gives every row at every corner
with its margin, written by `make datasheet` from the same run.

| Row | Limit | Figure, worst first | Corners | From |
|---|---|---|---|---|
| lsb | 14 to 32 ps | 14.75 ps ff_cold; 20.31 tt, 29.25 ss_hot, 30.47 ss_cold | all | extracted array |
| terr_typ | +-0.5 LSB | -0.032 LSB | tt | extracted array |
| terr | +-0.8 LSB | +0.069 LSB at ff_cold; -0.059 to +0.069 over all | all | extracted array |
| offset_sigma | 0.4 LSB | 0.164 LSB, 30 samples | tt | extracted array, schematic blocks with mismatch |
| metastability | +-1 LSB | code errors of -1 to +1 at 0.01, 0.03, 0.1, 0.3 and 1 ps either side of M5, M1, M0 | all | extracted array |
| inl | +-1 LSB | +0.321 LSB at ss_cold; -0.317 to +0.321 over all | all | model |
| dnl | +-0.5 LSB | +0.226 LSB at ss_cold; -0.150 to +0.226 over all | all | model |
| model_agreement | +-0.25 LSB | +0.085 LSB at ff_cold (-16 LSB); -0.064 to +0.085 over all, -0.021 to +0.038 at the +-1 transitions | all | model against extracted array |
| energy | 4 pJ | 3.651 pJ, dt within +-32 LSB | tt | extracted array, routed logic in kit transistors |
| function_typ | +-1 LSB | -1 to +1 over 24 conversions, 3 of them off by one | tt | extracted array |
| function | +-1 LSB | 0 at ss_hot, ss_cold and ff_cold over 8 conversions each | all | extracted array |
| logic_bench, logic_reset | 0 | 0 mismatches, 0 unknowns, with each corner's library | none | Icarus |
| flow_setup, flow_hold | 0 ns | setup 0.127 ns, hold 0.202 ns, both at the fast corner | slow, fast | routed logic, OpenSTA |
| flow_violations | 0 | 0 (routing, antenna, slew, capacitance, fanout) | | routed logic |
| dnl_stretch (stretch) | +-0.25 LSB | +0.226 LSB at ss_cold | all | model |
| jitter (stretch) | 0.15 LSB rms | 0.138 LSB rms at ss_hot; 0.083 to 0.138, an estimate from .noise | all | model |
| function_adjacent (project) | 1 | 1 | all | extracted array |
| decision_placement (project) | +-0.5 LSB | -0.139 LSB at ss_cold (M1); -0.139 to +0.129 over all | all | extracted array |
| cell_path_sigma (project, stretch) | 0.10 LSB | 0.402 LSB, 30 samples, missed | tt | schematic cell |
| lock_width_sigma (project) | 0.16 LSB | 1.107 LSB at ss_cold, 0.948 at tt, 30 samples each, missed and pending | tt, ss_cold | schematic cell and lines |
| line16_lsb (array) | 14 to 32 ps | 14.73 ps ff_cold; 20.26 tt, 30.33 ss_cold | tt, ss_cold, ff_cold | extracted array alone |

The converter bench also gives the conversion time from the first input
edge to completion over the whole range, at the ends of +-31.5 LSB and in
every final run: 3.50 to 3.83 ns at tt, 5.59 to 6.07 ns at ss_hot, 5.81 to
6.31 ns at ss_cold and 2.29 to 2.53 ns at ff_cold. The constraints of the
logic take 2.1 and 7.6 ns as its bounds. Tm of cell E5 is 465.2 ps at tt in
the cycle from the idle and 464.9 ps in the next, and within 1.7 ps of each
other at every corner (774.0 and 772.3 ps at ss_cold). The node farthest
beyond the rails over that cycle is the inner node sa1 of M0's NAND stack,
192 mV past a rail at ff_cold with vdd at 1.32 V and 175 mV at tt, for a
short part of the falling edge. The kit's process specification (sections
2.1 and 2.2) allows these devices gate voltages up to 1.65 V at 125 C and
gives a drain-source breakdown of at least 2.0 V, and it states no separate
limit for a node beyond a rail. Before the Tm stacks had holders, their inner
nodes sat 408 mV above vdd at ff_cold until the next rising edge (design note
44).

The metastable bench places its points either side of each latch's balance
by a fit of the latch's resolution law and counts a near point only when its
resolution time puts the latch within twice its separation (section 5). In
the same run the points meant for 0.01 ps reached the latch at 0.002 to
0.019 ps, and those for 0.03 ps at 0.007 to 0.056 ps, at every corner and at
M5, M1 and M0; the time constants were 31 to 33 ps at tt, 54 to 55 ps at
ss_hot, 68 to 70 ps at ss_cold and 20 ps at ff_cold. At ss_cold a 0.01 ps
point moves the residue at the next latch by up to 0.31 ps against its 1 ps
run (M1 to M0): the latch then resolves in about 0.9 ns, and its select lands
after Tm (0.77 ns) has started the edge. The codes stay within one LSB
because both traces are late together.

The 24 conversions of the sweep at tt are drawn below against the ideal
staircase of the bench's own LSB and zero (doc/codes_tt.png, `make plot` from
the same CI run). The three codes off by one are the points 0.1 LSB outside
the transitions at -2, -1 and +2, on the side away from zero: codes 0 and -1
are about 0.07 LSB wide of ideal on each side at tt (the converter bench
located -1 and +1 at -21.54 and +21.84 ps against an LSB of 20.31 ps), because
the 1 LSB line reads 0.91 LSB with the sharper Tm edge. The model places
these transitions within 0.03 LSB of the transistors.

![Codes at tt](doc/codes_tt.png)

The cell path sigma leaves a DNL that the nominal model does not hold. With
0.402 LSB in every cell and the lines' own sigmas, the width of codes 0 and
-1 has a sigma of 0.94 LSB at tt, and in 4000 modelled parts 1.7% lie within
DNL +-0.5 LSB and 80.5% have both codes 0 and -1 (datasheet, section 7). The
lines alone give 0.23 LSB of that sigma, so the Tm-free version that follows
must also match its line pairs better to meet lock_width_sigma.

`signoff/pending` lists lock_width_sigma, the stretch row of the cell path
sigma, and the parts of the specification not built yet (the Tm-free core,
its drawing and the 8-bit version). `signoff run signoff/muntimebalance.toml`
ends SIGNOFF OPEN.

## 3 Use

Two commands do all the set-up on a fresh machine from the project's root:

| Command | Does |
|---|---|
| `make demo` | builds the Python environment, the co-simulated logic and the layout, converts six intervals at tt and prints dt, code and ideal code of each as it finishes |
| `make test` | builds everything, runs the pytest tests and `signoff run` on both configurations in `signoff/`, whole; `.ci/run` calls it |
| `make pytest` | builds the Python environment, the co-simulated logic and its cell netlist, and runs the pytest tests, without the layout or the flow |
| `make crossings` | runs each block's shortest bench at the crossing corners, outside the sign-off, and writes `doc/crossings.rst` |
| `make linearity` | locates all 63 transitions in transistors at tt and ss_cold against the model, outside the sign-off, and writes `doc/linearity.rst` and `doc/linearity.png` |
| `make datasheet BUILD=...` | writes the datasheet's results, mismatch and transition tables and its curves from the output folder of a CI run |

For a PLL designer's system simulation, `mtb.tdc.Converter` turns a
corner's parameter file (the `parameters.toml` that the model bench writes
beside `model.csv`) into a function from dt to code, through the model's 63
transitions, with the model's jitter estimate and a mismatch draw, each from
a fixed seed:

```
from mtb.tdc import Converter
tdc = Converter("parameters.toml", jitter=True, seed=3,
                cell_sigma=9e-12, line_sigma=0.6e-12, part_seed=11)
codes = tdc(dt)          # dt = t(R) - t(S) in s, a number or an array
```

`doc/transitions.rst` holds each corner's 63 transition times of the same
model, from the CI run named in it.

The project needs these tools on PATH: ngspice 45 (with its XSPICE code
models and ivlng), Icarus Verilog 13, Yosys with read_slang, Magic, Netgen,
KLayout, OpenROAD and OpenSTA (`openroad`, `sta`), GNU make, Python 3 with its
venv module, the OpenROAD flow scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), and the IHP SG13G2 PDK under `$PDK_ROOT`. numpy, scipy,
matplotlib and pytest are installed from PyPI into `.venv` by the Makefile.

Sign-off uses `signoff`, the machine's sign-off command. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on the pending list, `signoff/pending`, which CI prints.
`signoff/mtb_dline.toml` signs off the drawn array (DRC, LVS and the line's
row) and `signoff/muntimebalance.toml` the converter.

## 4 Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`.

| Block | Ports | Function |
|---|---|---|
| mtb_inbuf | in out vdd vss | Edge buffer between the outside driver and cell E5 |
| mtb_pair | in out vdd vss | Unit pair, two LSB, asymmetric, with its resistor share |
| mtb_pair_slow | in out vdd vss | Unit pair with added gate load, three LSB, on E1's line path |
| mtb_pair_in | in out vdd vss | Cell-input pair: the unit pair's first inverter, fast fall |
| mtb_mutex | a b q1 q2 vdd vss | NAND latch with four-transistor filter; q1 rises when a rose first |
| mtb_tm | in out vdd vss | Matching delay Tm, slow rising and fast falling edge, stack nodes held at the rails in idle |
| mtb_mux | a b sel line pass vdd vss | line = sel ? a : b, pass = sel ? b : a, with its select inverter |
| mtb_dline | array ports, vdd vss | The unit array: 15 line pairs, the slow pair, E1's pass pair, 12 cell-input pairs; drawn by `layout/mtb_dline.tcl` |
| mtb_cell | ca cb line pass q1 q2 vdd vss | One cell: MUTEX, two Tm chains, multiplexer and its dummy, kit buffers to the logic |
| mtb_core | s r q1_5..q1_0 q2_5..q2_0 s_tap r_tap vdd vss | The converter, with wire-load estimates between blocks |
| mtb_logic | q1[5:0] q2_0 s r rst_n, code[5:0] valid done | Capture, decode and done, SystemVerilog on sg13g2_stdcell |

The drawn array is shown below (doc/mtb_dline.png, from `make layout-picture`).
Units sit in rows of one orientation, each line in a contiguous run, with dummy
units at the row ends and a dummy row above and below.

![mtb_dline layout](doc/mtb_dline.png)

## 5 Benches

Each bench is a Python command in `benches/` that writes plain ngspice decks
around `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `circuits/mtb_cell.spice` and
`circuits/mtb_core.spice`, one folder for each run and one thread for each
ngspice run, or a plain deck (`benches/dline.sp`). S and R come from PWL
sources through sg13g2_buf_1 drivers. The measurement code is the package
`mtb/`, with its tests in `tests/`.

Every bench first runs its circuit for one 40 MHz cycle at dt = 10 ps from the
DC idle, and every later single conversion starts from `.ic` values taken at
the end of that cycle, the state in which the IP meets a conversion in
operation (`mtb/periodic.py`). The sweep and the energy bench run whole cycles
anyway. Single conversions take a largest time step of 5 ps, at which the
solver's steps follow the limit, so that a latch's residue is smooth and
linear in dt; at 10 ps it moved in jumps of up to 1 ps between runs 0.01 ps
apart (design note 40). The metastable bench takes 2.5 ps at the fast
process, where 5 ps was still too coarse.

A transition is searched from an estimate (the model's, or the residue at the
deciding MUTEX's inputs) with runs that stop once that MUTEX's grant has risen
past vdd/2, on a copy of the core without the cells below it, which the edges
never reach before then. Two such runs give the transition by the secant of
their latch differences, or past both where they decided the same way, and
it is then located to 0.05 LSB between two final runs, which run to completion
through the co-simulated logic and confirm the codes either side. Searches are
limited by a count of runs.

The metastable bench finds each latch's balance from two runs stopped at its
decision, then converts at 1, 0.3 and 0.1 ps either side. A fit of the
resolution law t = a - tau ln|dt - z| to those runs places the runs at
0.03 ps, and the fit of all eight those at 0.01 ps. A run at 0.03 ps or less
counts only when its resolution time exceeds that of the 1 ps run on its side
by at least tau ln(1 ps / (2 s)), so that the latch sat within twice its
separation s; the others count when they lie within a factor of two of their
separation from the fitted balance. A run that does not count is made again,
within four runs a decision, and the bench fails if one still does not.
Every code is judged against the ideal transition of the bench's own LSB and
zero.

The error model (`mtb/model.py`) places each of the 63 transitions where the
residue at its deciding latch equals that latch's offset, t(k) = sum over the
cells above it of s_i(k) (D_i + m_i(k)) + o(k), and gives INL at every
transition and DNL of every inner code in the LSB of the +-16 slope. Each bench
that uses it makes its own block runs at its own corner (`benches/blocks.py`),
each from the periodic state of its own circuit: the extracted array between
multiplexers fed by Tm chains and the latches and Tm chains of the next cells
(D_i, each line over its bypass, and the input paths), a unit cell and cell E1
with each trace granted (m_i, the switched path differences), a secant search
of the latch offsets to 0.05 ps after a cycle of each grant (o), and the
jitter estimate. The jitter sums, over the blocks that both traces cross up to
cell 0, each block's noise from its own .noise at its own trip point over the
slope of its own edge there; Tm's slow stack node gives 96% of it at tt.

The logic goes through the kit's stock OpenROAD flow by `make flow` (part of
`make all`): synthesis from the SystemVerilog, placement, a clock tree after
the delay cell and routing, timed by OpenSTA at the slow and the fast corner one
at a time on the routed netlist and its parasitics, with a 5% derate. The
constraints (`flow/mtb_logic.sdc`) check q1 against the delayed completion on
the same edge, hold against the grant hand-over after the first falling
input edge, and the outputs within the hand-over with done after the code.
The energy bench simulates the routed netlist in kit cells.

The table below lists the benches, their rows, and the wrong converter that
each figure is there to catch.

| Bench | Corners | Figures | Rows | Catches |
|---|---|---|---|---|
| converter | all | lsb_ps; terr_lsb at 0, +-8, +-16 LSB; conversion_ns and conversion_min_ns over the whole range; carry_model_error_lsb at -16, -8, -1, +1, +8, +16 LSB; Tm in the first and second cycle, rail excursion | lsb, terr_typ, terr, model_agreement | a gain error (lsb), a line off its weight (terr), S and R exchanged (negative LSB, the bench fails), a model that misses a line excess which cancels at the major carries but adds three times at +-1 (model_agreement) |
| sweep | all | code_error_lsb of 24 conversions at tt and 8 elsewhere, in cycles at 40 MHz; code_step_lsb of points one LSB apart | function_typ, function, function_adjacent | a stuck bit or lost codes (steps of 0 or 3), cell E2's multiplexer outputs swapped (codes off by 3 LSB in the CI runs of commits 8a52df5 to 14215f5), slow relaxation (wrong codes after +-5 ns) |
| metastable | all | code_error_lsb at 0.01, 0.03, 0.1, 0.3 and 1 ps either side of the decisions of M5, M1 (+2) and M0 (+1); reach_ratio; decision_error_lsb of M1 and M0 | metastability, decision_placement | a select landing between two edges (codes off by more than one), +1 or +2 transitions 0.5 LSB or more from ideal |
| offset | tt, 30 samples | offset_lsb in the sample's LSB | offset_sigma | mismatched input paths; a decode that loses the sign (codes either side of the zero, first three samples) |
| cellmismatch | tt and ss_cold, 30 samples each | path_lsb of one cell, line16_lsb to line1_lsb, lock_width_lsb | cell_path_sigma (project stretch row, tt), lock_width_sigma (project row) | Tm and multiplexer mismatch in the +-1 transitions; lines and cell-input pairs that match too poorly for codes 0 and -1 |
| energy | tt | energy_pj over 4 conversions, logic in kit transistors, codes checked | energy | extra switching (glitches, crowbar current in relaxation) |
| model | all | inl_lsb, dnl_lsb (largest of each sign); jitter_lsb, an estimate from .noise | inl, dnl, dnl_stretch, jitter | a line off its weight or a slow pair that adds nothing (DNL at the odd codes), a latch offset, cell E5 to E1 with trace b's Tm fed from ca (the planted model fault) |
| logic | none | failures, reset_unknowns of the Icarus testbench, once for each standard-cell library | logic_bench, logic_reset | a capture edge too close to the last grant change, a flop left out of reset, a cycle without completion that loses the next code, done before the code, the grant register clocked on the raw completion (the planted logic fault) |
| flow | none | setup_slack_ns, hold_slack_ns (worst of the slow and fast corner, each timed alone), violations, code_valid_ns | flow_setup, flow_hold, flow_violations | a completion delay too short for the grants (setup), hold repaired by delaying q1[0] past its own capture edge (hold), routing and antenna errors |
| dline | tt, ss_cold, ff_cold | lsb_ps of the 16 LSB line over its bypass, extracted array alone | line16_lsb (array configuration) | a unit pair drawn or sized wrong; with LVS, a gate link left out of the drawing (the planted layout fault) and a unit pair's resistor changed in the schematic alone (a planted circuit fault) |

Transitions at 0, +-8 and +-16 LSB are located to 0.05 LSB, so the transition
errors are known to that resolution. A bench's ideal never comes from the
points that it judges: the sweep and the metastable bench take their LSB and
zero from their own runs at the +-16 and 0 transitions.

## 6 Simulation cost

The costs below are from the same CI run, on 8 cores: 97.2 CPU-minutes (user
and system time of `.ci/run`, from `/usr/bin/time`) and 14.9 minutes from
start to end, against 130 CPU-minutes and 25 minutes for this version. Each
bench command prints the CPU time of its Python process and its simulator
runs, summed here over the corners and samples; no command took more than 9.8
CPU-minutes. The CI runs of commits 2f95946 and 9faeb21, whose benches are
those of 4ed9816 with an unused switch removed and one shared check of the
warm-up cycle's end, gave the same figures and verdicts in 94.2 and 96.1 CPU-
minutes and 14.6 and 14.7 minutes. On a machine with 2 cores the same work
would take about 50 minutes by this count; no run was made on 2 cores. The
same work has measured up to 1.6 times more CPU on other hosts in earlier CI
runs, which would put this run near 155 CPU-minutes.

| Bench | Commands | CPU-minutes | Longest command |
|---|---|---|---|
| metastable | 4 corners | 33.7 | 9.8 (ss_cold) |
| converter | 4 corners, with the model's block runs | 21.3 | 6.4 (ss_cold) |
| sweep | 4 corners, 4 transients at tt | 16.2 | 7.7 (tt) |
| offset | 30 samples at tt | 7.3 | 0.8 |
| cellmismatch | 30 samples at tt and 30 at ss_cold | 6.0 | 0.1 |
| model | 4 corners | 3.5 | 1.0 |
| energy | tt | 2.8 | 2.8 |
| logic, flow | Icarus, 3 libraries; OpenSTA, 2 corners | under 0.1 | |
| planted model fault | model bench at 4 corners, patched copy | 4.3 | 1.2 |
| the rest | Python set-up, logic, layout and flow build, pytest, the array's DRC, LVS, extraction and row, the logic fault and the array's two faults | 2.2 | |
| Total | | 97.2 | |

The CI runs of the previous version took 121 to 196 CPU-minutes on
different hosts for fewer rows. Most of the saving comes from runs that stop at the deciding cell on a core without the
cells below it, searches that start from the model and close by secant in
two runs, offset samples whose cycle and searches take the core down to E5
only, a looser tolerance in the sweep's relaxations, and one BLAS thread a
command.

`make crossings` (outside CI) last ran on commit a7b016e, and `make
linearity` (outside CI) on commit 79fb676, before the periodic state and the
Tm holders; neither was run for this version. Their records in `doc/` name
their commits.

## 7 Documents

- `doc/design_review.rst`: the review findings and where each is covered.
- `doc/design_notes.rst`: design failures met, with cause and fix.
- `doc/crossings.rst`: the crossing corners, written by `make crossings`.
- `doc/datasheet.rst`: the datasheet, with its results, mismatch and
  transition tables and curves written by `make datasheet` from a CI run.
- `doc/linearity.rst`: the long linearity run, written by `make linearity`.
