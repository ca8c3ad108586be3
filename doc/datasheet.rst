.. ----------------------------------------------------------------------------
.. datasheet.rst    datasheet of the MunTimeBalance SA-TDC
.. ----------------------------------------------------------------------------

========================
MunTimeBalance datasheet
========================

1 Description
=============

MunTimeBalance is a 6-bit bipolar successive-approximation time-to-digital
converter (SA-TDC) for the phase detector of a 2.4 GHz all-digital PLL, built
on IHP SG13G2 at 1.2 V with sg13_lv devices only. Once per 40 MHz reference
cycle it measures the interval dt = t(R) - t(S) between the rising edges of the
reference event R and the signal event S. The result is a two's complement code
from -32 to +31, ideally floor(dt/LSB), with an LSB of about 20 ps at tt.

The converter is the feedforward SA-TDC with a single set of delay lines. Cell
E5 decides which event came first and sends the earlier one through the 16 LSB
line, while the later one takes the bypass. Cells E4 to E1 do the same with the
8, 4, 2 and 1 LSB lines, and cell E0 only decides. Every line sits in trace b,
so the events change traces whenever trace a wins. The grants q1[5:0] then form
a Gray code, which the capture logic registers once per conversion and decodes
outside the traces.

The lines are built of asymmetric inverter pairs. A wide NMOS drives the rising
edge in the first inverter, and a wide PMOS drives it in the second through a
kit poly resistor (rppd). One unit pair is two LSB, so the 16, 8, 4 and 2 LSB
lines hold 8, 4, 2 and 1 unit pairs. The 1 LSB line is a slow pair of three LSB
on the line path of E1 against a unit pair on its bypass. Each cell input is
buffered by a cell-input pair on both traces, so a line, its bypass and the next
cell see the same loads. The unit pairs, slow pair and cell-input pairs form one
drawn array (mtb_dline), and the other blocks are schematics with estimated wire
loads.

One cell Ei (i = 5 to 1) is drawn below.

::

                    +--> mtb_tm --> ta -------------+
                    |                               |
    ca_i --+--------+                      +--------v--------+
           |                               | a          line |--> line
           |     +-------------+           |                 |
           +---->| a        q1 |--- g1 --->| sel   mtb_mux   |
                 |  mtb_mutex  |           |                 |
           +---->| b        q2 |--- g2     | b          pass |--> pass
           |     +-------------+           +--------^--------+
    cb_i --+--------+                               |
                    +--> mtb_tm --> tb -------------+

    line = g1 ? ta : tb (the earlier event), pass = g1 ? tb : ta (the later)
    g2 drives a dummy mtb_mux, so both grants carry the same select load.
    g1 and g2 reach the logic through sg13g2_buf_1 as q1[i] and q2[i].

The MUTEX grants q1 when its input a rises first. The matching delay Tm holds
both events back until the grant has settled the multiplexer select. The chain
of cells is drawn below.

::

          S                                         R
          |                                         |
      mtb_inbuf                                 mtb_inbuf
      pair_in                                   pair_in
          |                                         |
         ca5 ----------------- E5 ---------------- cb5     q1[5], q2[5]
          | pass                               line |
          |                       16 LSB line, 8 unit pairs
      pair_in                                   pair_in
          |                                         |
         ca4 ----------------- E4 ---------------- cb4     q1[4], q2[4]
          | pass                               line |
          |                        8 LSB line, 4 unit pairs
         ...    E3 (4 LSB, 2 unit pairs), E2 (2 LSB, 1 unit pair)     ...
          |                                         |
         ca1 ----------------- E1 ---------------- cb1     q1[1], q2[1]
          | pass                               line |
      unit pair (2 LSB)                 slow pair (3 LSB)
      pair_in                                   pair_in
          |                                         |
         ca0 ------------- MUTEX M0 -------------- cb0     q1[0], q2[0]

    q1[5:0], q2[0], S and R (each through sg13g2_buf_1)
        --> mtb_logic: armed by the first input edge, capture on the
            completion (q1[0] or q2[0]) delayed by sg13g2_dlygate4sd3_1,
            Gray decode --> code[5:0], valid, done

2 Pins
======

The pins of the converter are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - s
     - input
     - Signal event S, active on the rising edge, 40 MHz, 50% duty
   * - r
     - input
     - Reference event R, active on the rising edge, 40 MHz, 50% duty
   * - rst_n
     - input
     - Asynchronous reset of the capture logic, active low
   * - code[5:0]
     - output
     - Two's complement code, floor(dt/LSB), held until the next capture
   * - done
     - output
     - High from the capture of a conversion to the next cycle's first
       rising input edge, after the code has settled; low through a cycle
       whose completion never comes. A lone input edge completes and raises
       done, with code +31 (S alone) or -32 (R alone)
   * - valid
     - output
     - High once the first conversion after reset has been captured
   * - vdd
     - supply
     - 1.2 V nominal, shared by the analog core and the logic
   * - vss
     - supply
     - Ground

3 Operating conditions
======================

The converter is specified over the conditions below. The sign-off corners
that the results of section 4 use follow in the next table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Condition
     - Value
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Reset
     - rst_n asserted at power-up and released while S and R are low,
       before the first rising input edge
   * - Input edges
     - As driven by a kit buffer sg13g2_buf_1 from vdd. At the pins s and r
       this gives a 10 to 90% rise of 57 ps at tt and 39 to 80 ps over the
       corners (converter bench, first run at each corner, CI run of commit
       14215f5, extracted array)
   * - Input frequency and duty
     - 40 MHz on both inputs, 50% duty
   * - Interval range
     - dt within +-32 LSB converts, and intervals beyond it give -32 or +31
       (sweep bench at +-1, +-3 and +-5 ns at tt and at +-5 ns at the other
       corners, CI run of commit 4ed9816, extracted array). Beyond about
       +-1.3 ns at tt the MUTEX hands its grant to the later event while that
       event is still high, and the event runs through the lines, so such a
       cycle draws more than the specification's 4 pJ at tt
   * - Conversion time, first input edge to completion
     - Over the whole range, the ends at +-31.5 LSB included: 3.50 to
       3.83 ns at tt, 5.59 to 6.07 ns at ss_hot, 5.81 to 6.31 ns at ss_cold,
       2.29 to 2.53 ns at ff_cold (converter bench, CI run of commit 4ed9816,
       extracted array, from the periodic state). The constraints of the
       logic take 2.1 and 7.6 ns as the bounds
   * - Capture after completion
     - The delay of sg13g2_dlygate4sd3_1 in the kit's Liberty files, 0.42 ns
       at tt, 0.65 ns at ss_hot and 0.29 ns at ff_cold (as read by the logic
       bench, CI run of commit 14215f5)
   * - Code valid after completion
     - 2.22 ns at the slow corner and 0.93 ns at the fast one; done rises
       3.56 to 4.05 ns and 1.53 to 1.71 ns after the completion, at least
       0.3 ns after the last code bit, and falls within 0.63 ns of the next
       first rising input edge (OpenSTA on the routed logic with a 5% derate,
       CI run of commit 4ed9816). Read the code on the rising edge of done
   * - Inputs high
     - Both inputs must stay high until the conversion has completed
   * - Relaxation, later falling input edge to all traces low
     - Must end before the next cycle's first rising edge. At dt = +-5 ns
       both inputs are low for 7.5 ns. Every trace was low 6.0 ns after the
       later falling edge at ss_cold and within 6.26 ns at dt = +-5 ns
       (schematic core, single runs), and the conversions that followed the
       +-5 ns points of the sweep came out exact at every corner (CI run of
       commit 4ed9816, extracted array)

The corners are given below. Each uses the sg13_lv MOS models of its process
and the resistor, capacitor and HBT models named.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.2 V
     - 25 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

The drawn array alone is also signed off at tt, ss_cold and ff_cold, which
bound its delay.

4 Results
=========

The results come from the sign-off of a CI run, which runs each bench at the
corners of its row and holds the figure to the specification's limit or the
project's own. The rows measure the following.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Measures
   * - lsb
     - Slope between the -16 and +16 LSB transitions
   * - terr_typ, terr
     - Transition error at 0, +-8 and +-16 LSB in the corner's own LSB,
       gain removed, at tt and at every corner
   * - offset_sigma
     - Sigma of the zero-crossing offset over 30 fixed-seed mismatch samples
   * - metastability
     - Code error for inputs 0.01, 0.03, 0.1, 0.3 and 1 ps either side of
       the decisions of M5, M1 and M0, each near point held by its
       resolution time to within twice its separation at the latch
   * - inl, dnl, dnl_stretch
     - INL and DNL over +-32 LSB from the model, largest of each sign
   * - model_agreement
     - Model minus extracted transistors at the -16, -8, -1, +1, +8 and
       +16 LSB transitions
   * - jitter
     - Input-referred jitter, an estimate from .noise of every block on the
       path
   * - energy
     - Supply energy per conversion at 40 MHz for dt within +-32 LSB,
       relaxation and logic included
   * - function_typ, function
     - Code error of conversions at 40 MHz over a swept interval in both
       signs, at tt and at every corner
   * - logic_bench, logic_reset
     - Mismatches of the self-checking logic testbench and unknown outputs
       after reset, in Icarus with each corner's library
   * - flow_setup, flow_hold, flow_violations
     - Setup and hold slack of the routed logic at its slow and fast corners
       with a 5% derate, and routing and design-rule violations
   * - function_adjacent
     - Step between the codes of two conversions one LSB apart at mid-code
   * - decision_placement
     - Decision points of M1 and M0 against the ideal +2 and +1 transitions
   * - cell_path_sigma
     - Sigma of one cell's path difference (Tm_a - Tm_b with line against
       pass) over 30 fixed-seed mismatch samples of a schematic cell
   * - lock_width_sigma
     - Sigma of the widths of codes 0 and -1, the PLL's lock point, over 30
       fixed-seed samples at tt and at ss_cold: each line's delay over its
       bypass and one cell's path difference, scaled by the square root of
       five, combined through the model
   * - line16_lsb
     - Delay of the 16 LSB line over its bypass, divided by 16, in the drawn
       array alone

In the column From, "extracted array" means the drawn array from its
extracted netlist (capacitance only) with every other block from its
schematic, "schematic cell" one cell with its input and output pairs from
their schematics, "schematic cell and lines" that cell and every line with
its next cell's input pairs and loads, and "model" the error model with parameters from block runs
at the same corner. The table is written by ``make datasheet`` from the bench
logs of the run, and a run that lacks a bench or a figure gives no table.

.. include:: results.rst

The model places each transition where the residue at its deciding latch
equals that latch's offset, from each line's delay over its bypass in the
extracted array, each cell's switched multiplexer path difference with either
trace granted, and the latch offsets to 0.05 ps, all from block runs at the
same corner, each from the periodic state of its own circuit. Its jitter is
an estimate from .noise: for every block that the two traces cross up to cell
0 (input buffers, cell-input pairs, Tm chains, multiplexers, line pairs and
the latch), the noise at each timed node at its trip point over the slope of
that node's edge there, summed as variances. The slow stack node of Tm, which
rises at 3.0 mV/ps at tt, gives 96% of it, and the estimate reads 0.128 LSB
rms at tt and 0.138 LSB rms at ss_hot (model bench, CI run of commit 4ed9816).

Each corner's 63 transition times of the model follow (``make datasheet``).

.. include:: transitions.rst

5 Curves
========

The curves are drawn by ``make datasheet`` from the same CI run as the table,
whose commit each title names. The codes of the sweep bench are shown below
against the ideal staircase of that corner's own LSB and zero. At tt the three
codes that missed by one lie next to zero, at the points 0.1 LSB outside the
transitions at -2, -1 and +2, on the side away from zero.

.. image:: codes_corners.png

The model's INL at each transition and DNL of each code are shown below for
the four corners, with the specification's limits dashed and the stretch DNL
limit dotted.

.. image:: inl_dnl.png

The LSB of the converter and of the 16 LSB line alone, and the conversion time,
are shown below for each corner, with the specification's LSB limits dashed.

.. image:: lsb_corners.png

The supply current and the energy drawn over the five conversion cycles of the
energy bench at tt are shown below, each from its first input edge. In the CI
run of commit 4ed9816 (extracted array, routed logic in kit cells) each cycle,
at dt within +-32 LSB, drew 3.55 to 3.72 pJ, of which 2.29 to 2.49 pJ came
before the later input fell. The rest is drawn in the grant hand-over that
follows the first falling input edge and in relaxation. The current fell below
10 uA, some 30 times the idle leakage, within 4.5 to 5.2 ns of the later
falling input edge.

.. image:: energy_tt.png

The drawn array is shown below (``make layout-picture``). Units sit in rows of
one orientation, each line in a contiguous run, with dummy units at the row
ends and a dummy row above and below. In the CI run of commit 4ed9816 it passed
DRC with no violation and LVS, in 1706 um2.

.. image:: mtb_dline.png

6 Changes from the 180 nm design
================================

The design is carried from a 180 nm CMOS SA-TDC with a single set of delay
lines, described in the reference on successive approximation TDCs with a
single set of delay lines (section IV and Table 1 for the asymmetric pair,
section V for the MUTEX and Tm). The table below compares the parts that
changed. Figures of this design come from the block schematics and from
schematic runs at the corner named, unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Part
     - 180 nm design
     - This design
     - Reason
   * - First inverter of the pair, N1 against P1
     - 12.22 um (47 fingers) against 0.27 um, L 0.18 um, a ratio of 45
     - xn1 2.40 um (2 fingers) against xp1 0.90 um, L 0.13 um, a ratio of
       2.7
     - xp1 must restore mid within the relaxation of a 40 MHz cycle. xn1 is
       kept narrow because its own junction load on mid, not the ratio,
       limits the rising edge
   * - Second inverter, P2 against N2
     - 18.00 um against 0.27 um, a ratio of 67
     - xp2 4.90 um (2 fingers) against xn2 0.50 um, a ratio of 9.8, with
       rppd 0.5 x 3.35 um in the drain of xp2
     - xn2 must discharge the next pair's xn1 in relaxation. The wide xp2
       lowers the MOS share of the corner spread
   * - LSB
     - One pair, 24.98 ps (24.4 ps at best), against 99.2 ps for a
       symmetric pair
     - Half a unit pair, 20.31 ps at tt and 14.75 to 30.47 ps over the
       corners (converter bench, CI run of commit 4ed9816, extracted array)
     - A whole pair spreads too far over the corners for the 14 to 32 ps
       limits, as explained below
   * - 1 LSB line
     - One pair in cell E1
     - A slow pair of three LSB against a unit pair on the bypass
     - The LSB is half a pair, so only a difference of pairs gives one LSB
   * - Matching delay Tm
     - 500 ps, in the earlier design that the reference cites
     - 465 ps at tt, 744 ps at ss_hot, 772 ps at ss_cold and 302 ps at
       ff_cold in the second 40 MHz cycle (converter bench, CI run of commit
       4ed9816), in stacks of minimum-length devices whose inner nodes are
       held at the rails in idle, with a 2.4 um output PMOS (122 ps 10-90%
       at ss_cold) and a fast falling edge (199 ps at ss)
     - Tm is 1.37 times the latch's resolution of a 1 ps separation plus
       the select settling at ss_cold (500 ps and 63 ps, schematic cell),
       above the 1.3 that the timing asks for, and follows the latch over
       corners
   * - Multiplexer
     - No sizes given. A pair of multiplexers is counted at 28 transistors
       (section III)
     - Crossed transmission-gate pair of 10 transistors, NMOS 0.80 um and
       PMOS 1.20 um, select inverter of 1.20 um devices, with a dummy on g2
     - The gates load Tm, the grant and the next pair. A fifth smaller than
       in the first circuit, they add 4 ps to each path at ss_cold and take
       13 ps off the select settling and 9 fJ off each cell

The 180 nm pair spends its ratios on the active edge alone, and its inactive
edge only lengthens the space between conversions. Here that space is the
relaxation of a 40 MHz cycle, which runs through 22 pairs, five Tm chains and
five multiplexers, so every restoring device was sized for its falling edge
(about 210 ps at ss for the unit pair). Pair-chain runs also showed that no
size of a plain asymmetric pair reaches one LSB at every corner. Its rising
delay spreads 2.3 to 2.5 times from ff_cold to ss_hot, against the 2.29 that
the 14 to 32 ps limits allow, and no width brings it under 30 ps at ss_hot.

The LSB is therefore half a unit pair, and the pair carries a passive share
of its delay. The rppd resistor in the drain of xp2 gives 35 to 40% of the
rising delay and little of the falling one, and it follows the resistor corner
(about +-10%) rather than the MOS drive. The drawn pair spreads 2.06 times from
ff_cold to ss_cold, against 2.4 without the resistor. After extraction the
pair was re-centred with a narrower xn1 and a wider xp2, which lower the MOS
share of the spread further.

In the NAND latch of this design the cross-coupled NMOS (0.25 um channel) sits
next to the latch node, which brings the time constant at ss_cold from 97 ps to
68 ps. A 1 ps separation then resolves in 509 ps at ss_cold, and the select
inverter of the multiplexer settles 62 ps later. With the 500 ps of the 180 nm
design, the latch would still be resolving such a separation when the events
reach the multiplexer. Tm is built of stacks of minimum-length devices because
their threshold rises at cold as the latch devices' does, so Tm follows the
latch from ff_cold to ss_cold.

The reference gives no multiplexer sizes. Here the multiplexer is a crossed
pair of transmission gates, so one select sends the earlier event to the line
and the later one to the bypass. Its line and pass outputs carry equal loads,
because an unequal wire load on the pass output had left every line about
0.43 LSB short of its weight. The second grant g2 drives a dummy multiplexer,
so the MUTEX sees the same load on both outputs.

7 Known limits
==============

**Mismatch at the lock point.** The transition at 0 is decided by M5 ahead of
every Tm, while the +1 transition carries Tm_a - Tm_b of all five cells and
every line. The sigma of one cell's path difference is 0.402 LSB against the
stretch target of 0.10 LSB, and the widths of codes 0 and -1, the PLL's lock
point, have a sigma of 0.948 LSB at tt and 1.107 LSB at ss_cold against the
project row lock_width_sigma of 0.16 LSB (cell mismatch bench, 30 samples at
each corner, CI run of commit 4ed9816, schematic cell and lines). The row is
open on the pending list. Sharpening Tm's timed edge did not lower the cell's
sigma (design note 45), and the lines alone give about 0.23 LSB of the
width's sigma (design note 46). The dnl row is judged on the nominal model,
as the specification words it, so this term is not in the table of section 4.

The model gives the DNL that these sigmas leave, in the tables below (model
with the extracted array's parameters at each corner). Each cell's path
difference is drawn with its sigma and enters a transition with one sign
where the cell grants trace a and the other where it grants trace b, and each
line's delay with its own. The last columns come from 4000 parts drawn with a
fixed seed: only about 2% of parts hold DNL within +-0.5 LSB, and about one
part in five lacks code 0 or code -1.

.. include:: mismatch.rst

The anti-metastability mechanism that removes Tm, which follows this version,
removes the cells' term, and its line and cell-input pairs must match better
to meet the row.

**Metastability at ss_cold.** At 0.01 ps from a decision the latch resolves
in about 0.9 ns at ss_cold, after Tm (0.77 ns) has started its edge, so the
select lands inside the edge that it routes. The metastable bench shows the
residue at the next latch moved by up to 0.31 ps against its 1 ps run (M1 to
M0, CI run of commit 4ed9816); the codes stay within one LSB because both
traces are late together. The points meant for 0.01 ps reached the latch at
0.002 to 0.019 ps at every corner, shown by their resolution times.

**Relaxation.** In single runs of the schematic core every trace was low
6.0 ns after the later falling input edge at ss_cold, and 6.26 ns at ss_cold
and 6.21 ns at ss_hot at dt = +-5 ns, where both inputs are low for 7.5 ns.
The conversions that followed the +-5 ns points of the sweep came out exact
at every corner (CI run of commit 4ed9816, extracted array). When the earlier
event falls first, the MUTEX can hand its grant over before the later event
has fallen, and at ss_cold a full pulse then enters a short line for
intervals of 0.6 to 0.85 ns; it ends with the later event, after the code
has been captured (design note 47).

**Codes next to zero at tt.** In the sweep at tt, three of 24 codes missed by
one (CI run of commit 4ed9816, extracted array), at the points 0.1 LSB outside
the transitions at -2, -1 and +2, on the side away from zero. The converter
bench located -1 and +1 at -21.54 and +21.84 ps against an LSB of 20.31 ps,
so codes 0 and -1 are each about 0.07 LSB wider than ideal, and the model
puts them within 0.03 LSB of that. The 1 LSB line reads 0.91 LSB with the
sharper Tm edge. The function rows allow one LSB and are met.

**Rows out of reach.** No row has been declared out of reach.
lock_width_sigma is missed and stands open on the pending list with its
figure, and a run that misses a row shows a negative margin in the table of
section 4.

**Untrimmed LSB and offset.** The converter has no trim. Its LSB lies 5.3%
above 14 ps at ff_cold and 4.8% below 32 ps at ss_cold (converter bench, CI
run of commit 4ed9816, extracted array), and its zero-crossing offset is not
corrected.

8 Linearity in transistors
==========================

``make linearity`` locates all 63 transitions of the extracted converter at tt
and ss_cold, outside the sign-off, and compares them with the model from the
same run's own block runs. Its record follows, with any transition that was
not located. The DNL of each code is drawn below, transistors as points and
the model as a line. The record is of commit 79fb676, before the benches
started from the periodic state and before the Tm holders and the sharper Tm
edge; it was not run again for this version.

.. include:: linearity.rst

.. image:: linearity.png
