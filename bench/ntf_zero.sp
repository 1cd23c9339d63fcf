ntf_zero: noise-transfer zero and C3 hold of the integrator, driven by both DAC arrays

* Conversion 0 leaves a residue of 64 LSB (D = 448) and the later ones only the constant
* offset set by the offset pair (D = 512). Successive differences of C3 after each ns1
* cancel that offset. Conversion 4 has no ns1, so C3 holds over a whole conversion. The
* comparator clock stays low, since only the integrator's phases matter here.

.param tclk=31.25n
.param tconv={16*tclk}
.param t0=20n
.param t1={t0 + tconv}
.param t2={t0 + 2*tconv}
.param t3={t0 + 3*tconv}

* SUPPLY AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vss vss 0 0
vvref vref_src 0 {vref}
rvref vref_src vref 10

* INPUT
vinp inp_src 0 {vcm}
rinp inp_src vinp 500
cinp vinp vss 1p
vinn inn_src 0 {vcm}
rinn inn_src vinn 500
cinn vinn vss 1p

* SAMPLING PHASES
vsamp1 samp1_src 0 pulse(0 {vdd} {t0} 0.5n 0.5n {3*tclk - 0.5n} {tconv})
rsamp1 samp1_src samp1 50
vsamp2 samp2_src 0 pulse(0 {vdd} {t0 + tclk/2} 0.5n 0.5n {2.5*tclk - 0.5n} {tconv})
rsamp2 samp2_src samp2 50
vtps tps_src 0 pulse(0 {vdd} {t0} 0.5n 0.5n {2.5*tclk - 0.5n} {tconv})
rtps tps_src tps 50
vsamp samp_src 0 pulse(0 {vdd} {t0 - tclk/2} 0.5n 0.5n {4*tclk - 0.5n} {tconv})
rsamp samp_src samp 50

* INTEGRATOR PHASES
* ns1 in cycle 0 of conversions 0 to 3 only
vns1 ns1_src 0 pwl(0 0
+ {t0} 0 {t0 + 0.5n} {vdd} {t0 + tclk/2} {vdd} {t0 + tclk/2 + 0.5n} 0
+ {t1} 0 {t1 + 0.5n} {vdd} {t1 + tclk/2} {vdd} {t1 + tclk/2 + 0.5n} 0
+ {t2} 0 {t2 + 0.5n} {vdd} {t2 + tclk/2} {vdd} {t2 + tclk/2 + 0.5n} 0
+ {t3} 0 {t3 + 0.5n} {vdd} {t3 + tclk/2} {vdd} {t3 + tclk/2 + 0.5n} 0)
rns1 ns1_src ns1 50
vclr clr_src 0 pulse(0 {vdd} {t0 + tclk} 0.5n 0.5n {2*tclk - 0.5n} {tconv})
rclr clr_src clr 50
vns0 ns0_src 0 pulse(0 {vdd} {t0 + 14*tclk} 0.5n 0.5n {tclk/2 - 0.5n} {tconv})
rns0 ns0_src ns0 50

* C2 and C3 start at the preset level, since rst is high through the operating point.
vrst rst_src 0 pwl(0 {vdd} {t0} {vdd} {t0 + 0.5n} 0)
rrst rst_src rst 50

* CODE
* D = 448 (bits 8, 7 and 6) in conversion 0, then D = 512 (bit 9), each set at cycle 3
* falling and held while the drivers are on.
vd9 d9_src 0 pwl(0 0 {t1 + 3.5*tclk} 0 {t1 + 3.5*tclk + 0.5n} {vdd})
rd9 d9_src d9 50
vd8 d8_src 0 pwl(0 0 {t0 + 3.5*tclk} 0 {t0 + 3.5*tclk + 0.5n} {vdd} {t1 + 3.5*tclk} {vdd}
+ {t1 + 3.5*tclk + 0.5n} 0)
rd8 d8_src d8 50
vdn9 dn9_src 0 pwl(0 {vdd} {t1 + 3.5*tclk} {vdd} {t1 + 3.5*tclk + 0.5n} 0)
rdn9 dn9_src dn9 50
vdn8 dn8_src 0 pwl(0 {vdd} {t0 + 3.5*tclk} {vdd} {t0 + 3.5*tclk + 0.5n} 0 {t1 + 3.5*tclk} 0
+ {t1 + 3.5*tclk + 0.5n} {vdd})
rdn8 dn8_src dn8 50

* DAC ARRAYS
xbootp vinp samp1 samp2 vgp vdd vss bootstrap
xbootn vinn samp1 samp2 vgn vdd vss bootstrap
xcdacp topp vinp vgp vgtop d9 d8 d8 d8 vss vss vss vss vss vss vss vdd vss samp vref vdd vss cdac
xcdacn topn vinn vgn vgtop dn9 dn8 dn8 dn8 vdd vdd vdd vdd vdd vdd vdd vss vdd samp vref vdd vss cdac

* BOOSTERS
xbtps tps vgtop vref vdd vss booster
xbns0 ns0 vg0 vref vdd vss booster
xbns1 ns1 vg1 vref vdd vss booster
xbclr clr vgc vref vdd vss booster

* CORE
vclkc clkc_src 0 0
rclkc clkc_src clkc 50
xcore topp topn clkc outp outn vg0 vg1 vgc rst intp intn vref vdd vss core
coutp outp vss 5f
coutn outn vss 5f



* The top plates float until the first sampling, so they start at vref.
.ic v(topp)={vref} v(topn)={vref}
.tran 1n {t3 + tconv + 2*tclk + 1n}

.control
save intp intn vref_src
run

* C3 read at cycle 2 of conversions 1 to 4, with t0 and tclk as above
let x = v(intp) - v(intn)
let cm = (v(intp) + v(intn))/2
let tclk = 31.25n
let tconv = 16*tclk
let tread = 20n + tconv + 2*tclk
meas tran x1 find x at=$&tread
meas tran c3cm find cm at=$&tread
let tread = tread + tconv
meas tran x2 find x at=$&tread
let tread = tread + tconv
meas tran x3 find x at=$&tread
let tread = tread + tconv
meas tran x4 find x at=$&tread
meas tran vr find v(vref_src) at=1n

let lsb = 2*vr/1024
let step = x2 - x1
if abs(step) > 1e-4
  let zero = (x3 - x2)/step
  echo "zero = $&zero"
else
  echo "zero not measured: C3 did not move after the step"
end
let c3_cm = c3cm
echo "c3_cm = $&c3_cm"

* drift over conversion 4, referred to the main input by g = 4
let drift = abs(x4 - x3)*4/lsb
let x3_mv = x3*1e3
echo "c3_drift_lsb = $&drift"
echo "C3 differential held through conversion 4 (mV): $&x3_mv"
.endc

.end
