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
