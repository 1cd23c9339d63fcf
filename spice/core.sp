.include comparator.sp
.include integrator.sp

.subckt core topp topn clkc outp outn vg0 vg1 vgc rst intp intn vref vdd vss

* The main pair sees the input above the DAC trial as topn over topp. C3 of the n side goes
* to the positive integrator input, so the integrated residue adds with the same sign.
xcmp topn topp intn intp clkc outp outn vdd vss comparator
xint topp topn intp intn vg0 vg1 vgc rst vref vdd vss integrator

.ends core
