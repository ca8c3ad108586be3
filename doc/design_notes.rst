.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

===========================
MunTimeBalance design notes
===========================

Each entry is a failure met while the design was brought up, with its cause and
the fix. Figures are from ngspice runs at the corner named, of the schematic
unless the entry names the extracted array.

1 Unit pair cannot reach 21 ps with a 4 LSB inactive edge
=========================================================

A sweep of the pair's four widths at tt (chain of pairs, 2 ps step) found no
size with a rising delay under 23.6 ps, even with the restoring devices at the
kit minimum width. With the inactive edge held to 4 LSB the fastest pair gave
30 ps. The cause is the junction and gate load of the active devices
themselves, which no ratio removes at 1.2 V in this process. The pair was sized
for 25.7 ps rising and 197 ps falling at tt (xn1 2.0 um, xp1 0.4 um, xn2
0.15 um, xp2 3.0 um), and the inactive edge is 7.7 LSB.

The same runs put the pair at 1.58 times its tt delay at ss (1.08 V, both
temperatures) and 0.67 times at ff_cold. The ratio of the two extremes, 2.36,
is wider than that of the lsb limits (32 over 14, 2.29), so no single pair size
meets the lsb row at every corner. The row stays pending at the slow corners
with its figure.

2 Select landing on a slow Tm edge
==================================

In the first assembled core the Tm chain ended in a long-channel stage whose
output rose over 400 ps into the multiplexer and its 4 fF wire. The MUTEX
select switched in the middle of that edge, so the switched path of a cell ran
up to 3.6 LSB slower than the static one and codes near zero were 2 to 3 LSB
off. The Tm output stage was given minimum-length devices, and Tm was made long
enough for the select to settle ahead of the edge.

3 Tm set by the MUTEX at ss_cold
================================

The first estimate of Tm (220 ps at tt) was far short. The NAND latch resolves a
1 ps separation in 273 ps at tt and 517 ps at ss_cold, with a time constant of
38 ps and 97 ps, because at 1.08 V and -40 C its devices sit near threshold at
the metastable point. With 1.3 times (resolution plus select switching) the
rule asks for 878 ps at ss_cold. Longer channels in the latch brought the time
constant at ss_cold from 131 ps to 97 ps, and no size tried went below 94 ps.
Tm is about 760 ps at tt and 920 ps at ss_cold, and a conversion takes about
5.7 ns at tt against the 2.5 ns first estimate.

4 MUTEX kickback compressing the separation
===========================================

With a slow first Tm stage on the pair output, the MUTEX's own switching fed
back onto its inputs before Tm had taken the edge, and a 10 ps separation left
the cell as 7.5 ps. A fast, low-threshold first stage in Tm takes the edge
first, and the loss at tt fell to about 0.2 ps.

5 MUTEX output stage skewing the paths
======================================

A weaker output inverter on one side of the MUTEX made the switched and static
paths differ by 1.7 ps at tt. The output stage now matches the multiplexer's
select inverter (2.4 um and 1.2 um) on both sides.

6 Slow Tm falling edge in relaxation
====================================

The long-channel Tm fell in about 860 ps at tt, so five cells added over 4 ns to
the relaxation after the last falling input edge. Only the rising edge needs
Tm, so each delay stage now has its long channel on the rising path alone and a
minimum-length device on the falling path. Tm falls in about 210 ps at tt and
340 ps at ss_cold.

7 Sweep run time
================

The 16-cycle sweep with a 10 ps time-step limit had not finished after 17
minutes of CPU at tt. The limit was raised to 50 ps for the sweep and energy
benches, where only codes and charge are read. The gear method with reltol of
1e-4 moved the delay of four pairs by 0.03 ps between the 10 ps and 50 ps
limits.

8 Kit delay cell without delay in Icarus
========================================

The kit's Verilog model of sg13g2_dlygate4sd3_1 has zero delay, so the capture
in co-simulation would have raced q1[0]. The co-simulated logic uses a model of
the cell with 0.386 ns, its rising delay in the typical Liberty at 0.0966 ns
input slew and 1 fF load.

9 Latch read too early to find a decision point
===============================================

The benches first read the deciding latch's differential voltage 60 ps after
its later input, where it still grows smoothly with the input separation. For
M1 at tt the zero of that reading lay where the inputs at the cell were 2.1 ps
apart, and conversions 1 ps on either side of it both gave code 2. The two
inputs of M1 arrive by different paths (bypass and a 2-unit line) with
different edges, and the latch's early common-mode response differs between
them. M5, whose inputs are symmetric, was not affected. The latch is now read
1 ns after its later input, about 26 time constants at tt and 10 at ss_cold,
so the reading has the sign of the final decision and the root finder bisects.

10 Operating point lost to NaN
==============================

A confirmation run at ss_hot with reltol 3e-4, and mismatch sample 16 of the
offset bench at tt with 1e-4, failed their operating point: gmin stepping,
source stepping and the transient fallback all failed, and every node read NaN.
The plain Newton start of the operating point had run the kit's MOS models into
NaN. With the solver option noopiter, which goes to gmin stepping straight
away, both decks converged. In the next CI run sample 10 failed the same way
with noopiter alone, and converged once the DC iteration limits itl1 and itl2
were raised from 100 and 50 to 500. Every run now uses both. Single
conversions keep reltol 1e-4, and only the long sweep and energy runs use
3e-4.

11 Co-simulated logic ahead of a rejected step
==============================================

The sweep at ss_hot, ss_cold and ff_cold stopped on the message "time
reversal in Icarus Shim VPI": ngspice had rejected a time step after Icarus had
already advanced to its end, by 7 to 12 ps. ngspice carries on with the logic
that much ahead, which is far inside the 280 ps that the delay cell gives the
capture. The benches let such a reversal through when it is under 60 ps, one
step of the long runs, and fail on any longer one.

12 Relaxation too long at the slow corners
==========================================

In the sweep at ss_hot and ss_cold the two conversions after the +5 ns interval
came out wrong, by up to 55 LSB, while every other point was within one LSB.
After the later falling input edge, its falling edge can run through all five
lines, and the inactive edge of the unit pair is about 300 ps at ss, so the
traces are not all low when the next cycle's first edge comes 7.5 ns later. The
new conversion then races the old falling edges down the chain. The same
sweep is met at tt and ff_cold. No fix is made yet. A unit pair with a faster
inactive edge would cost LSB, which already misses its limit at ss, so the fix
is left to the work on corners, and the function row stays pending with its
figure. Revision 2 gave the cell-input pairs and the Tm chains fast falling
edges and slowed the MUTEX hand-over, and from the CI run of commit 7e89673
on the conversions after +-5 ns come out exact at ss_hot, ss_cold and
ff_cold.

13 Decision point and code runs out of step
===========================================

With the latch read 1 ns after its later input, M1 at tt still gave code 2 at
1 ps below its decision point, where the ideal code is 1. In that code run the
input of trace a reached M1 1.1 ps ahead of trace b, so M1 decided as it should
for that run, and the point itself was off. The decision point came from runs
without the logic and the codes from runs with the co-simulated logic, whose
events set other time steps over more than 5 ns of propagation. The metastable
bench now searches the decision point with the same logic in the deck as its
code runs, so both take the same steps up to the decision. In the next CI run
every 1 ps point gave its ideal code at every corner. Errors of one LSB remain
at some 0.1 and 0.01 ps points, inside the metastability row. Their cause was
not looked into.

14 Inactive edge of the revision 2 pair
=======================================

The resistor pair of the plan (xn1 1.5 um, xp2 2.25 um, xp1 0.3 um, xn2
0.15 um, rppd 0.5 x 5.5 um) fell in 304 ps at ss in a chain of pairs, against
the 250 ps that relaxation allows. Two restoring devices were too weak for
their loads: xp1 charged the gate of xp2, and xn2 at the kit's minimum width
discharged the next pair's xn1. Widening only the restoring devices slowed the
rising edge and widened the corner spread, because they then load the active
nodes. The fix was to widen all four devices together, the active ones most,
and shorten the resistor: xn1 2.5 um, xp1 0.8 um, xp2 3.12 um, xn2 0.45 um,
rppd 0.5 x 2.65 um gave 40.4 ps rising and 213 ps falling at ss in the chain,
with the same spread of 2.09.

15 Lines short of their weight
==============================

In the first revision 2 array every line came out about 8.5 ps (0.43 LSB) short
of its weight at tt: the 8, 4 and 2 LSB lines read 7.79, 3.68 and 1.63 LSB
against the 16 LSB line, and the +1 transition sat at 1.33 LSB. The pass output
of each multiplexer carried a 2 fF bypass estimate that the line output did
not, so the edge into the trace-a cell-input pair was slower than the one into
the line's first pair. Both outputs now carry equal loads, and the return of
each line is short. In the schematic array the lines then read within 0.06 LSB
of their weights at every corner.

16 Slow pair measured in a chain
================================

A PMOS gate load of 3 x 0.5 um on mid made the slow pair one LSB longer than the
unit pair in a chain driven by pairs, but 1.59 LSB longer in the array, where a
multiplexer's slower edge drives it. That load, all of it on the NMOS-driven
stage, also ran 7% long at ss_hot against ss_cold. The load is now shared
between mid and out and trimmed in the array with the multiplexers ahead of
it, where the 1 LSB line reads 0.95 to 1.03 LSB over the four corners.

17 Wiring of the first drawn array
==================================

The first layout drew each device in its own guard ring and joined them with
metal2 spines. Extracted, mid carried 3.15 fF, the resistor node 1.1 fF and each
pair-to-pair net 2.8 fF, against about 0.4 fF assumed, so the 16 LSB line read
37.8 ps per LSB at ss_cold against the 32 ps limit, and the spread from ff_cold
to ss_cold widened from 2.10 to 2.15 because the extra load on mid is driven by
MOS alone. The units were redrawn as two columns of stacked NMOS and PMOS on
shared rails and taps, with the resistor against xp2, and carry 0.75 fF, 0.46 fF
and 1.05 fF. The pair was then re-centred on the extraction: xn1 2.4 um, xp1
0.9 um, xp2 4.9 um, xn2 0.5 um, rppd 0.5 x 3.35 um. The narrower xn1 and wider
xp2 lower the MOS share of the spread, and the drawn pair spreads 2.06 times.

18 Dummy devices in the simulated netlist
=========================================

The dummy units were first drawn as full pairs with every terminal on a supply.
LVS drops such devices, but the extracted netlist that the benches simulate
kept all 180 of them, and a device costs as much to evaluate as an active one,
so one conversion took 50% longer than on the schematic array. The dummy
devices are now drawn as poly over field, with rails, taps, well and resistor
kept, and the netlist holds no dummy MOS.

19 Resistor shorted by its own wiring
=====================================

In the first layout script the wires to both resistor heads overlapped once the
resistor was shorter than about 1.8 um, so the resistor was shorted. Runs with
shorter resistors read 16 ps at tt and a spread of 2.42, the figures of a pair
without resistor. The redrawn unit lands the lower head on the out wire and
the upper one on the resistor node, and it was checked from 1.0 to 5.0 um in
the extracted netlist, because the sign-off LVS does not compare resistor
bodies.

20 Tm not following the latch
=============================

The first Tm slowed its rising edge with 1 um channels. It ran 1.28 times
longer at ss_hot than at ss_cold and 0.82 times at tt, while the latch's
resolution ran 0.90 and 0.52 times, so Tm was 2.2 times what tt needed. Its
slow devices are now stacks of minimum-length devices, whose threshold rises at
cold as the latch devices' does (0.97 and 0.61 times). The stacks match worse
than long devices (about 1.3% of Tm a chain in isolated runs against 0.8%), but
the cell mismatch bench showed no gain from long devices in the whole cell
(0.368 LSB against 0.343 LSB).

21 Slow Tm falling edge
=======================

The first Tm chains fell in 250 to 380 ps at ss, because their restoring
devices were weak against the gate loads of the next stages. Five chains sit in
the relaxation path. Stronger restoring devices bring the fall to 194 ps at
ss.

22 MUTEX skewing its inputs
===========================

With 6 um input devices the MUTEX loaded the trace that won with a
state-dependent gate capacitance, so that trace reached Tm 1.6 ps early at a
40 ps separation. The input devices are now 2 um, below the cross-coupled device
that sits next to the latch node.

23 Glitches from a fast grant hand-over
=======================================

When the earlier event falls first, each MUTEX hands its grant to the later
one. With a fast hand-over the later event was routed back into the lines after
Tm had already passed the earlier event's fall, so the lines switched again,
which cost 1.1 pJ a conversion at tt (about 0.45 pJ in the first circuit). The
latch's restoring devices are now weak (0.2 um at l = 0.3 um), so the hand-over
takes 0.9 ns (ff_cold) to 2 ns (ss_hot), by which time the later event of an
in-range interval has fallen too.

24 Slow path after the latch
============================

The first MUTEX took 556 ps to resolve a 1 ps separation at ss_cold and 92 ps
more to settle the select. Moving the cross-coupled device next to the latch
node (tau 68 ps against 97 ps at ss_cold) and tapering the buffers for the
rising grant into the 20 fF select load bring this to 509 ps and 62 ps.

25 Time points doubled by the co-simulated logic
================================================

ngspice cuts its truncation-error factor trtol from 7 to 1 in a deck with
XSPICE devices, so the runs that carry the co-simulated logic took twice the
time points of those that do not, and the two kinds of run were held to
different accuracies. The decks set xtrtol to 7. At that setting the residue
at M1's inputs jumps by up to 1.2 ps between runs 0.02 to 0.1 ps apart in dt,
against about 0.05 ps at trtol 1, so the 0.01 ps points of M1 and M0 see the
latch within about 1 ps of balance rather than 0.01 ps. trtol 1 would double
the cost of the metastable bench and was not taken.

26 Operating point in every run
===============================

The runs set noopiter, so that the operating point went straight to gmin
stepping, because a plain Newton start had run the kit's models into NaN. That
took about 720 iterations in every run, a third of a run stopped at a
decision. Each bench now solves the idle operating point once with noopiter
and gives it to its later runs as node sets, from which Newton converges. The
waveforms of a converter run agree within 0.3 uV with the earlier start.

27 Sweep tolerance and length
=============================

To save CPU, the sweep was run at a reltol of 3e-4. Its own LSB and zero came
from search runs at the same setting, yet at ss_hot the mid-code points at
-27.5, +17.5 and +25.5 LSB came out one code off, where every point was exact
at 1e-4. The long transient and the short search runs take different time
steps, and at 3e-4 that was enough to move a code near the ends of the range
by one, since 0.5 LSB there is 2% of the interval. With node sets at
3e-4 a search run also stopped on a time step too small. The sweep runs at
1e-4. Its 24 cycles at tt then took 19.5 minutes in one transient, against a
20-minute limit for a bench, so they run as transients side by side (four of
6 cycles since entry 29), each point beyond the range followed by its next
conversion in the same transient. The energy bench keeps 3e-4, at which it
reads 3.244 pJ against 3.237 pJ at 1e-4.

28 Load trim not needed
=======================

The plan holds a two-bit load trim in reserve in case the extracted LSB ends
within 3% of either limit. In the CI run of commit 7e89673 (extracted array,
schematic blocks) the converter's LSB reads 30.68 ps at ss_cold and 29.56 ps
at ss_hot against 32 ps, 4.1% and 7.6% under, and 14.67 ps at ff_cold against
14 ps, 4.8% over. The array alone reads 14.73 to 30.33 ps over tt, ss_cold and
ff_cold. Both limits keep more than 3%, so no trim was added, and the
converter carries no trim port.

29 CI over its budget
=====================

The first whole CI run of revision 2 (commit 7e89673) took 182 CPU-minutes
and 37 minutes on 8 cores, against 180 and 30. The planted swap of cell E2's
multiplexer outputs, aimed at function_typ, ran the whole sweep at tt again:
about 25 CPU-minutes, and 11.7 minutes alone after the rows, in two
transients of 12 cycles. It was caught there (codes off by 3 LSB at 4 of 7
points). Moved to cell E5, the swap stopped the converter bench at tt within
4 CPU-minutes (no +16 LSB transition), but the sign-off counts a fault as
caught only when a row item that passed fails with a figure, and a bench
that stops on an error gives none: CI run of commit 8a107f3. The swap is
back on cell E2, and the sweep at tt runs as four transients of 6 cycles
side by side, which halves the time that the fault adds to CI. Each bench
now prints its own CPU time and that of its ngspice runs, from which the
README's cost table is taken.

30 No standard-cell library at the crossing corners
===================================================

The first run of ``make crossings`` gave no converter figure at any crossing:
the benches take the completion delay and pin loads from the Liberty file of
the corner, and knew only the four sign-off corners. Each crossing corner
now takes the library of its MOS process; for ff_hot and ff_hot_lv that is
the fast library at -40 C, whose shorter delay puts the capture edge earlier,
the side on which the setup check can fail.

31 Search turned the wrong way at ff_hot
========================================

In the first run of ``make crossings`` the converter bench at ff_hot found no
+8 LSB transition. A short run at 117.175 ps had decided below it and the
final run at the same point above it: the two kinds of run decide apart by
a fraction of a picosecond there. With two runs at one point the search saw
no change of side, took every run for below, and stepped upwards away from
the transition until its 10 runs were spent. A final run now outranks a
short run at the same point, and a test holds that case. Rerun at ff_hot, the
bench located every transition and read an LSB of 14.65 ps.

32 Grant register clocked ahead of the delay cell went unseen
=============================================================

The logic testbench held the capture to its setup at the rising edge of
dut.completion, the delay cell's output, rather than at the edge on which the
grant register really loads. With that register clocked on completion_raw
instead, the Icarus run still gave every code right and 0 failures, because
the zero-delay model loads q1[0] in the same time step as the edge that q1[0]
itself forms. The testbench now also holds the register to the setup at the
moment its contents change. With that slip planted, each library's run
reports 6 failures, one for every conversion in which M0 grants q1.

33 Energy bench on a netlist that the flow does not build
=========================================================

The energy bench simulated the Yosys netlist of the logic, while the routed
netlist of the OpenROAD flow differs in its functional cells. The flow buffers
every port (17 sg13g2_buf_1), splits the reset net (one more sg13g2_buf_1),
builds a clock tree of three sg13g2_buf_2 after the delay cell, and its own
synthesis decodes with four sg13g2_xnor2_1. The bench now takes the routed
netlist in kit cells, which ``make flow`` writes, and reads 3.459 pJ at tt
against 3.244 pJ on the Yosys netlist.

34 Model lines short against the converter at the +-1 transitions
=================================================================

The first array run of the model drove each line and its bypass from a
multiplexer fed by kit buffers, both at once. Against a run with five whole
cells driving the array (two runs of 90 s at tt), its lines came out 0.1 to
1.0 ps short, the 1 LSB line most, and the model put t(+1) and t(-1) 0.13 and
0.15 LSB further from zero than the converter bench at tt. The slow pair's
first inverter differs from the unit pair's in its load, so the edge that
reaches it matters, and a line that starts at the same time as its bypass
couples to it. The multiplexers are now fed through Tm chains, and each
bypass starts after its line by the line's weight, so that both events reach
the next latch together as at the transitions that it decides. The lines
then lie within 0.1 ps of the whole-cell run, at about half its cost, and the
model's +-1 transitions within 0.09 LSB of the converter bench at tt.

35 Time step of the converter bench
===================================

With the array run at 5 ps the model's carries at ss_hot sat 0.16 to 0.18
LSB inside the converter bench's at +-16. The bench's largest time step of
10 ps lengthens the 16 LSB line: seven of its pairs took 413.4 ps in a
converter run at ss_hot and 409.3 ps in the same deck at 5 ps, and the
residue at cell 4 moved by 4.6 ps, about 1% of the line. At tt the same change
went the other way by 0.4%. The error is numerical and follows how edges fall
on the time points, so running the model at 10 ps did not remove it (0.17 LSB
at ff_cold then). A 5 ps step costs the converter bench 20 to 40% more CPU.
The model keeps 5 ps, the converter bench 10 ps, and the model_agreement row
carries this error. Every transistor LSB of the converter benches may read up
to 1% off for the same reason, against margins of 4% at both ends.

36 Latch offset search stopped by the planted Tm slip
=====================================================

The first offset search of the model bench bisected between separations of
-2 and +2 ps and stopped when a latch granted the same side at both ends.
With trace b's Tm chain taken from ca (the planted slip), ca carries two Tm
inputs and cb none, the cell's latch offset grows to 5.5 ps, and the model
bench ended on an error, which the sign-off does not count as a catch. The
search now steps outward until each latch has granted both sides, within a
count of runs. The first CI run with that search still lost the fault at
ss_hot and ss_cold: the cell run, which gives the multiplexer path
differences, put the earlier input only 20 ps ahead, and with the slip the
latch needs 10.4 ps at ss_hot before it grants trace a, so it granted the
wrong trace there. The cell run now places the earlier input 20 ps past the
latch's balance point from the offset search, and the planted slip reads a
DNL of -1.5 to -3.7 LSB over the four corners (patched copy).

37 Planted circuit faults within the CI budget
==============================================

With the model, its block runs in the converter bench and the model's own
planted fault, the first whole CI run of this version took 188 CPU-minutes
against 180. The planted swap of cell E2's multiplexer outputs, caught by
function_typ in every CI run from commit 8a52df5 to 14215f5 (codes off by 3
LSB), reran the sweep at tt for 15 to 18 CPU-minutes. A MUTEX with restore
devices ten times too wide was tried in its place and read 4.57 pJ against
3.46 pJ at tt in the energy bench (patched copy, extracted array), a catch
that still costs 6 CPU-minutes. The planted circuit slip beside the model's
is now a unit pair's resistor lengthened in the schematic without redrawing
the array, which LVS of the array catches in seconds. The sweep at tt, which
caught the multiplexer swap in those runs, is unchanged.

38 Linearity searches that repeated one pair of runs
====================================================

The first ``make linearity`` (commit d5d0919) located 62 of the 63
transitions at tt and 60 at ss_cold. It missed -1 at tt and -23, -2 and +23
at ss_cold. Near those transitions the deciding latch's decision flipped back
and forth over about 1 ps from run to run (for -23 at ss_cold, a run at
-706.6 ps granted the higher code and runs at -705.9 and -706.7 ps the
lower). The bench ran short runs only, stopped at the latch, which the search
never ranks as final, so it kept placing the same final pair around the
narrowest flip and spent its 10 runs there. In the linearity bench a short
run now stands as final, so the narrowest pair of runs that decide apart ends
the search. The run of commit 79fb676 located all 63 transitions at both
corners (doc/linearity.rst): the transistors read DNL of -0.122 to +0.116 LSB
at tt against the model's -0.037 to +0.059, and -0.158 to +0.216 LSB at
ss_cold against the model's -0.177 to +0.198, with the model within -0.075 to
+0.119 LSB of every transition at tt and -0.187 to +0.202 LSB at ss_cold.

39 Conversions from the DC idle
===============================

Every bench converted from the DC operating point, while in operation each
falling edge pushes the inner nodes of the Tm stacks past the rails and they
hold there until the next rising edge. In a converter run at tt that first
keeps a whole 25 ns cycle, Tm of cell E5 was 464.0 ps in that cycle and
439.4 ps in the next, and node p2b of a Tm chain stood 398 mV above vdd
(schematic cells, extracted array). In a pair of runs at the same dt, one
from each state, the residues at the latches differed by up to 0.55 ps.
Each bench now runs one cycle at
dt = 10 ps once and starts every later run from .ic values taken at its end,
and the Tm stacks have holders that keep their inner nodes at the rails in
idle (entry 44).

40 Latch decisions in jumps at a 10 ps step
===========================================

Runs 0.01 ps apart in dt near the +1 transition at tt put the residue at M0's
inputs 0.694, 0.701, 0.748, 0.751 ps and so on: smooth in places, with jumps
of up to 0.05 ps, and other searches had seen jumps of 1 ps. The solver takes
its steps from the edges, and a small change of dt moves where they fall. At
trtol 1 the jumps grew to 0.1 ps and the run took twice as long, and at a
7 ps largest step the residue moved only 0.2 ps per ps of dt. With the
largest step at 5 ps the steps follow the limit, and the residue moves by
0.0101 to 0.0102 ps for each 0.01 ps of dt, at 18% more time points than
10 ps. Every single conversion now runs at 5 ps, so searches close by secant
and a latch can be brought within 0.01 ps of its balance. At ff_cold the
edges are sharper, and at 5 ps and at 3.5 ps M1's residue still jumped by up
to 0.1 ps between runs 0.01 ps apart, so the metastable bench takes 2.5 ps
at the fast process, where it moves by 0.0095 to 0.0106 ps for each 0.01 ps
of dt. The step also
moves the located transitions: the residue at M0 read -1.64 ps at 5 ps,
-1.17 ps at 2 ps and +0.69 ps at 10 ps for the same dt.

41 Metastable points placed from the latch's early difference
=============================================================

The first metastable bench placed its points from the secant of two probes'
latch differences, read at the latest time at which both still grew
linearly. At M1 at tt that balance lay 0.034 ps above the one that the
decisions gave, and the runs meant for -0.03 and -0.01 ps decided the other
way. M1's inputs come by a line and a bypass with differently shaped edges,
and its latch difference can change sign in the first 60 ps. The points are
now placed by a fit of the latch's resolution law, t = a - tau ln|dt - z|, to
the runs already made: the 1, 0.3 and 0.1 ps runs go either side of the
probes' balance, the fit of those six places the 0.03 ps runs and the fit of
eight the 0.01 ps runs. A run at 0.03 ps or less counts only when its
resolution time puts the latch within twice its separation, and is run again
otherwise. At ff_cold the same test failed the 0.1 ps run of M1, which read
0.22 ps by the law although it lay 0.1 ps from the fitted balance, four times
over: the 1 ps run already leaves the latch's linear range there. Runs at
0.1 ps and more now count by their distance from the fitted balance.

42 Conversion time read at a coarse step
========================================

A conversion to +31.5 LSB at tt ran 3.892 ns to completion at the sweep's
100 ps largest step and 3.800 ns at 5 ps. At the coarse step the slow Tm
edges are integrated with too few points. The conversion time over the whole
range is taken from 5 ps runs in the converter bench.

43 Cost of a conversion
=======================

Three ways to shorten a final run after its deciding cell has decided gave
little or failed. A looser tolerance set between a stop and a resume saved 3%
of the iterations at a 5 ps step, because the steps follow the edges, and at
reltol 1e-3 a run ended on a time step too small. A run split in two, the
second half restarted from the first half's node voltages at a 20 ps step with
the logic re-armed, took as many iterations as the whole run. About 90% of a
run's CPU goes to evaluating the kit's MOS models, so the cost follows the
number of devices times the number of time points. The savings came instead
from runs that stop at the deciding cell on a core without the cells below
it, searches that start from the model and close by secant, one cycle for the
periodic state, and fewer runs again.

44 Tm stack nodes held past the rails
=====================================

The falling edge left the inner nodes of both idle Tm stacks past the rails,
p2b at 1.73 V and n3a at -0.37 V at ff_cold with vdd at 1.32 V, and they held
there for the 12.5 ns to the next rising edge. Tm was then 9% shorter from the
second cycle on (701 against 766 ps at ss_cold), and in operation only 1.25
times the latch's resolution of a 1 ps separation plus the select settling,
below the 1.3 that the timing asks for. The MUTEX's inner nodes sa1 and sa2
also differ between the idle and the periodic state (0.95 against 0.72 V at
ss_cold). Minimum-size holders now clamp each stack node to its rail while
the chain idles: PMOS gated by the chain input on p2a to p2c, and an NMOS
gated by m1 on n3a. They let go as the timed edge starts, and Tm differs by
under 1 ps between the first and the second cycle at every corner (schematic
cell). At ff_cold no node then goes more than 135 mV past a rail for more
than 0.12 ns, and the largest is m2 at -179 mV for 92 ps during the rising
edge. The kit's process specification (sections 2.1 and 2.2) allows gate
voltages up to 1.65 V at 125 C for these devices and gives a drain-source
breakdown of at least 2.0 V, and it states no separate limit for a node past
a rail.

45 Sharper Tm edge
==================

Tm's timed output rose 291 ps 10-90% at ss_cold. Two more inverters after the
slow stages gave an 89 ps edge and 25% less path mismatch over 100 samples at
tt, but each inverter adds about 40 ps to the falling edge at ss_cold, which
went to 270 to 300 ps, lengthened the relaxation by 0.43 ns at dt = +-5 ns
and raised the chain's energy by 27%. The chain keeps four stages, with the
output PMOS widened from 1 to 2.4 um: 122 ps 10-90% at ss_cold and a 199 ps
fall. The edge at the next pair's threshold is then set by the multiplexer's
transmission gates, 6.0 mV/ps at ss_cold, and an 8 um output PMOS raised it
only to 8.7 mV/ps. The cell's path sigma did not move (9.11 against 9.19 ps
over 100 samples at tt): it is set by the stack currents and by the stage
that reads the slow node m2.

46 Lines of the cell mismatch bench
===================================

Driven from a kit buffer, the slow pair read 0.68 LSB over E1's pass pair,
against 0.85 LSB when driven from a multiplexer, because its first inverter
sees the input edge. Each line and its bypass are now driven through a
multiplexer and end at the next cell's input pairs with that cell's loads.
The line run's operating point took half of the run by gmin stepping, and a
plain Newton start failed; it now starts from node sets taken from the
cell's idle state. Over 30 samples the lines alone give the widths of codes
0 and -1 a sigma of 0.23 LSB at tt (line pairs 0.21, cell-input pairs 0.12),
twice the 0.12 LSB that the third review estimated.

47 MUTEX hand-over ahead of the later event
===========================================

The MUTEX's comment said that its weak restore hands the grant over only
once the later event has fallen. The later event reaches a cell through a
line, whose falling edge is slow, and falls up to 2.4 ns after the earlier
one. At ss_cold M4 hands over 0.15 ns before it near dt = 0, where its select
crosses mid-rail within about 25 ps of the later Tm output and line 4 sees
40 mV; for intervals of 0.6 to 0.85 ns a full pulse enters line 3, 2 or 1.
No code changes, since the code is captured before any hand-over, and every
pulse ends with the later event: all traces are low 6.0 ns after it at
ss_cold (schematic core). A hand-over slow enough to wait would need a latch
about 1.85 times slower to restore at ss_cold, where E0's grant already falls
8.1 ns after the later input at dt = +5 ns, so the comment was corrected
instead.

48 Noise of the blocks at their trip points
===========================================

.noise of a whole Tm chain with its input at the trip point gave 8 V rms:
every stage sits at its threshold there, and the chain's gain multiplies the
early stages' noise far beyond what an edge sees. The model now counts at
each timed node only the devices that drive it, through its stack nodes, and
divides by that node's slope in the block's own edge run. The device totals
of ngspice's summary exceed the total output noise for the kit's MOS models
(2.61 against 2.05 mV for the unit pair), while the single sources add up, so
the sources are summed and a difference of more than 0.1% fails. At ss_cold
the Tm chain's DC gain is near a million, and a voltage passed on in the
control language keeps six digits, which left the output at 0.23 V instead
of vdd/2; the bias is now a swept source to about 1 uV and a second source
in series for the rest.

49 Latch offsets to 0.05 ps
===========================

Searched from the idle, the symmetric latch of cell 5 was balanced within
what the simulator resolves, and runs 1e-21 s apart all granted one side
while the secant crept by ever smaller steps until its runs were spent.
Each secant run is now kept a quarter of the target width inside the bracket,
and the search bisects when two runs have not halved it. The latch also
remembers its last decision in its inner nodes: its offset moves by
+-0.04 ps at tt and +-0.12 ps at ss_cold with the grant of the cycle before,
more than the 0.05 ps target. It is searched after a cycle of each grant and
the model takes the mean.

50 Line delays of the model's array run
=======================================

Started while the previous line was still switching, the 16 LSB line read
0.56 ps shorter at tt. Nothing couples electrically there; the other edges
change the time steps. The lines' drivers now start one after another from
the measured Tm and pair delays, and the run stops once both inputs of cell
0 have risen. The array's warm-up cycle runs at a 200 ps largest step and
reltol 1e-3, 22 s against 52 s at 50 ps and 1e-4, with every line within
0.004 ps; at 3e-3 the Tm stack node n3a moved by 45 mV, and with the
trapezoidal method by 250 mV.

51 Per-conversion done in the flow
==================================

With the delay cells of the new done output on the completion net, the
clock tree split the capture flops from the kept delay cell and stopped on
ODB-0370, and lifting dont_touch for that step left a dummy load inverter
with an open output that the netlist writer rejects. The delay chain now
delays the capture toggle, as data. Two delay cells missed the ordering of
done after the code at the slow corner by 0.017 ns and three left 0.056 ns
at the fast one, so four are used; delaying done itself switched the chain
twice a cycle (3.670 pJ at tt against 3.584 pJ). Synthesis first mapped the
done gate to cells outside the energy bench's list, and the gate is now
three kit cells instanced by hand, whose inputs change one at a time.

52 Output constraints of the capture logic
==========================================

A maximum delay on the output ports made OpenSTA drop the data checks at
those ports; a negative output delay with a zero-cycle setup holds them
instead. The data check of done against the code then paired rises of done
that cannot happen, through arm_toggle from the first-edge clock (-2.7 to
-3.0 ns) and through valid (-1.09 ns), and the repair steps upsized cells to
meet them. A false path from the first-edge clock to done's rise and a
disabled arc of the done gate from valid, which rises only while the gate's
other input is low, remove them.
