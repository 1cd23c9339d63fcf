cdac_dc: DAC offset, gain and mid-scale step of both arrays, loaded by the core

* Two samplings 7 cycles apart, each with the phases of a conversion (cycle 0 at 40 ns and at
* 258.75 ns). The first samples zero input and tries D = 512, 511 and 513, the second samples
* exactly 64 LSB and tries D = 512 and 576. The times in .control follow from tclk.

.param tclk=31.25n
.param lsb={2*vref/1024}


* SUPPLY AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvss vss_src 0 0
rvss vss_src vss 1
vvref vref_src 0 {vref}
rvref vref_src vref 10

* INPUT
* The step lands while the input switches are open.
vinp inp_src 0 pwl(0 {vcm} 190n {vcm} 191n {vcm + 32*lsb})
rinp inp_src vinp 500
cinp vinp vss 1p
vinn inn_src 0 pwl(0 {vcm} 190n {vcm} 191n {vcm - 32*lsb})
rinn inn_src vinn 500
cinn vinn vss 1p

* PHASES
vsamp1 samp1_src 0 pulse(0 {vdd} 40n 0.5n 0.5n {3*tclk - 0.5n} {7*tclk})
rsamp1 samp1_src samp1 50
vsamp2 samp2_src 0 pulse(0 {vdd} {40n + tclk/2} 0.5n 0.5n {2.5*tclk - 0.5n} {7*tclk})
rsamp2 samp2_src samp2 50
vtps tps_src 0 pulse(0 {vdd} 40n 0.5n 0.5n {2.5*tclk - 0.5n} {7*tclk})
rtps tps_src tps 50
vsamp samp_src 0 pulse(0 {vdd} {40n - tclk/2} 0.5n 0.5n {4*tclk - 0.5n} {7*tclk})
rsamp samp_src samp 50

* CODE
vd9 d9_src 0 pwl(0 {vdd} 180.625n {vdd} 181.125n 0 211.875n 0 212.375n {vdd})
rd9 d9_src d9 50
vd8 d8_src 0 pwl(0 0 180.625n 0 181.125n {vdd} 211.875n {vdd} 212.375n 0)
rd8 d8_src d8 50
vd7 d7_src 0 pwl(0 0 180.625n 0 181.125n {vdd} 211.875n {vdd} 212.375n 0)
rd7 d7_src d7 50
vd6 d6_src 0 pwl(0 0 180.625n 0 181.125n {vdd} 211.875n {vdd} 212.375n 0 399.375n 0 399.875n {vdd})
rd6 d6_src d6 50
vd5 d5_src 0 pwl(0 0 180.625n 0 181.125n {vdd} 211.875n {vdd} 212.375n 0)
rd5 d5_src d5 50
vd4 d4_src 0 pwl(0 0 180.625n 0 181.125n {vdd} 211.875n {vdd} 212.375n 0)
rd4 d4_src d4 50
vd3 d3_src 0 pwl(0 0 180.625n 0 181.125n {vdd} 211.875n {vdd} 212.375n 0)
rd3 d3_src d3 50
vd2 d2_src 0 pwl(0 0 180.625n 0 181.125n {vdd} 211.875n {vdd} 212.375n 0)
rd2 d2_src d2 50
vd1 d1_src 0 pwl(0 0 180.625n 0 181.125n {vdd} 211.875n {vdd} 212.375n 0)
rd1 d1_src d1 50
vd0 d0_src 0 pwl(0 0 180.625n 0 181.125n {vdd} 368.125n {vdd} 368.625n 0)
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

* DUT
xbootp vinp samp1 samp2 vgp vdd vss bootstrap
xbootn vinn samp1 samp2 vgn vdd vss bootstrap
xtps tps vgtop vref vdd vss booster
xcdacp topp vinp vgp vgtop d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vss vdd vss samp vref vdd vss cdac
xcdacn topn vinn vgn vgtop dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd vss vdd samp vref vdd vss cdac

* CORE
* The comparator clock and the integrator switches stay low, so the top plates see the main
* pair and the ns0 switches as in a conversion. rst is high through the operating point,
* which presets C2 and C3, and falls before the first sampling so the divider draws no
* current from vref while the DAC levels are read.
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
rrst rst_src rst 50
xcore topp topn vss outp outn vss vss vss rst intp intn vref vdd vss core
coutp outp vss 5f
coutn outn vss 5f

* The top plates have no DC path while tps is low.
.ic v(topp)={vref} v(topn)={vref}

.control
save topp topn vinp vinn vgp vgn vgtop
tran 50p 431n

* Differential top-plate voltage as the comparator sees it (inp = topn, inn = topp).
let vdiff = v(topn) - v(topp)
let mark = -1e30
let v512 = mark
let v511 = mark
let v513 = mark
let w512 = mark
let wstep = mark
meas tran v512 find vdiff at=180.3n
meas tran v511 find vdiff at=211.55n
meas tran v513 find vdiff at=242.8n
meas tran w512 find vdiff at=399.05n
meas tran wstep find vdiff at=430.3n

* The offset pair puts +0.125 LSB here. With both dummies alike it reads -0.375 or +0.625.
if (v512 > mark) & (v511 > mark) & (v513 > mark)
  let step = (v511 - v513)/2
  let offset_lsb = v512/step
  let step_mv = 1000*step
  echo "step_mv = $&step_mv"
  echo "offset_lsb = $&offset_lsb"
else
  echo "offset_lsb not measured"
end

* The residue after D = 576, less the first sampling's D = 512 level, is the difference
* between the input and DAC weights for 64 LSB.
if (v512 > mark) & (v511 > mark) & (v513 > mark) & (wstep > mark)
  let residue = wstep - v512
  let gain = 64*step/(64*step + residue)
  echo "gain = $&gain"
else
  echo "gain not measured"
end

* MID-SCALE STEP
* The step is read in the LSB of the sampled 64 LSB input, so it carries the mismatch of
* bit 9 against bits 8 to 0 and not that of the reference.
if (v512 > mark) & (v511 > mark) & (w512 > mark)
  let lsb_in = (w512 - v512)/64
  let mid_step_lsb = (v511 - v512)/lsb_in
  echo "mid_step_lsb = $&mid_step_lsb"
else
  echo "mid_step_lsb not measured"
end
.endc

.end
