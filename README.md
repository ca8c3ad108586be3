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

The table below gives the figures measured so far, all from the CI run of
`signoff run signoff/muntimebalance.toml` on the schematic (sg13_lv transistors
with estimated wire loads). None comes from an extracted layout or from the
model yet, and the rows that are not met stand on the pending list.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| lsb | 14 to 32 ps | 26.5 | 41.8 | 41.9 | 17.7 | converter | pending at ss |
| terr_typ | +-0.5 LSB at tt | 0.00 | | | | converter | met |
| terr | +-0.8 LSB | 0.00 | 0.02 | 0.05 | 0.00 | converter | met |
| offset_sigma | 0.4 LSB | 0.11 (30 samples) | | | | offset | met |
| metastability | +-1 LSB | +-1 | +-1 | 0 | +1 | metastable | met |
| energy | 4 pJ | 3.54 | | | | energy | met |
| function_typ | +-1 LSB | 0 | | | | sweep | met |
| function | +-1 LSB | 0 | 55 | 35 | 0 | sweep | pending at ss |
| logic_bench, logic_reset | 0 | 0, 0 | | | | logic (Icarus) | met |
| model_agreement, inl, dnl | | | | | | model | pending, no model yet |
| flow_setup, flow_hold, flow_violations | | | | | | flow | pending, no flow yet |
| conversion time, not a row | | 5.58 ns | 8.85 ns | 7.59 ns | 3.68 ns | converter | |

Transitions are located to 0.05 LSB, so the transition errors are known to
that resolution. The worst value of each corner is given, with its sign where
it matters.

The converter's codes at tt track dt in both signs. The plot is drawn by
`make plot` from the sweep bench at tt in the same CI run (schematic):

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

The table below compares measured CPU times with the estimates of the
architecture document (section 7). Each ngspice run takes one core, and the
times come from the run folders of the CI run of signoff/muntimebalance.toml,
at tt unless named.

| Run | Estimate | Measured |
|---|---|---|
| One conversion of mtb_core (8.3 ns from the first edge, completion plus 1.5 ns, 5 ps step, reltol 1e-4) | 15 s | 30 to 40 s |
| One 25 ns cycle of the sweep, conversion and relaxation with the logic (50 ps step, reltol 3e-4) | 30 s | 50 to 55 s |
| converter bench, one corner | about 4 min | 20 to 23 min, 47 to 51 runs |
| sweep bench, one corner | 8 min | 13 to 15 min |
| metastable bench, one corner | 7 min | 45 to 48 min, 62 to 76 runs |
| offset bench, 30 samples | 9 min | 93 min, 3.1 min a sample |
| energy bench | | 9 min |
| Whole CI run (.ci/run) on 8 cores, fault included | 30 min aimed at | 86 min (5155 s) |

The converter's runs are long because Tm came out near 760 ps instead of
220 ps, so a conversion lasts 5.6 ns at tt, and because each transition is
confirmed by two full conversions.

## 6 Documents

- `doc/design_review.rst`: the review findings and where each is covered.
- `doc/design_notes.rst`: design failures met, with cause and fix.
