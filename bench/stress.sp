stress: worst terminal-pair voltage of the boosted devices over one conversion at {vin}

* vinp is at vin and vinn mirrored about vcm. The arrays hold code 767 before sampling, so
* one plate of each side starts at vss, and the SAR trials then keep every bit for vin above
* vcm and drop every bit below it, as a full-scale input would.

.param vin=1.0
.param tclk=31.25n
.param up={vin > vcm ? 1 : 0}


* SUPPLY AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvss vss_src 0 0
rvss vss_src vss 1
vvref vref_src 0 {vref}
rvref vref_src vref 10

* INPUT
vinp inp_src 0 {vin}
rinp inp_src vinp 500
cinp vinp vss 1p
vinn inn_src 0 {2*vcm - vin}
rinn inn_src vinn 500
cinn vinn vss 1p

* PHASES
vsamp1 samp1_src 0 pulse(0 {vdd} 40n 0.5n 0.5n {3*tclk - 0.5n} {16*tclk})
rsamp1 samp1_src samp1 50
vsamp2 samp2_src 0 pulse(0 {vdd} {40n + tclk/2} 0.5n 0.5n {2.5*tclk - 0.5n} {16*tclk})
rsamp2 samp2_src samp2 50
vtps tps_src 0 pulse(0 {vdd} 40n 0.5n 0.5n {2.5*tclk - 0.5n} {16*tclk})
rtps tps_src tps 50
vsamp samp_src 0 pulse(0 {vdd} {40n - tclk/2} 0.5n 0.5n {4*tclk - 0.5n} {16*tclk})
rsamp samp_src samp 50

* CODE
vd9 d9_src 0 pwl(0 {vdd} 180.625n {vdd} 181.125n {vdd*up})
rd9 d9_src d9 50
vd8 d8_src 0 pwl(0 0 149.375n 0 149.875n 0 180.625n 0 181.125n {vdd} 211.875n {vdd} 212.375n {vdd*up})
rd8 d8_src d8 50
vd7 d7_src 0 pwl(0 {vdd} 149.375n {vdd} 149.875n 0 211.875n 0 212.375n {vdd} 243.125n {vdd} 243.625n {vdd*up})
rd7 d7_src d7 50
vd6 d6_src 0 pwl(0 {vdd} 149.375n {vdd} 149.875n 0 243.125n 0 243.625n {vdd} 274.375n {vdd} 274.875n {vdd*up})
rd6 d6_src d6 50
vd5 d5_src 0 pwl(0 {vdd} 149.375n {vdd} 149.875n 0 274.375n 0 274.875n {vdd} 305.625n {vdd} 306.125n {vdd*up})
rd5 d5_src d5 50
vd4 d4_src 0 pwl(0 {vdd} 149.375n {vdd} 149.875n 0 305.625n 0 306.125n {vdd} 336.875n {vdd} 337.375n {vdd*up})
rd4 d4_src d4 50
vd3 d3_src 0 pwl(0 {vdd} 149.375n {vdd} 149.875n 0 336.875n 0 337.375n {vdd} 368.125n {vdd} 368.625n {vdd*up})
rd3 d3_src d3 50
vd2 d2_src 0 pwl(0 {vdd} 149.375n {vdd} 149.875n 0 368.125n 0 368.625n {vdd} 399.375n {vdd} 399.875n {vdd*up})
rd2 d2_src d2 50
vd1 d1_src 0 pwl(0 {vdd} 149.375n {vdd} 149.875n 0 399.375n 0 399.875n {vdd} 430.625n {vdd} 431.125n {vdd*up})
rd1 d1_src d1 50
vd0 d0_src 0 pwl(0 {vdd} 149.375n {vdd} 149.875n 0 430.625n 0 431.125n {vdd} 461.875n {vdd} 462.375n {vdd*up})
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
* clkc and the integrator switches stay low. rst presets C2 and C3 through the operating
* point and falls before the first sampling.
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
rrst rst_src rst 50
xcore topp topn vss outp outn vss vss vss rst intp intn vref vdd vss core
coutp outp vss 5f
coutn outn vss 5f

* The top plates have no DC path while tps is low.
.ic v(topp)={vref} v(topn)={vref}

.control
save xbootp.s1b samp1 vss vdd xbootp.s2b samp2 vgp xbootp.bp xbootp.bn xbootp.x vinp
save xbootp.gb xbootp.z xbootp.gbm xbootp.vgm xbootn.s1b xbootn.s2b vgn xbootn.bp xbootn.bn
save xbootn.x vinn xbootn.gb xbootn.z xbootn.gbm xbootn.vgm xtps.phib tps xtps.phid
save xtps.hold xtps.hm vgtop xtps.bp xtps.bn vref xtps.x xtps.vgm topp xcdacp.bot9
save xcdacp.bot8 xcdacp.bot7 xcdacp.bot6 xcdacp.bot5 xcdacp.bot4 xcdacp.bot3 xcdacp.bot2
save xcdacp.bot1 xcdacp.bot0 xcdacp.botd topn xcdacn.bot9 xcdacn.bot8 xcdacn.bot7
save xcdacn.bot6 xcdacn.bot5 xcdacn.bot4 xcdacn.bot3 xcdacn.bot2 xcdacn.bot1 xcdacn.bot0
save xcdacn.botd vref_src
tran 50p 530.375n

* WORST PAIR
* Each device as name, drain, gate and source: bootstraps and booster whole, then the
* sampling and top-plate switches of both arrays.
set devices = (
+ xbootp.xs1n xbootp.s1b samp1 vss
+ xbootp.xs1p xbootp.s1b samp1 vdd
+ xbootp.xs2n xbootp.s2b samp2 vss
+ xbootp.xs2p xbootp.s2b samp2 vdd
+ xbootp.xcharge vdd vgp xbootp.bp
+ xbootp.xbot xbootp.bn xbootp.s2b vss
+ xbootp.xtop vgp xbootp.x xbootp.bp
+ xbootp.xoff xbootp.x vgp xbootp.bp
+ xbootp.xon xbootp.x samp1 xbootp.bn
+ xbootp.xrel xbootp.x samp1 vdd
+ xbootp.xin vinp xbootp.gb xbootp.bn
+ xbootp.xgb xbootp.gb xbootp.z vgp
+ xbootp.xzup xbootp.z vgp vdd
+ xbootp.xzdn xbootp.z samp2 xbootp.bn
+ xbootp.xgbc xbootp.gb vdd xbootp.gbm
+ xbootp.xgbd xbootp.gbm xbootp.s2b vss
+ xbootp.xgbh xbootp.gbm xbootp.s2b vdd
+ xbootp.xvgc vgp vdd xbootp.vgm
+ xbootp.xvgd xbootp.vgm xbootp.s1b vss
+ xbootp.xvgh xbootp.vgm xbootp.s1b vdd
+ xbootn.xs1n xbootn.s1b samp1 vss
+ xbootn.xs1p xbootn.s1b samp1 vdd
+ xbootn.xs2n xbootn.s2b samp2 vss
+ xbootn.xs2p xbootn.s2b samp2 vdd
+ xbootn.xcharge vdd vgn xbootn.bp
+ xbootn.xbot xbootn.bn xbootn.s2b vss
+ xbootn.xtop vgn xbootn.x xbootn.bp
+ xbootn.xoff xbootn.x vgn xbootn.bp
+ xbootn.xon xbootn.x samp1 xbootn.bn
+ xbootn.xrel xbootn.x samp1 vdd
+ xbootn.xin vinn xbootn.gb xbootn.bn
+ xbootn.xgb xbootn.gb xbootn.z vgn
+ xbootn.xzup xbootn.z vgn vdd
+ xbootn.xzdn xbootn.z samp2 xbootn.bn
+ xbootn.xgbc xbootn.gb vdd xbootn.gbm
+ xbootn.xgbd xbootn.gbm xbootn.s2b vss
+ xbootn.xgbh xbootn.gbm xbootn.s2b vdd
+ xbootn.xvgc vgn vdd xbootn.vgm
+ xbootn.xvgd xbootn.vgm xbootn.s1b vss
+ xbootn.xvgh xbootn.vgm xbootn.s1b vdd
+ xtps.xphn xtps.phib tps vss
+ xtps.xphp xtps.phib tps vdd
+ xtps.xdln xtps.phid xtps.phib vss
+ xtps.xdlp xtps.phid xtps.phib vdd
+ xtps.xhda xtps.hold tps vdd
+ xtps.xhdb xtps.hold xtps.phid vdd
+ xtps.xhdc xtps.hold tps xtps.hm
+ xtps.xhdd xtps.hm xtps.phid vss
+ xtps.xcharge vdd vgtop xtps.bp
+ xtps.xbot xtps.bn xtps.hold vss
+ xtps.xin vref vgtop xtps.bn
+ xtps.xtop vgtop xtps.x xtps.bp
+ xtps.xoff xtps.x vgtop xtps.bp
+ xtps.xon xtps.x tps xtps.bn
+ xtps.xrel xtps.x tps vdd
+ xtps.xvgc vgtop vdd xtps.vgm
+ xtps.xvgd xtps.vgm xtps.phib vss
+ xtps.xvgh xtps.vgm xtps.phib vdd
+ xcdacp.xtps topp vgtop vref
+ xcdacp.xs9 vinp vgp xcdacp.bot9
+ xcdacp.xs8 vinp vgp xcdacp.bot8
+ xcdacp.xs7 vinp vgp xcdacp.bot7
+ xcdacp.xs6 vinp vgp xcdacp.bot6
+ xcdacp.xs5 vinp vgp xcdacp.bot5
+ xcdacp.xs4 vinp vgp xcdacp.bot4
+ xcdacp.xs3 vinp vgp xcdacp.bot3
+ xcdacp.xs2 vinp vgp xcdacp.bot2
+ xcdacp.xs1 vinp vgp xcdacp.bot1
+ xcdacp.xs0 vinp vgp xcdacp.bot0
+ xcdacp.xsd vinp vgp xcdacp.botd
+ xcdacn.xtps topn vgtop vref
+ xcdacn.xs9 vinn vgn xcdacn.bot9
+ xcdacn.xs8 vinn vgn xcdacn.bot8
+ xcdacn.xs7 vinn vgn xcdacn.bot7
+ xcdacn.xs6 vinn vgn xcdacn.bot6
+ xcdacn.xs5 vinn vgn xcdacn.bot5
+ xcdacn.xs4 vinn vgn xcdacn.bot4
+ xcdacn.xs3 vinn vgn xcdacn.bot3
+ xcdacn.xs2 vinn vgn xcdacn.bot2
+ xcdacn.xs1 vinn vgn xcdacn.bot1
+ xcdacn.xs0 vinn vgn xcdacn.bot0
+ xcdacn.xsd vinn vgn xcdacn.botd
+ )
let count = $#devices / 4
let vmax_v = 0
set worst = none
let j = 1
repeat $&count
  set name = $devices[$&j]
  let j = j + 1
  set drain = $devices[$&j]
  let j = j + 1
  set gate = $devices[$&j]
  let j = j + 1
  set source = $devices[$&j]
  let j = j + 1
  let pair = vecmax(abs(v($gate) - v($drain)))
  if pair > vmax_v
    let vmax_v = pair
    set worst = "$name gate to drain"
  end
  let pair = vecmax(abs(v($gate) - v($source)))
  if pair > vmax_v
    let vmax_v = pair
    set worst = "$name gate to source"
  end
  let pair = vecmax(abs(v($drain) - v($source)))
  if pair > vmax_v
    let vmax_v = pair
    set worst = "$name drain to source"
  end
end

* TOP-PLATE DROOP
* The comparator is not clocked here, so while the MSB trial is held (149.4 ns to 180.6 ns)
* the top plates' difference moves only through the off top-plate and sampling switches and
* the last of the drivers' settling. The rate over its last 13 ns is taken over the ten trials
* of a conversion and given in LSB. ngspice resolves the difference to about 1 uV, which is
* 0.015 LSB of this figure.
let vdiff = v(topn) - v(topp)
meas tran vr find v(vref_src) at=1n
meas tran held_a find vdiff at=165n
meas tran held_b find vdiff at=178n
let droop_lsb = abs(held_b - held_a)/13n*10*31.25n/(2*vr/1024)
echo "droop_lsb = $&droop_lsb"

* A transient that stopped early leaves the figure unprinted.
let tend = time[length(time) - 1]
if tend > 529.375n
  echo "vmax_v = $&vmax_v"
  echo "worst pair: $worst"
else
  echo "vmax_v not measured, the transient stopped at $&tend s"
end
.endc

.end
