Design failures
===============

Each failure met while building the converter, with its cause and the fix.

Whole-converter run too slow for its bench
------------------------------------------

The first conv_dc run at tt_1p20V_27C did not finish within its 15 minutes.
The deck asked for a 50 ps print step, which ngspice also takes as the largest
time step, so the 7.1 us run needed at least 142,000 steps of about 650 PSP
devices, at reltol 1e-4. A run of the first 1.6 us took 178 s of CPU.

The deck now gives a 5 ns largest step and lets the truncation-error control
place the points, and runs at reltol 1e-3. The same 1.6 us then took 74 s, and
the residue on the top plates after the last bit moved by under 2 uV.
