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
the capture logic registers once per conversion and decodes.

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
                          Gray decode --> code[5:0], valid
```

## 1 Pins

The IP's pins are listed below. The analog core (mtb_core) and the logic
(mtb_logic) meet at the grants q1[5:0] and q2[0] and the input taps.

| Pin | Direction | Function |
|---|---|---|
| s | input | Signal event S, rising edge, 40 MHz, 50% duty |
| r | input | Reference event R, rising edge, 40 MHz, 50% duty |
| rst_n | input | Asynchronous reset of the capture logic, active low |
| code[5:0] | output | Two's complement code, floor(dt/LSB), held until the next conversion |
| valid | output | High once the first conversion after reset is captured |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | Ground |

## 2 Results

The figures below are from the CI run of commit 79fb676 on 2026-12-21 (`make
test` on a clean clone), which ended SIGNOFF PASS on both configurations.
Every converter bench simulates the drawn array from its extracted netlist
(capacitance only) with the other blocks from their schematics; signoff
labels such rows "met on the schematic" because not every block is drawn. The
model takes its parameters from block runs on the same netlists at each
corner. The cell mismatch bench simulates one schematic cell. The datasheet
(`doc/datasheet.rst`, section 4) gives every row at every corner with its
margin, written by `make datasheet` from the same run.

| Row | Limit | Figure, worst first | Corners | From |
|---|---|---|---|---|
| lsb | 14 to 32 ps | 14.67 ps ff_cold; 20.30 tt, 29.56 ss_hot, 30.68 ss_cold | all | extracted array |
| terr_typ | +-0.5 LSB | +0.069 LSB | tt | extracted array |
| terr | +-0.8 LSB | +0.109 LSB at ss_hot; -0.097 to +0.109 over all | all | extracted array |
| offset_sigma | 0.4 LSB | 0.159 LSB, 30 samples | tt | extracted array |
| metastability | +-1 LSB | code errors of -1 to +1 from 0.01 to 1 ps either side of M5, M1, M0 | all | extracted array |
| inl | +-1 LSB | +0.359 LSB at ss_cold; -0.357 to +0.359 over all | all | model |
| dnl | +-0.5 LSB | +0.198 LSB at ss_cold; -0.183 to +0.198 over all | all | model |
| model_agreement | +-0.25 LSB | +0.182 LSB at ss_hot (-16 LSB); -0.181 to +0.182 over all, -0.049 to +0.075 at the +-1 transitions | all | model against extracted array |
| energy | 4 pJ | 3.459 pJ | tt | extracted array, routed logic in kit transistors |
| function_typ | +-1 LSB | -1 to +1 over 24 conversions, 4 of them off by one | tt | extracted array |
| function | +-1 LSB | 0 at ss_hot, ss_cold and ff_cold over 8 conversions each | all | extracted array |
| logic_bench, logic_reset | 0 | 0 mismatches, 0 unknowns, with each corner's library | none | Icarus |
| flow_setup, flow_hold | 0 ns | setup 0.129 ns, hold 0.158 ns, both at the fast corner | slow, fast | routed logic, OpenSTA |
| flow_violations | 0 | 0 (routing, antenna, slew, capacitance, fanout) | | routed logic |
| dnl_stretch (stretch) | +-0.25 LSB | +0.198 LSB at ss_cold | all | model |
| jitter (stretch) | 0.15 LSB rms | 0.018 LSB rms at ss_hot and tt, an estimate from .noise | all | model |
| function_adjacent (project) | 1 | 1 | all | extracted array |
| decision_placement (project) | +-0.5 LSB | -0.223 LSB at ss_cold (M1) | all | extracted array |
| cell_path_sigma (project, stretch) | 0.10 LSB | 0.343 LSB, 30 samples, missed | tt | schematic cell |
| line16_lsb (array) | 14 to 32 ps | 14.73 ps ff_cold; 20.26 tt, 30.33 ss_cold | tt, ss_cold, ff_cold | extracted array alone |

The converter bench also gives the conversion time, first input edge to
completion, against the plan's budget of 5 ns at tt and 8 ns at ss: 3.75 ns
at tt, 6.07 ns at ss_hot, 6.24 ns at ss_cold and 2.44 ns at ff_cold. At
ss_hot, ss_cold and ff_cold the conversions after the +-5 ns points, at
mid-code, come out exact, so relaxation ends within the cycle. At tt the
conversion after +5 ns is the point 0.1 LSB above the -1 transition, one of
the four codes off by one below; the point 0.1 LSB above the -2 transition,
converted first from idle, is off in the same way. The drawn array passes DRC
with no violation, LVS (135 devices and 26 ports) and its row, in 1706 um2.
The crossing corners are in `doc/crossings.rst`, where every row is met.

The 24 conversions of the sweep at tt are drawn below against the ideal
staircase of the bench's own LSB and zero (doc/codes_tt.png, `make plot`
from the same CI run). The four codes off by one are the points 0.1 LSB
outside the transitions at -2, -1, +1 and +2, on the side of zero: in those
cycles these four transitions lay more than 0.1 LSB nearer zero than ideal.
The converter bench, converting single intervals from idle, placed the -1
and +1 transitions 0.09 LSB nearer zero than ideal at tt (-18.51 and +18.43
ps against an LSB of 20.30 ps). `make linearity` (`doc/linearity.rst`,
commit 79fb676) located all 63 transitions at tt and ss_cold: the
transistors' DNL reads -0.12 to +0.12 LSB at tt against the model's -0.04 to
+0.06, and -0.16 to +0.22 LSB at ss_cold against -0.18 to +0.20, with the
model within 0.20 LSB of every transition.

![Codes at tt](doc/codes_tt.png)

The cell path sigma leaves a DNL that the nominal model does not hold. With
0.343 LSB in every cell the width of codes 0 and -1 has a sigma of 0.77 LSB,
and the model puts the chance that code 0 is missing at 9 to 14% over the
corners (datasheet, section 7). The Tm-free version that follows this one
removes the term.

`signoff/pending` lists the stretch row of the cell path sigma, which gates
nothing. `signoff run signoff/muntimebalance.toml` ends SIGNOFF PASS.

## 3 Use

Two commands do all the set-up on a fresh machine from the project's root:

| Command | Does |
|---|---|
| `make demo` | builds the Python environment, the co-simulated logic and the layout, converts six intervals at tt and prints dt, code and ideal code of each as it finishes |
| `make test` | builds everything, runs the pytest tests and `signoff run` on both configurations in `signoff/`, whole; `.ci/run` calls it |
| `make crossings` | runs each block's shortest bench at the crossing corners, outside the sign-off, and writes `doc/crossings.rst` |
| `make linearity` | locates all 63 transitions in transistors at tt and ss_cold against the model, outside the sign-off, and writes `doc/linearity.rst` and `doc/linearity.png` |
| `make datasheet BUILD=...` | writes the datasheet's results table, mismatch table and curves from the output folder of a CI run |

The project needs these tools on PATH: ngspice 45 (with its XSPICE code
models and ivlng), Icarus Verilog 13, Yosys with read_slang, Magic, Netgen,
KLayout, OpenROAD and OpenSTA (`openroad`, `sta`), GNU make, Python 3 with its
venv module, the OpenROAD flow scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), and the IHP SG13G2 PDK under `$PDK_ROOT`. numpy, scipy, matplotlib and pytest are installed from PyPI into
`.venv` by the Makefile.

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
| mtb_tm | in out vdd vss | Matching delay Tm, slow rising and fast falling edge |
| mtb_mux | a b sel line pass vdd vss | line = sel ? a : b, pass = sel ? b : a, with its select inverter |
| mtb_dline | array ports, vdd vss | The unit array: 15 line pairs, the slow pair, E1's pass pair, 12 cell-input pairs; drawn by `layout/mtb_dline.tcl` |
| mtb_cell | ca cb line pass q1 q2 vdd vss | One cell: MUTEX, two Tm chains, multiplexer and its dummy, kit buffers to the logic |
| mtb_core | s r q1_5..q1_0 q2_5..q2_0 s_tap r_tap vdd vss | The converter, with wire-load estimates between blocks |
| mtb_logic | q1[5:0] q2_0 s r rst_n, code[5:0] valid | Capture and decode, SystemVerilog on sg13g2_stdcell |

The drawn array is shown below (doc/mtb_dline.png, from `make layout-picture`).
Units sit in rows of one orientation, each line in a contiguous run, with dummy
units at the row ends and a dummy row above and below.

![mtb_dline layout](doc/mtb_dline.png)

## 5 Benches

Each bench is a Python command in `benches/` that writes plain ngspice decks
around `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `circuits/mtb_cell.spice` and
`circuits/mtb_core.spice`, one folder for each run and one thread for each
ngspice run, or a plain deck (`benches/dline.sp`). S and R come from PWL
sources through sg13g2_buf_1 drivers. A transition is first estimated from the
edge-time difference at its deciding MUTEX's inputs, in a run stopped once that
MUTEX's grant has risen past vdd/2, then located to 0.05 LSB between two runs
that decide either way, which run to completion through the logic and confirm
the codes either side. A decision is read from the grant, not from the latch
at a fixed time, since the time that the MUTEX takes to resolve grows as the
separation at its inputs shrinks and as the corner slows. Searches are
limited by a count of runs. The measurement code is the package `mtb/`, with
its tests in `tests/`.

The error model (`mtb/model.py`) places each of the 63 transitions where the
residue at its deciding latch equals that latch's offset, t(k) = sum over the
cells above it of s_i(k) (D_i + m_i(k)) + o(k), and gives INL at every
transition and DNL of every inner code in the LSB of the +-16 slope. Each bench
that uses it makes its own block runs at its own corner (`benches/blocks.py`):
the extracted array between multiplexers fed by Tm chains and the latches and
Tm chains of the next cells (D_i, each line over its bypass, and the input
paths), a unit cell and cell E1 with each trace granted (m_i, the switched path
differences), a bisection of the latch offsets (o), and .noise of the unit pair
at its trip point (the jitter estimate, the pair's noise over its edge slope,
scaled by the square root of the pair delays that both traces cross).

The logic goes through the kit's stock OpenROAD flow by `make flow` (part of
`make all`): synthesis from the SystemVerilog, placement, a clock tree after
the delay cell and routing, timed by OpenSTA at the slow and the fast corner one
at a time on the routed netlist and its parasitics, with a 5% derate. The
constraints (`flow/mtb_logic.sdc`) check q1 against the delayed completion on
the same edge and hold against the grant hand-over after the first falling
input edge. The energy bench simulates the routed netlist in kit cells.

The table below lists the benches, their rows, and the wrong converter that
each figure is there to catch.

| Bench | Corners | Figures | Rows | Catches |
|---|---|---|---|---|
| converter | all | lsb_ps; terr_lsb at 0, +-8, +-16 LSB; conversion_ns; carry_model_error_lsb at -16, -8, -1, +1, +8, +16 LSB | lsb, terr_typ, terr, model_agreement | a gain error (lsb), a line off its weight (terr), S and R exchanged (negative LSB, the bench fails), a model that misses a line excess which cancels at the major carries but adds three times at +-1 (model_agreement) |
| sweep | all | code_error_lsb of 24 conversions at tt and 8 elsewhere, in cycles at 40 MHz; code_step_lsb of points one LSB apart | function_typ, function, function_adjacent | a stuck bit or lost codes (steps of 0 or 3), cell E2's multiplexer outputs swapped (codes off by 3 LSB in the CI runs of commits 8a52df5 to 14215f5), slow relaxation (wrong codes after +-5 ns) |
| metastable | all | code_error_lsb from 0.01 to 1 ps either side of the decisions of M5, M1 (+2) and M0 (+1); decision_error_lsb of M1 and M0 | metastability, decision_placement | a select landing between two edges (codes off by more than one), +1 or +2 transitions 0.5 LSB or more from ideal |
| offset | tt, 30 samples | offset_lsb in the sample's LSB | offset_sigma | mismatched input paths; a decode that loses the sign (codes either side of the zero, first three samples) |
| cellmismatch | tt, 30 samples | path_lsb of one cell | cell_path_sigma (project stretch row) | Tm and multiplexer mismatch in the +-1 transitions |
| energy | tt | energy_pj over 4 conversions, logic in kit transistors, codes checked | energy | extra switching (glitches, crowbar current in relaxation) |
| model | all | inl_lsb, dnl_lsb (largest of each sign); jitter_lsb, an estimate from .noise | inl, dnl, dnl_stretch, jitter | a line off its weight or a slow pair that adds nothing (DNL at the odd codes), a latch offset, cell E5 to E1 with trace b's Tm fed from ca (the planted model fault, DNL of -1.5 to -3.7 LSB over the corners) |
| logic | none | failures, reset_unknowns of the Icarus testbench, once for each standard-cell library | logic_bench, logic_reset | a capture edge too close to the last grant change, a flop left out of reset, the grant register clocked on the raw completion (the planted logic fault) |
| flow | none | setup_slack_ns, hold_slack_ns (worst of the slow and fast corner, each timed alone), violations | flow_setup, flow_hold, flow_violations | a completion delay too short for the grants (setup), hold repaired by delaying q1[0] past its own capture edge (hold), routing and antenna errors |
| dline | tt, ss_cold, ff_cold | lsb_ps of the 16 LSB line over its bypass, extracted array alone | line16_lsb (array configuration) | a unit pair drawn or sized wrong; with LVS, a gate link left out of the drawing (the planted layout fault) and a unit pair's resistor changed in the schematic alone (a planted circuit fault) |

Transitions at 0, +-8 and +-16 LSB are located to 0.05 LSB, so the transition
errors are known to that resolution. A bench's ideal never comes from the
points that it judges: the sweep and the metastable bench take their LSB and
zero from their own runs at the +-16 and 0 transitions.

## 6 Simulation cost

The costs below are from the same CI run, on 8 cores: 186.9 CPU-minutes
(user and system time of `.ci/run`, from `/usr/bin/time`) and 30.5 minutes
from start to end, against 180 CPU-minutes and 30 minutes, so this run is 4%
over the budget, which stands on the pending list. Each bench command prints
the CPU time of its Python process and its simulator runs, summed here over
the corners and samples; no command took more than 19.0 CPU-minutes. On a
machine with 2 cores the same work would take about 94 minutes by this
count; no run was made on 2 cores. The CPU time of the same work differs by
up to a factor of 1.5 between runs on this machine: the metastable bench, whose
code has not changed since commit 8a52df5, took 49.1 CPU-minutes here, 46.0 in
the CI run of 8a52df5 and 38.1 in that of 14215f5, and those two runs did the
same work in 167.8 and 134.3 CPU-minutes. At the speed of the run of 14215f5
the whole of CI would take about 150 CPU-minutes. The CI run of commit 7369b06,
whose code is that of 79fb676, ended SIGNOFF PASS on both configurations in
196.0 CPU-minutes and 31.9 minutes.

| Bench | Commands | CPU-minutes | Longest command |
|---|---|---|---|
| converter | 4 corners, with the model's block runs | 50.0 | 13.5 (ss_hot) |
| metastable | 4 corners | 49.1 | 14.5 (ss_cold) |
| sweep | 4 corners, 4 transients at tt | 40.4 | 19.0 (tt) |
| offset | 30 samples at tt | 20.1 | 1.2 |
| model | 4 corners | 6.4 | 1.7 |
| energy | tt | 5.4 | 5.4 |
| cellmismatch | 30 samples at tt | 3.4 | 0.1 |
| logic, flow | Icarus, 3 libraries; OpenSTA, 2 corners | under 0.1 | |
| planted model fault | model bench at 4 corners, patched copy | 7.6 | 2.1 |
| the rest | Python set-up, logic, layout and flow build (the flow 1.6), pytest, the array's DRC, LVS, extraction and row, the logic fault and the array's two faults | 4.5 | |
| Total | | 186.9 | |

`make crossings` (outside CI) ran 12 converter commands and 5 array runs;
its commands took 6.6 to 14.5 CPU-minutes each, 106 CPU-minutes in all.
`make linearity` (outside CI) runs two commands of three searches each and
took 221 CPU-minutes and 47 minutes on 8 cores for commit 79fb676.

## 7 Documents

- `doc/design_review.rst`: the review findings and where each is covered.
- `doc/design_notes.rst`: design failures met, with cause and fix.
- `doc/crossings.rst`: the crossing corners, written by `make crossings`.
- `doc/datasheet.rst`: the datasheet, with its results, mismatch table and
  curves written by `make datasheet` from a CI run.
- `doc/linearity.rst`: the long linearity run, written by `make linearity`.
