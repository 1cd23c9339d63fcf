Design failures
===============

Each failure met while building the converter, with its cause and the fix.

Operating point lost with floating top plates
---------------------------------------------

With rst_n low the top plates float until the first sampling, and at ss with
vin at 0.2 V the operating point failed every gmin and source step. The
whole-converter deck now starts the top plates at vref with an initial
condition, as the block benches do, and C2 and C3 at 0 V so that the reset
preset is simulated from power-up.

Time step collapse at a DAC code edge
-------------------------------------

A cdac bench stopped with "timestep too small" as the code stepped from 511 to
513 while vss was an ideal 0 V node. Fed through 1 ohm, as the port table gives
for the supplies, it ran through. Every bench that holds a DAC array now feeds
vss through 1 ohm.

Preset divider leakage at ff, 85 C
----------------------------------

A single long NMOS or a long-channel pull-down in the C2 and C3 preset divider
leaked 1 to 9 nA at ff, 85 C, against 0.5 nA allowed for C3. The pull-downs are
now stacks of two short devices, switched at the rails so that no switch sits at
mid-rail, and C3 leaks 0.2 to 0.56 nA a side in common mode.

Time step collapse at a comparator decision
-------------------------------------------

Whole-converter runs at reltol 1e-3 stopped with "timestep too small" 4.5 to
5 ns after a comparator clock edge, in about one run of three, each time as the
latch fired. The inputs were tens of mV, so the comparator was not metastable.
The stop was deterministic for a given deck. More Newton iterations,
trapezoidal integration, rshunt of 1e12 ohm, gmin of 1e-10 S and tails held on
each moved it to another decision or kept it. The same run at reltol 1e-4 went
through all 12 conversions, as the kit's models had needed before, so the
whole-converter deck keeps reltol 1e-4 and its 5 ns largest step, at about twice
the CPU time of the first cut.

Whole-converter run too slow for its bench
------------------------------------------

The first conv_dc run at tt_1p20V_27C did not finish within its 15 minutes.
The deck asked for a 50 ps print step, which ngspice also takes as the largest
time step, so the 7.1 us run needed at least 142,000 steps of about 520 PSP
devices. The deck now gives a 5 ns largest step and lets the truncation-error
control place the points, and the bench's limit is 30 minutes.

xtrtol restored, runs stopped
-----------------------------

ngspice cuts trtol from 7 to 1 whenever XSPICE devices are in the circuit, and
`.option xtrtol=7` puts it back. We tried it on the whole-converter deck with
and without KLU, on the schematic of commit b5298ad with its estimated wire
loads. Each set was seven `signoff sim` runs of conv_dc and conv_levels
sharing the 8 cores.

.. list-table::
   :header-rows: 1

   * - run
     - trtol 1, sparse (kept)
     - xtrtol=7, KLU
   * - conv_dc tt
     - 70.3 s a conversion, 77,250 accepted and 28,382 rejected points, mean 204.75
     - 41.3 s, 40,726 and 14,418, mean 204.75
   * - conv_dc ss
     - 69.7 s, 76,036 and 28,484, mean 204.75
     - 41.8 s, 40,023 and 15,084, mean 204.75
   * - conv_dc ff
     - 70.0 s, 75,542 and 28,130, mean 204.875
     - stopped at 5.95 us
   * - conv_levels -0.95
     - 69.4 s, mean 25.5
     - 44.1 s, mean 25.625
   * - conv_levels -0.3
     - 70.2 s, mean 358.375
     - stopped at 4.36 us
   * - conv_levels 0.3
     - 68.7 s, mean 665.625
     - 42.3 s, mean 665.625
   * - conv_levels 0.95
     - 67.0 s, mean 998.5
     - stopped at 3.39 us

Three runs of seven stopped with "timestep too small" (a step of 6.25e-21 s),
each 3.5 to 5 ns after a comparator clock edge while the latch was
regenerating from an input of a few mV, and the mean at -0.95 of full scale
moved from 25.5 to 25.625. xtrtol=7 on the sparse solver stopped the 0.95 run
too, at 3.86 us. The codes of the runs that finished differ only in the
position of the odd code (tt: 204 205 205 205 205 204 205 205 205 205 204 205
with trtol 1, 204 205 205 205 204 205 205 205 205 204 205 205 with xtrtol).
The whole-converter deck therefore keeps trtol 1, and each long bench keeps
30 minutes for about 70 s of CPU a conversion.

IHP PCell traps met while drawing the core
------------------------------------------

- `via_stack` stopped with "'>' not supported between instances of 'str' and
  'int'" when its column and row counts were strings. They are passed as
  integers.
- `pya.DTrans(10, 0)` with integer arguments reads as rotation and mirror
  codes, not as a displacement, so instances landed at the origin. Every
  placement now gives `pya.DTrans(rotation, False, pya.DVector(x, y))`.
- The nmos and pmos PCells leave each gate finger unconnected, and their
  source and drain strips are 0.16 um wide. Every finger or poly bridge is
  contacted by hand 0.14 to 0.54 um beyond the active area, and the strips
  are widened to 0.30 um bars under Via1.
- ntap1 also draws nBuLay 0.24 um around its active area, so it is kept at
  least 0.5 um from P+ active.
- Latch-up rule LU.b wants a substrate tap within 20 um of every NMOS, which
  gave the comparator three ptap1 strips.

Bent preset resistor extracted long
-----------------------------------

A bent rppd (b = 1) drawn with the PCell's l = 85 um was extracted by Magic as
172.18 um, that is 2 l + 2 w + ps. The PCell needs l = 84.37 um for 170 um,
which extracts at 170.92 um (0.54 % long), and the 49.5 um leg would extract
about 1.9 % long and fail LVS. Both legs of every preset divider are drawn
straight, and the 219.5 um divider chain sets the integrator's height of
250 um.

Metal2 spacing at gate contacts
-------------------------------

Four M2.b errors in the integrator came from Metal2 wires that, extended half
their width past their end point, came within 0.15 um of a gate-contact pad.
Those wires now start 0.15 to 0.2 um inside the bar. In the comparator a
stacked-via landing between the two crossed drain buses had a 0.4 um Metal2
pad 0.2 um from each bus. It is now a flat 0.29 um by 0.5 um pad.

Unequal drain and gate buses in the comparator's pairs
------------------------------------------------------

Straight dp and dn buses loaded the preamplifier outputs with 45.19 fF and
46.01 fF, because the dn bus ran beside the main pair's row. The buses now
change places at the centre on a Metal3 link, which gives 42.90 fF and
42.54 fF. In the same way the integrator-pair gate buses coupled 16.9 fF and
6.9 fF to the weighted pair's tail node, which swings at every decision and
would kick C3 differentially. Both gate-bus pairs now cross over at the
centre (14.03 fF and 13.76 fF).

Unset SR latch in the offset search
-----------------------------------

The first comp_offset read outp and outn 12.5 ns after the clock, before the
main pair alone had decided, and so found a 20 mV trip. Decisions are now read
on the latch nodes xp and xn. The SR latch also loads xp and xn unequally
according to the decision it holds, which moves the trip by 0.10 to 0.13 mV,
so the search presets it each way and reports the mean and the difference.

Operating point of comp_noise at ss, -20 C
------------------------------------------

With rst low C2 floats, and at ss_1p08V_m20C both gmin and source stepping
failed, so ngspice fell back to a transient operating point. comp_noise and
comp_offset now hold rst high, so the preset divider holds C2 and C3 and the
operating point converges directly. The figures moved by less than 0.5 %.

Device stress held at the wrong corner
--------------------------------------

When sampling ends, the bootstrap's pull-down takes node gbm to 0.27 V while
the boosted node gb above the cascode xgbc is still at 1.84 V, so xgbc sees
1.575 V at ss_1p08V_m20C against 1.38 V at ff_1p32V_85C. The crossings run
found it. The device_stress row now holds at the three corners of the locked
limits, with the same 1.65 V limit. It does not yet hold over the supply range: slow
and typical devices at 1.32 V read 1.762 V and 1.685 V, an open item of the design
review (V5).

Comparator offset from the latch's wiring
-----------------------------------------

The first extracted core decided a -0.5 mV input wrongly at ff_1p32V_85C, so
core_decision and comp_delay failed there. The comparator's offset had gone
from about 0 on the schematic to -0.35 mV at tt and -0.5 mV at ff. With every
wiring capacitor removed from the extracted netlist the offset was back near
0, and with each capacitor replaced by the mean of itself and its p/n mirror
it was +0.09 mV, so the cause was unequal wiring on the latch nodes. The latch
is sensitive to it: 0.1 fF more on xp than on xn is worth about 0.4 mV at the
input. The crossing pairs xp/xn and outp/outn ran at two heights in four
channels, so each net of a pair had other neighbours over another length
(dp-xp 0.968 fF against dn-xn 1.156 fF, xp-outp 4.349 fF against xn-outn
4.023 fF). Each latch node now has a spine on both halves of the comparator,
the two sides meet on one pair of join tracks between static shields, and the
clkc and en risers run as mirrored pairs. The dp and dn buses now reach the
same outer taps, and the dn buses are drawn 0.045 um wider, which takes up the
last 0.095 fF that dp had to ground over dn and whose geometric cause was not
found. The offset at ff is now +0.07 mV, and no mirror pair of couplings on
xp, xn, dp, dn, outp or outn differs by more than 0.023 fF.

Two slips on the way: the first mirrored en risers crossed the clkc Metal4
jog, which LVS reported as en shorted to clkc, so the en jog now runs on
Metal3; and the en gate stack's Metal4 pad was then left alone and failed
M4.d, so that stack ends at Metal3. The dn widening is 0.045 um and not more
because 0.05 um left 0.205 um to dp's landing pads against the 0.21 um of
M2.b.

Extracted core slower to simulate
---------------------------------

The extracted core has 195 transistors (the schematic's pairs become one
device a finger) and 336 wiring capacitors, and a whole-converter conversion
took 86 to 90 s of CPU against about 70 s on the schematic. After the
latch's wiring was made symmetric, the clean-clone CI run of commit d964a7f
took 120 to 134 s a conversion with every core busy, and its slowest run
(conv_dc at ff_1p32V_85C) 1614 s of its 1800, too close to the time-out. Each
long bench now has 40 minutes.

Logic power over the power row with the stock clock tree
--------------------------------------------------------

The first routed logic drew 94.9 uW at 32 MHz in OpenSTA, with the flow's
default clock tree (sg13g2_buf_4 and balancing loads) and synthesis mapped for
speed. With about 66 uW of analog power that is about 161 uW against the
150 uW of the power row. The clock tree is now built of sg13g2_buf_1 without
balancing loads, and synthesis maps for area, since every path has
nanoseconds of slack. The code register's clock is enabled in cycle 15 only.
Together these brought the logic to 76.7 uW. A register on the free clock
costs about 1.9 uW in OpenSTA against the 1.15 uW that the power estimate
assumed, and the 24 registers still on the free clock are the largest share.

Clock gates split by area mapping
---------------------------------

With area mapping, Yosys built each AND clock gate as a NAND followed by an
inverter, so a generated clock placed on the gate's output by cell name would
have had the wrong sense or no pin. The SDC now finds each gate by walking from
its enable register to the first two-input cell, and takes the sense from the
timing arcs (flow/constraint.sdc). A generated clock on the gate hides the
enable from OpenSTA's inferred gating checks, so data checks and multicycle
paths stand in for them, and they give the same slacks as the inferred checks.

Model bench stopped on an unstable loop
---------------------------------------

With the core's integrator inputs swapped the model's codes saturate, and the
SNDR measurement stopped the model bench with "codes are constant: no tone"
before the pole was printed. The bench crashed instead of failing
loop_stability. It now prints the block figures and the pole first, and leaves
the SNDR and the fitted noise transfer unprinted when they cannot be measured,
so their rows fail as not measured and loop_stability fails on the pole (1.487).

Agreement bench stopped after its transient
-------------------------------------------

The first agreement run at tt finished its 12 conversions and then stopped,
because it loads bench/conv_post.py by path and that file had meanwhile begun
to import its neighbour bench/logic_power.py, which was not on the module path.
The bench now puts bench/ on the path before loading the post, and a pytest
case loads the post in a fresh interpreter. The agreement bench has since been
folded into conv_dc, which loads the post the same way.

Parallel layout builds broke the kit's PCells
---------------------------------------------

In the clean-clone CI run of commit eb5fe1c the weighted_pair_1x fault's build
(`make layout` in its own copy) stopped inside the kit's PCell library with a
missing /tmp/bondpad_code_pre.py, so the fault counted as not caught. The
library writes and reads that fixed file, and two fault builds of the drawn
core ran at the same time. The layout build now holds a lock on one file in
/tmp while KLayout runs, so the builds run one after the other. The two earlier
CI runs passed because their builds did not overlap.

SNDR read from a truncated record
---------------------------------

The SNDR measurement fell back to a Blackman-Harris window whenever the tone was
not on a bin. The model bench's 4096-point record less one sample read 30.55 dB,
and less 2 to 96 samples 77.4 to 77.9 dB, with no error, and the window's
sidelobes were counted as noise. The measurement is now told the record's length
and the tone's bin and takes a coherent rectangular record only. A record of
another length is refused, and so is a tone whose leakage into the band's bins
stands out of their noise (a false alarm once in a million coherent records).
The bench's record with its tone 0.01 bin off shows a leakage 1e5 times the
noise.

Noise transfer fitted to the model's own error
----------------------------------------------

The zero and pole were fitted to the model's internal quantization error and
DAC level, so they returned the parameters exactly. They are now fitted to the
spectrum of the code minus the ideal code. A white floor fitted beside the level, zero and pole left no unique answer,
because a floor under a first-order shaped spectrum is the same as a lower zero.
On the nominal noiseless record the fit returned a zero of 0.757 to 0.870 at
equal cost, depending on its start. We fit no floor and take a noiseless record
of 65536 conversions, with a uniform input of +-4 LSB added to the tone so that
the quantization error stays white. Two cases still read wrong and stay in the
tests as listed misses. With the model's noise on, the zero reads 0.68 to 0.69
against 0.75. With the DAC mismatch of draw 3, the unshaped DAC error moves the
pole to 0.085 against 0.

C3 moves during the decisions, which the model lacks
----------------------------------------------------

In run K (conv_dc at tt) C3's difference at the decisions settled 32 uV below
the model's integrator state on the same input and codes, 0.0857 LSB through g
against the 0.08 LSB of c3_agreement. Read held, two clock periods after ns1
as the loop block deck reads it, C3 was within 12.2 uV (0.033 LSB) of the
model. The rest is a shift of -19.7 uV during every decision phase, the same in
each conversion and undone before the next held reading. It comes as a step of
-22 uV when the top-plate switches open in cycle 3, together with the top
plates' own step of -3.65 mV differential and -42 mV common mode, and it stays
while their common mode settles from vref to 0.607 V for the decisions. The
loop block deck reads C3 only while the top plates are held at vref, so it
cannot see the shift. Whether the step couples through the comparator's two
pairs or through the drawn core's wiring is not yet found. It acts on the
decisions as an offset of about 80 uV at the main input, well inside the
comparator's own offset spread, and holds no loop state. The c3_agreement row
therefore reads C3 held, where the integrator's charge alone sets it and where
the model's block simulations read it, and conv_dc still prints the figure at
the decisions.

Tone record shorter of SNDR than a continuous record
----------------------------------------------------

The tone record runs the converter in eight segments from reset with three
warm-up conversions each, on the argument that the pole near 0 forgets the
reset within a conversion. That holds for the integrator's linear state, not
for the code pattern. A noiseless first-order loop keeps the pattern that its
start gave it for tens of conversions. Over 40 tone phases the model's
segmented record still differed from a continuous one in a median of 25 codes
of 256 with three warm-up conversions, and in 10 with sixteen. The pattern
restarts at each of the seven joins, and the error is not shaped across them,
so on the run's input the model gives 76.4 dB at OSR 8 segmented against
80.2 dB continuous. The record is therefore held against the model segmented
the same way, and the datasheet gives both figures. No practical warm-up makes
the segments continuous, so the count stays at three.

C3 held behind the model at ff
------------------------------

In the clean-clone CI run of commit d561911 the held C3 of conv_dc stayed
within 12 uV of the model at tt and 15 uV at ss, but fell 33.5 uV behind it at
ff_1p32V_85C, 0.0902 LSB through g against the 0.08 LSB of c3_agreement. The
difference builds up over the first five conversions, with the integrator's
own time constant of about 1/(1 - p) conversions, and then stays. The residues
on the top plates just before ns0 agree with the model's within 17 uV at every
corner, so the bias enters between ns0 and the held reading, on C2 or through
ns1. The model takes b and p as ratios from the loop block deck, which leaves
out any charge that the ns0 and clear switches add, and that charge grows at
the fast, hot corner.

The third attempt read that charge. In the conversions of the clean-clone run
Q (commit 8734ca1), each held C3 less p times the one before leaves the part of
C2 that reached C3: at ff it is b times the residue less 12 to 15 uV at codes
204 and 205. Over the five levels of conv_dc and conv_levels at tt the bias
that each conversion adds to the held C3 follows 3.2 uV plus 12.0 uV per volt
of input, which is a C2 term of about 6 uV plus 62 uV per volt: charge that
reaches C2 between ns0 and ns1 and depends on the code. The conversion deck
does not save C2, so which switch adds it is not read; ns0 is the likely one,
since the top plates also move as it opens, by -13.6 to +24.2 uV beyond b times
the residue over the same levels. A copy of the loop block deck with two more
conversions, at D = 832 and D = 192 with +0.5 V and -0.5 V of differential
input, so that the residues stay under 0.2 mV, read C2's nets (xint_c2p and
xint_c2n of the extracted core) after ns0 beside the top plates before it. C2
less b times the residue read -0.4 and -2.7 uV at D = 512 (tt, ff), within
0.8 uV of the fixed point of the deck's own C3 readings (-0.3 and -1.9 uV), but
+89 and +109 uV at
D = 832 and -97 and -123 uV at D = 192, three times the slope that the
conversions show. The model's states on run Q's codes with that term read
0.198 LSB at tt and 0.204 LSB at ff, worse than without it, so the model did
not take it. The deck holds each code for the whole conversion with the
comparator idle, while a conversion sets the bits one by one with the
comparator deciding; which of the two sets the charge is not shown.

The floor of this comparison is the first conversion: there the held C3 reads
+21.4 uV at ff (5.4 uV at tt) where the model holds 0, 0.058 LSB, and a C2
term of -15 to -55 uV at these codes would have left that floor alone. The row
stays in the pending list at 0.0902 LSB after the three attempts: C3 at the
decisions, C3 held, and a C2 term read by a block deck. Meeting it needs a
block deck that reproduces the conversion's charge on C2, or a switch that
leaves less of it.

Bootstrap node z below vss at the top of the supply
---------------------------------------------------

With slow or typical devices at 1.32 V, node z of the bootstrap dipped to
-0.44 V on release and put 1.762 V across xzup (ss, -20 C) against the kit's
1.65 V. z floats once samp2 falls, and the falling gb and vg pulled it down
through xgb's gate until xzup turned on. No configuration had run slow devices at
1.32 V. A 3 um square capacitor (14 fF) from z to vss now holds z above 0.09 V
on the schematic, and the worst pair at ss, 1.32 V is xvgc's drain to source at
1.635 V. In the drawn cell z also carries about 10 fF of its own wiring, routed
between nets that rise on release, and the worst pair falls to 1.568 V. A first
routing ran z's riser between those of gb and vg, which fall on release, and
coupled 3.4 fF from them. Removing the capacitor no longer breaks the limit in
the drawn cell (1.562 V), so the planted fault shorts it instead.

Ideal wire loads refused by LVS
-------------------------------

The leaves' schematics carried estimated wire loads as plain capacitors, which
a drawn cell cannot hold, and LVS refused them. Each leaf lost them when it was
drawn, and its extraction now supplies the wiring.

Offset capacitor below the MIM rules
------------------------------------

The quarter-unit offset capacitor was a 0.974 um square. The kit asks for
1.14 um of width and 1.30 um^2 of area, so the smallest legal square is
1.15 um, a third of a unit, and it moved the DC offset from +0.125 to +0.195 LSB
(extracted). The model then showed the 8-code error spanning -0.06 to
+0.20 LSB instead of +-0.135 LSB, so the offset no longer centred the DC error.
Each array now carries a pair, a 1.15 um square and a 1.15 um by 2.025 um
rectangle, placed side by side. The p side switches the square and the n side
the rectangle, so the difference, a quarter unit, sets the offset, and the pair's
own coupling to the top plate cancels within 0.04 fF. cdac_offset reads 0.124,
0.119 and 0.124 LSB extracted at tt, ss and ff.

Mid-scale step of the first drawn array
---------------------------------------

The first extraction of the DAC read a mid-scale step of 0.74 LSB. The two
edge columns, all bit 9, missed the fringe that an inner plate gets from its
neighbour's top-plate strip (2.1 fF on bit 9), and units joined on one Metal5
strip coupled 0.02 fF more than single units. Every unit now has its own plate
and via, a Metal4 vss mesh runs under every gap, the outer strips are 0.75 um
wider and the dummy ring sits 0.6 um further out. The step reads 0.987 LSB at tt
with the offset pair in place. The edge widening follows Magic's fringe model,
not a measurement.

A unit swap that LVS did not see
--------------------------------

With one strip for each bit in the schematic, LVS merged the drawn units and
passed a layout with one unit of bit 8 wired to bit 7, since the sizes were off
by only 0.4 % and 0.8 %. The schematic now lists the 1024 units, and LVS refuses
the swap (area 1020 against 1024). Each unit then takes its own mismatch draw,
with the same sigma for each bit.

Decoupling capacitance at ff
----------------------------

A 60 um MIM square gives 4.88 pF at ff, where the kit takes 10 % off the MIM
capacitance, against the 5.4 pF that the reference's settling was studied with.
The decoupling cell is a 64 um square, at least 5.55 pF at every corner.

Bond-wire ringing in the conversion transient
---------------------------------------------

With vref driven through the datasheet's worst source (10 ohm behind 100 nF
and a 2 nH bond wire), reset and two conversions took 920 s of CPU against
343 s with the ideal 10 ohm source, on 3.7 times the time points. The 100 nF
shorts the 10 ohm at the resonance of the bond wire with the on-chip
decoupling, near 1 GHz, so it rang after every DAC edge. 14 ohm in series with
the decoupling gives a Q near 1 and brought the same run back to 334 s. Each
decoupling cell now holds 29 ohm of rsil in series with its capacitor.

DRC of the drawn leaves
-----------------------

The first drawings broke M3.b beside the booster's vss rail (a 0.4 um Metal3
pad 0.20 um from it), NBL.a where a tap's buried layer met the N-well's own
inside the DAC, M1.d on the inner nodes of short via stacks, and V4.b under the
DAC's right ring column, where mesh and strap vias met. The booster's channel
moved up 0.1 um, the taps sit 1.24 um inside their wells, the stacks carry
0.35 um stubs, and the duplicate mesh vias are gone.

Top-plate droop with the drawn DAC at ss, 1.32 V
------------------------------------------------

With the DAC extracted, top_plate_droop read 0.306 LSB at ss, 1.32 V (0.017 on
the schematic). The plates were still settling when the MSB trial was read:
the extraction couples neighbouring bottom plates through their Metal5 edges
(321 fF from bit 8 to bit 9), so every edge kicks the plates around it, and the
pull-ups, PMOS from vref with their body at vdd, recovered slowly because the
body raised their threshold most at ss, -20 C and 1.32 V. Wider pull-ups on bits
9 and 8 alone, or a vref body on the large pull-ups alone, made it worse (0.515
and 0.520 LSB), because the two sides' tails no longer cancelled. Every pull-up
now has its body at vref in an N-well island of its own, shared by neighbouring
slices, and the row reads 0.020 to 0.086 LSB over the supply range at every
corner. While tracking, a plate at 1.0 V forward-biases the island by 0.2 V; at
ff, 85 C the pull-ups of one side then draw about 1 nA from the input.
Moving the pull-ups to the end of their slices first left a Metal2 riser
segment below the kit's minimum area (M2.d); short local Metal2 segments are
now at least 0.6 um long.

Whole-converter runs slowed by the drawn DAC
--------------------------------------------

Magic lists each of the 1156 MIM units of an array as its own cap_cmim, and
the kit's model gives each a series node. With every leaf extracted, conv_dc
and conv_levels passed their 40-minute limit on a loaded machine. The
converter's benches now take Magic's extraction of the DAC with parallel units
of one size merged into one device of the same area and perimeter
(layout/merge_units.py); cdac_dc reads the same figures, about a sixth faster.
signoff/cdac.toml still checks Magic's own extraction, unit by unit.

A planted fault that the stress bench could not read
----------------------------------------------------

The V5 mend's fault first removed the z capacitor, but the drawn bootstrap's own
wiring on z holds the limit without it (1.562 V). Shorting the capacitor instead
merges z into vss, so the extracted netlist has no net z, the stress bench stops
on its missing probe, and signoff counts that error as no catch (run W). The
fault entry left signoff/nsadc.toml and the item stands in signoff/pending until
a fault that device_stress reads as a voltage is built.
