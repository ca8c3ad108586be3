.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

===========================
MunTimeBalance design notes
===========================

Each entry is a failure met while the design was brought up, with its cause and
the fix. Figures are from ngspice runs of the schematic at the corner named.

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
figure.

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
