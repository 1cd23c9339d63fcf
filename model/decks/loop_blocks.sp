loop_blocks: DAC steps, input gain, b, p and C3 retention of both arrays and the core

* Five conversions with the converter's phases. Conversion 0 samples zero input and walks the
* code from D = 0 up through bits 9 to 0, then holds D = 448 for ns0. Conversions 1 to 3 sample
* zero input at D = 512, so C3's successive differences after the 64 LSB step give p.
* Conversion 4 has no ns1, so C3 holds from its cycle 2 reading to the next, and it samples
* {vstep}, which gives the input gain. The C3 readings all fall in cycle 2, because C3 follows
* the top plates and C2 through their coupling, reversibly, at about 1e-3 of their difference.

.param tclk=31.25n
.param tconv={16*tclk}
.param t0=20n
.param t1={t0 + tconv}
.param t2={t0 + 2*tconv}
.param t3={t0 + 3*tconv}
.param t4={t0 + 4*tconv}
.param ton={t0 + 3.5*tclk}
.param tf={t0 + 9*tclk}
.param vstep=0.25

* SUPPLY AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vss vss 0 0
vvref vref_src 0 {vref}
rvref vref_src vref 10

* INPUT
* The step lands in conversion 3 while the input switches are open.
vinp inp_src 0 pwl(0 {vcm} {t3 + 6*tclk} {vcm} {t3 + 6*tclk + 1n} {vcm + vstep/2})
rinp inp_src vinp 500
cinp vinp vss 1p
vinn inn_src 0 pwl(0 {vcm} {t3 + 6*tclk} {vcm} {t3 + 6*tclk + 1n} {vcm - vstep/2})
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
* The drivers are off while samp is high, so a bit may change during sampling. In conversion 0
* bit k rises (9 - k + 1) half cycles after the drivers turn on, and at tf the code drops to
* D = 448 (bits 8, 7 and 6). From conversion 1 on the code is D = 512.
vd9 d9_src 0 pwl(0 0 {ton + tclk/2} 0 {ton + tclk/2 + 0.5n} {vdd} {tf} {vdd} {tf + 0.5n} 0
+ {t1} 0 {t1 + 0.5n} {vdd})
vd8 d8_src 0 pwl(0 0 {ton + tclk} 0 {ton + tclk + 0.5n} {vdd} {t1} {vdd} {t1 + 0.5n} 0)
vd7 d7_src 0 pwl(0 0 {ton + 1.5*tclk} 0 {ton + 1.5*tclk + 0.5n} {vdd} {t1} {vdd} {t1 + 0.5n} 0)
vd6 d6_src 0 pwl(0 0 {ton + 2*tclk} 0 {ton + 2*tclk + 0.5n} {vdd} {t1} {vdd} {t1 + 0.5n} 0)
vd5 d5_src 0 pwl(0 0 {ton + 2.5*tclk} 0 {ton + 2.5*tclk + 0.5n} {vdd} {tf} {vdd} {tf + 0.5n} 0)
vd4 d4_src 0 pwl(0 0 {ton + 3*tclk} 0 {ton + 3*tclk + 0.5n} {vdd} {tf} {vdd} {tf + 0.5n} 0)
vd3 d3_src 0 pwl(0 0 {ton + 3.5*tclk} 0 {ton + 3.5*tclk + 0.5n} {vdd} {tf} {vdd} {tf + 0.5n} 0)
vd2 d2_src 0 pwl(0 0 {ton + 4*tclk} 0 {ton + 4*tclk + 0.5n} {vdd} {tf} {vdd} {tf + 0.5n} 0)
vd1 d1_src 0 pwl(0 0 {ton + 4.5*tclk} 0 {ton + 4.5*tclk + 0.5n} {vdd} {tf} {vdd} {tf + 0.5n} 0)
vd0 d0_src 0 pwl(0 0 {ton + 5*tclk} 0 {ton + 5*tclk + 0.5n} {vdd} {tf} {vdd} {tf + 0.5n} 0)
rd9 d9_src d9 50
rd8 d8_src d8 50
rd7 d7_src d7 50
rd6 d6_src d6 50
rd5 d5_src d5 50
rd4 d4_src d4 50
rd3 d3_src d3 50
rd2 d2_src d2 50
rd1 d1_src d1 50
rd0 d0_src d0 50

* n side bits
xinv9 dn9 d9 vdd vss sg13g2_inv_1
xinv8 dn8 d8 vdd vss sg13g2_inv_1
xinv7 dn7 d7 vdd vss sg13g2_inv_1
xinv6 dn6 d6 vdd vss sg13g2_inv_1
xinv5 dn5 d5 vdd vss sg13g2_inv_1
xinv4 dn4 d4 vdd vss sg13g2_inv_1
xinv3 dn3 d3 vdd vss sg13g2_inv_1
xinv2 dn2 d2 vdd vss sg13g2_inv_1
xinv1 dn1 d1 vdd vss sg13g2_inv_1
xinv0 dn0 d0 vdd vss sg13g2_inv_1

* DAC ARRAYS
xbootp vinp samp1 samp2 vgp vdd vss bootstrap
xbootn vinn samp1 samp2 vgn vdd vss bootstrap
xcdacp topp vinp vgp vgtop d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vss vdd vss samp vref vdd vss cdac
xcdacn topn vinn vgn vgtop dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd vss vdd samp vref vdd vss cdac

* BOOSTERS
xbtps tps vgtop vref vdd vss booster
xbns0 ns0 vg0 vref vdd vss booster
xbns1 ns1 vg1 vref vdd vss booster
xbclr clr vgc vref vdd vss booster

* CORE
* The comparator clock stays low, so the main pair loads the top plates as between decisions.
vclkc clkc_src 0 0
rclkc clkc_src clkc 50
xcore topp topn clkc outp outn vg0 vg1 vgc rst intp intn vref vdd vss core
coutp outp vss 5f
coutn outn vss 5f

* The top plates float until the first sampling, so they start at vref.
.ic v(topp)={vref} v(topn)={vref}
.tran 1n {t4 + 15.5*tclk}

.control
save topp topn intp intn vref_src
run

* u and x with the comparator's sign: u = topn - topp, x = intn - intp
let u = v(topn) - v(topp)
let x = v(intn) - v(intp)
let cmtop = (v(topn) + v(topp))/2
let cmint = (v(intn) + v(intp))/2
let tclk = 31.25n
let tconv = 16*tclk
let t0 = 20n
let ton = t0 + 3.5*tclk

* CODE WALK
* u at D = 0, then after each bit is added, each read 0.3 ns before the next edge
let tread = ton + tclk/2 - 0.3n
meas tran u_walk_0 find u at=$&tread
let tread = tread + tclk/2
meas tran u_walk_1 find u at=$&tread
let tread = tread + tclk/2
meas tran u_walk_2 find u at=$&tread
let tread = tread + tclk/2
meas tran u_walk_3 find u at=$&tread
let tread = tread + tclk/2
meas tran u_walk_4 find u at=$&tread
let tread = tread + tclk/2
meas tran u_walk_5 find u at=$&tread
let tread = tread + tclk/2
meas tran u_walk_6 find u at=$&tread
let tread = tread + tclk/2
meas tran u_walk_7 find u at=$&tread
let tread = tread + tclk/2
meas tran u_walk_8 find u at=$&tread
let tread = tread + tclk/2
meas tran u_walk_9 find u at=$&tread
let tread = tread + tclk/2
meas tran u_walk_10 find u at=$&tread

* NS0 SHARE
let tread = t0 + 13.9*tclk
meas tran u_448 find u at=$&tread
let tread = t0 + 15.2*tclk
meas tran u_ns0 find u at=$&tread

* C3 AFTER EACH NS1
let tread = t0 + tconv + 2*tclk
meas tran x_1 find x at=$&tread
let tread = tread + tconv
meas tran x_2 find x at=$&tread
let tread = tread + tconv
meas tran x_3 find x at=$&tread
meas tran cm_int find cmint at=$&tread
let tread = tread + tconv
meas tran x_4 find x at=$&tread

* ZERO INPUT AND STEP AT D = 512
let tread = t0 + tconv + 13.9*tclk
meas tran u_512 find u at=$&tread
meas tran cm_top find cmtop at=$&tread
let tread = t0 + 4*tconv + 13.9*tclk
meas tran u_step find u at=$&tread
meas tran v_ref find v(vref_src) at=1n

echo "u_walk_0 = $&u_walk_0"
echo "u_walk_1 = $&u_walk_1"
echo "u_walk_2 = $&u_walk_2"
echo "u_walk_3 = $&u_walk_3"
echo "u_walk_4 = $&u_walk_4"
echo "u_walk_5 = $&u_walk_5"
echo "u_walk_6 = $&u_walk_6"
echo "u_walk_7 = $&u_walk_7"
echo "u_walk_8 = $&u_walk_8"
echo "u_walk_9 = $&u_walk_9"
echo "u_walk_10 = $&u_walk_10"
echo "u_448 = $&u_448"
echo "u_ns0 = $&u_ns0"
echo "x_1 = $&x_1"
echo "x_2 = $&x_2"
echo "x_3 = $&x_3"
echo "x_4 = $&x_4"
echo "u_512 = $&u_512"
echo "u_step = $&u_step"
echo "cm_top = $&cm_top"
echo "cm_int = $&cm_int"
echo "v_ref = $&v_ref"
.endc

.end
