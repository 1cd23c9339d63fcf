comp_delay: comparator decision time for a 0.5 mV main input, core driven by both DAC arrays

* The SR latch holds the previous decision, so a 64 LSB trial in cycle 4 sets it the other
* way before the D = 512 trial in cycle 5 is timed. The sampling at ta gives the positive
* input, the one at tb the negative input.

.param tclk=31.25n
.param ta=20n
.param tb={ta + 7*tclk}
.param lsb={2*vref/1024}
.param vmain=0.5m
* The offset pair adds 0.125 LSB to the effective input, so the sampled input is moved
* by the same amount. The top plates then carry about 0.48 mV, slightly less than vmain
* because of their parasitics, and the deck prints that value.
.param voffset={-0.125*lsb}

* SUPPLY AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vss vss 0 0
vvref vref_src 0 {vref}
rvref vref_src vref 10

* INPUT
vinp inp_src 0 pwl(0 {vcm + (vmain + voffset)/2} {ta + 5*tclk} {vcm + (vmain + voffset)/2}
+ {ta + 5*tclk + 1n} {vcm + (voffset - vmain)/2})
rinp inp_src vinp 500
cinp vinp vss 1p
vinn inn_src 0 pwl(0 {vcm - (vmain + voffset)/2} {ta + 5*tclk} {vcm - (vmain + voffset)/2}
+ {ta + 5*tclk + 1n} {vcm - (voffset - vmain)/2})
rinn inn_src vinn 500
cinn vinn vss 1p

* SAMPLING PHASES
vsamp1 samp1_src 0 pulse(0 {vdd} {ta} 0.5n 0.5n {3*tclk - 0.5n} {7*tclk})
rsamp1 samp1_src samp1 50
vsamp2 samp2_src 0 pulse(0 {vdd} {ta + tclk/2} 0.5n 0.5n {2.5*tclk - 0.5n} {7*tclk})
rsamp2 samp2_src samp2 50
vtps tps_src 0 pulse(0 {vdd} {ta} 0.5n 0.5n {2.5*tclk - 0.5n} {7*tclk})
rtps tps_src tps 50
vsamp samp_src 0 pulse(0 {vdd} {ta - tclk/2} 0.5n 0.5n {4*tclk - 0.5n} {7*tclk})
rsamp samp_src samp 50

* COMPARATOR CLOCK
* first halves of cycles 4 and 5 after each sampling
vclkc clkc_src 0 pwl(0 0
+ {ta + 4*tclk} 0 {ta + 4*tclk + 0.5n} {vdd} {ta + 4.5*tclk} {vdd} {ta + 4.5*tclk + 0.5n} 0
+ {ta + 5*tclk} 0 {ta + 5*tclk + 0.5n} {vdd} {ta + 5.5*tclk} {vdd} {ta + 5.5*tclk + 0.5n} 0
+ {tb + 4*tclk} 0 {tb + 4*tclk + 0.5n} {vdd} {tb + 4.5*tclk} {vdd} {tb + 4.5*tclk + 0.5n} 0
+ {tb + 5*tclk} 0 {tb + 5*tclk + 0.5n} {vdd} {tb + 5.5*tclk} {vdd} {tb + 5.5*tclk + 0.5n} 0)
rclkc clkc_src clkc 50

* CODE
* D = 576 then 512 after the first sampling, D = 448 then 512 after the second.
vd9 d9_src 0 pwl(0 0 {ta + 3.5*tclk} 0 {ta + 3.5*tclk + 0.5n} {vdd} {tb + 3.5*tclk} {vdd}
+ {tb + 3.5*tclk + 0.5n} 0 {tb + 4.5*tclk} 0 {tb + 4.5*tclk + 0.5n} {vdd})
rd9 d9_src d9 50
vd8 d8_src 0 pwl(0 0 {tb + 3.5*tclk} 0 {tb + 3.5*tclk + 0.5n} {vdd} {tb + 4.5*tclk} {vdd}
+ {tb + 4.5*tclk + 0.5n} 0)
rd8 d8_src d8 50
vd6 d6_src 0 pwl(0 0 {ta + 3.5*tclk} 0 {ta + 3.5*tclk + 0.5n} {vdd} {ta + 4.5*tclk} {vdd}
+ {ta + 4.5*tclk + 0.5n} 0 {tb + 3.5*tclk} 0 {tb + 3.5*tclk + 0.5n} {vdd} {tb + 4.5*tclk} {vdd}
+ {tb + 4.5*tclk + 0.5n} 0)
rd6 d6_src d6 50
vdn9 dn9_src 0 pwl(0 {vdd} {ta + 3.5*tclk} {vdd} {ta + 3.5*tclk + 0.5n} 0 {tb + 3.5*tclk} 0
+ {tb + 3.5*tclk + 0.5n} {vdd} {tb + 4.5*tclk} {vdd} {tb + 4.5*tclk + 0.5n} 0)
rdn9 dn9_src dn9 50
vdn8 dn8_src 0 pwl(0 {vdd} {tb + 3.5*tclk} {vdd} {tb + 3.5*tclk + 0.5n} 0 {tb + 4.5*tclk} 0
+ {tb + 4.5*tclk + 0.5n} {vdd})
rdn8 dn8_src dn8 50
vdn6 dn6_src 0 pwl(0 {vdd} {ta + 3.5*tclk} {vdd} {ta + 3.5*tclk + 0.5n} 0 {ta + 4.5*tclk} 0
+ {ta + 4.5*tclk + 0.5n} {vdd} {tb + 3.5*tclk} {vdd} {tb + 3.5*tclk + 0.5n} 0 {tb + 4.5*tclk} 0
+ {tb + 4.5*tclk + 0.5n} {vdd})
rdn6 dn6_src dn6 50

* DAC ARRAYS AND THEIR GATE DRIVES
xbootp vinp samp1 samp2 vgp vdd vss bootstrap
xbootn vinn samp1 samp2 vgn vdd vss bootstrap
xtps tps vgtop vref vdd vss booster
xcdacp topp vinp vgp vgtop d9 d8 vss d6 vss vss vss vss vss vss vss vdd vss samp vref vdd vss cdac
xcdacn topn vinn vgn vgtop dn9 dn8 vdd dn6 vdd vdd vdd vdd vdd vdd vdd vss vdd samp vref vdd vss cdac

* CORE
* C2 and C3 start at the preset level, since rst is high through the operating point. rst
* falls at the first sampling so that the divider does not bleed the comparator's kickback
* from C3. ns0, ns1 and the C2 clear stay open.
vrst rst_src 0 pwl(0 {vdd} {ta} {vdd} {ta + 0.5n} 0)
rrst rst_src rst 50
xcore topp topn clkc outp outn vss vss vss rst intp intn vref vdd vss core

* logic input and wire
coutp outp vss 5f
coutn outn vss 5f



* The top plates float until the first sampling, so they start at vref.
.ic v(topp)={vref} v(topn)={vref}
.tran 50p {tb + 6*tclk}

.control
save clkc outp outn topp topn vdd_src
run

meas tran vsup find v(vdd_src) at=1n
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup
let vdiff = v(topn) - v(topp)

* clkc rises 2 and 4 are the cycle 5 decisions
let mark = -1
let ca = mark
let cb = mark
let oa = mark
let ob = mark
meas tran ca when v(clkc)=half rise=2
meas tran cb when v(clkc)=half rise=4
let tpos = mark
let tneg = mark
if (ca > 0) & (cb > 0)
  let before = ca - 1n
  meas tran pa find v(outp) at=$&before
  meas tran ina find vdiff at=$&before
  let before = cb - 1n
  meas tran pb find v(outp) at=$&before
  meas tran inb find vdiff at=$&before
  meas tran oa when v(outp)=high rise=1 from=$&ca
  meas tran ob when v(outp)=low fall=1 from=$&cb
  if (pa < low) & (oa > ca)
    let tpos = (oa - ca)*1e9
  end
  if (pb > high) & (ob > cb)
    let tneg = (ob - cb)*1e9
  end
  let vin_pos_mv = ina*1e3
  let vin_neg_mv = inb*1e3
  echo "vin_pos_mv = $&vin_pos_mv"
  echo "vin_neg_mv = $&vin_neg_mv"
end

if (tpos > 0) & (tneg > 0)
  echo "t_pos_ns = $&tpos"
  echo "t_neg_ns = $&tneg"
  let t_ns = tpos
  if tneg > tpos
    let t_ns = tneg
  end
  echo "t_ns = $&t_ns"
else
  echo "t_ns not measured: a decision is missing or wrong"
end
.endc

.end
