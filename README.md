# MunTimeBalance

MunTimeBalance is a 6-bit bipolar successive-approximation time-to-digital
converter (SA-TDC) for the phase detector of a 2.4 GHz all-digital PLL, on IHP
SG13G2 at 1.2 V. Once per 40 MHz reference cycle it measures the interval
dt = t(R) - t(S) between the rising edges of the reference event R and the
signal event S, and gives a two's complement code from -32 to +31, ideally
floor(dt/LSB). It is the feedforward SA-TDC with a single set of delay lines:
cell E5 decides which event came first and sends it through the 16 LSB line,
cells E4 to E1 do the same with the 8, 4, 2 and 1 LSB lines, and cell E0 only
decides. The lines are built of asymmetric inverter pairs, whose wide NMOS and
wide PMOS carry the rising edge in about one LSB. The MUTEX grants form a Gray
code that the capture logic registers once per conversion and decodes.

```
 S -> inbuf -> a5 +--------------- cell Ei (i = 5..1) ---------------+ a(i-1)         +-- E0 ---+
                  | pair -> MUTEX Mi -> q1[i]                        |------...-------| pair x 2 |
 R -> inbuf -> b5 | pair -> Tm ---+-> mux: line = q1 ? a : b -> line of 2^(i-1) LSB -> b(i-1) MUTEX M0 |
                  |        Tm ---+-> mux: pass = q1 ? b : a ----------------------> a(i-1) +---------+
                  +--------------------------------------------------+
 q1[5:0], q2[0], S, R -> sg13g2_buf_1 -> capture on delayed completion -> decode -> code[5:0], valid
```

## 1 Results

The table below gives the figures measured so far. Every figure comes from the
schematic (sg13_lv transistors with estimated wire loads) in ngspice, from the
bench and corner named; none is from an extracted layout or the model yet.

RESULTS_TABLE

The converter's codes at tt track dt in both signs (sweep bench, tt,
schematic, `make demo` then `make plot`):

![codes at tt](doc/codes_tt.png)

## 2 Use

Two commands do all the set-up on a fresh machine from the project's root:

| Command | Does |
|---|---|
| `make demo` | builds the Python environment and the co-simulated logic, runs the converter at tt through 16 conversions and prints dt, code and ideal code of each |
| `make test` | builds everything, runs the pytest tests and `signoff run signoff/muntimebalance.toml`, whole; `.ci/run` calls it |

The project needs these tools on PATH: ngspice 45 (with its XSPICE code
models and ivlng), Icarus Verilog 13, Yosys with read_slang, GNU make, Python 3
with its venv module, and the IHP SG13G2 PDK under `$PDK_ROOT`. numpy, scipy,
matplotlib and pytest are installed from PyPI into `.venv` by the Makefile.

Sign-off uses `signoff`, the machine's sign-off command. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on the pending list, `signoff/pending`, which CI prints.

## 3 Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`.

| Block | Ports | Function |
|---|---|---|
| mtb_inbuf | in out vdd vss | Edge buffer between the outside driver and cell E5 |
| mtb_pair | in out vdd vss | Asymmetric inverter pair, one LSB |
| mtb_mutex | a b q1 q2 vdd vss | NAND RS latch with four-transistor filter; q1 rises when a rose first |
| mtb_tm | in out vdd vss | Matching delay Tm, slow rising and fast falling edge |
| mtb_mux | a b sel line pass vdd vss | line = sel ? a : b, pass = sel ? b : a, with its select inverter |
| mtb_dline | line and cell-input pair ports, vdd vss | The unit array of 31 line pairs and 12 cell-input pairs |
| mtb_core | s r q1_5..q1_0 q2_5..q2_0 s_tap r_tap vdd vss | The converter, with wire-load estimates between blocks |
| mtb_logic | q1[5:0] q2_0 s r rst_n, code[5:0] valid | Capture and decode, SystemVerilog on sg13g2_stdcell |

mtb_core buffers every grant and both input events with sg13g2_buf_1 on the
way to the logic (s_tap, r_tap). The logic's completion is q1[0] or q2[0]
delayed by sg13g2_dlygate4sd3_1.

## 4 Benches

Each bench is a Python command in `benches/` that writes plain ngspice decks
around `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `circuits/mtb_core.spice`, one
folder for each run, one thread for each ngspice run. S and R come from PWL
sources through sg13g2_buf_1 drivers. Transitions and decision points are found
with scipy's brentq on the deciding latch's differential voltage, read 60 ps
after its later input, and limited by a count of runs. The measurement code is
the package `mtb/`, with its tests in `tests/`.

| Bench | Corners | Figures |
|---|---|---|
| converter | all | lsb_ps, terr_lsb at -16, -8, 0, 8, 16 LSB, conversion_ns |
| sweep | all | code_error_lsb of 16 conversions at 40 MHz in one transient, both signs, three beyond the range on each side (to +-5 ns) |
| metastable | all | code_error_lsb at 0.01, 0.1 and 1 ps either side of the decisions of M5, M1 and M0 |
| offset | tt, 30 mismatch samples | offset_lsb |
| energy | tt | energy_pj over 8 conversions, logic in kit transistors, codes checked |
| logic | none | failures, reset_unknowns of the Icarus testbench |

## 5 Simulation cost

Every figure below is CPU time on one core of this machine, from the file
times of the runs in the CI run of signoff/muntimebalance.toml, at tt unless
named. The plan estimated 15 s for one conversion of mtb_core and as much again
for its relaxation.

COST_TABLE

## 6 Documents

- `doc/design_review.rst`: the review findings and where each is covered.
- `doc/design_notes.rst`: design failures met, with cause and fix.
