*-------------------------------------------------------------------------------
* mtb_tm.spice    matching delay Tm, non-inverting chain
*-------------------------------------------------------------------------------
* Tm must be 1.3 times the MUTEX resolution at 1 ps plus the select settling at
* ss_cold, in operation. A schematic cell run from the periodic state of a
* 40 MHz cycle gives 773 ps there against 500 + 63 ps (1.37 times), and 465 ps
* at tt, 744 ps at ss_hot and 302 ps at ff_cold, where the ratio is 1.50, 1.40
* and 1.55. The slow devices are stacks of minimum-length devices, whose
* threshold rises at cold as the latch's does. Only the rising edge is timed.
* The falling edge takes the strong device of every stage (199 ps at ss),
* because relaxation passes five Tm chains in a row.
*
* The falling edge pushes the inner nodes of an idle stack past the rails
* (1.73 V and -0.37 V at ff_cold), and they used to hold there to the next
* rising edge, which then ran 9% faster than from the DC idle. The holders
* clamp each inner node to its rail while the chain idles and are off once
* the timed edge has started, so the first cycle and every later one give the
* same Tm.

.subckt mtb_tm in out vdd vss

* input stage, takes the edge ahead of the MUTEX decision
xn1   m1   in   vss  vss  sg13_lv_nmos  w=1.10u  l=0.13u  ng=1   $ low threshold, switches before the MUTEX kicks back
xp1   m1   in   vdd  vdd  sg13_lv_pmos  w=1.40u  l=0.13u  ng=1   $ carries the fall, wider would load the cell input

* slow rise of m2
xp2a  p2a  m1   vdd  vdd  sg13_lv_pmos  w=0.63u  l=0.13u  ng=1   $ stack width trims Tm
xp2b  p2b  m1   p2a  vdd  sg13_lv_pmos  w=0.63u  l=0.13u  ng=1
xp2c  p2c  m1   p2b  vdd  sg13_lv_pmos  w=0.63u  l=0.13u  ng=1
xp2d  m2   m1   p2c  vdd  sg13_lv_pmos  w=0.63u  l=0.13u  ng=1
xn2   m2   m1   vss  vss  sg13_lv_nmos  w=1.50u  l=0.13u  ng=1   $ fast fall of m2

* stack holders, gated by the chain input so that they let go first
xh2a  p2a  in   vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1   $ least load on the cell input
xh2b  p2b  in   vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
xh2c  p2c  in   vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1

* slow fall of m3
xn3a  n3a  m2   vss  vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1   $ set by the slow m2, Tm moves little with it
xn3b  m3   m2   n3a  vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1
xp3   m3   m2   vdd  vdd  sg13_lv_pmos  w=1.80u  l=0.13u  ng=2   $ fall into the larger output stage
xh3   n3a  m1   vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   $ off as m1 falls, before m2 rises

* output stage, drives the multiplexer and the pair behind it
* The wide PMOS gives the timed edge 122 ps 10-90% at ss_cold against 291 ps
* with 1 um. A wider one gains little, because the multiplexer's transmission
* gates then set the edge at the next pair: 6 mV/ps there at ss_cold with
* this size and 9 mV/ps with 8 um.
xp4   out  m3   vdd  vdd  sg13_lv_pmos  w=2.40u  l=0.13u  ng=2   $ timed rise into about 25 fF
xn4   out  m3   vss  vss  sg13_lv_nmos  w=1.80u  l=0.13u  ng=1   $ fall into about 25 fF

.ends mtb_tm
