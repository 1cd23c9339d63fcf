comparator_blocks: weight g with its sign and noise density of the core at the conversion levels

* As the comparator-noise bench: a transient of one decision gives T_int and the preamp outputs
* at T_int/2, which are then held through 1 H for .ac and .noise. The model takes the noise as
* the density times the bandwidth 1/(2 T_int), because ngspice has no periodic noise analysis.

.param vmain=0.5m

* SUPPLY AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vss vss 0 0
vvref vref_src 0 {vref}
rvref vref_src vref 10

* INPUTS
* The main pair sits at the top plates' conversion level {cmtop} and the integrator pair at
* C3's level {cmint}, both read from the loop transient of the same run. The core takes topn
* and intn as the positive inputs of its two pairs, so g reads -4 when the integrator inputs
* are wired the wrong way round.
vcm cm_src 0 {cmtop}
vsig topn sigp dc {vmain/2} ac 1
rsigp sigp cm_src 10
vsign topp sign dc {-vmain/2}
rsign sign cm_src 10
vcmi cmi_src 0 {cmint}
vint intn intn_src dc 0 ac 0
rintn intn_src cmi_src 10
rintp intp cmi_src 10

* CLOCK
vclkc clkc_src 0 dc 0 pulse(0 {vdd} 5n 0.5n 0.5n 15.125n 31.25n)
rclkc clkc_src clkc 50

* CORE
* Integrator switches open as between ns events. rst stays high, because C2 would
* otherwise float and the operating point fails at ss, -20 C. The divider's current into
* the 10 ohm input drives is too small to matter.
xcore topp topn clkc outp outn vss vss vss vdd intp intn vref vdd vss core
coutp outp vss 5f
coutn outn vss 5f

* HOLDS
* Open (1 Tohm) during the transient. For .noise they hold the preamp outputs at their
* mid-integration levels, and en at vdd, because the latch settles to one side at the held
* bias and would otherwise open the tails.
vhp holdp 0 {vdd}
lhp holdp hp 1
rhp hp xcore.xcmp.dp 1e12
vhn holdn 0 {vdd}
lhn holdn hn 1
rhn hn xcore.xcmp.dn 1e12
vhe holde 0 {vdd}
rhe holde xcore.xcmp.en 1e12

.tran 5p 25n

.control
save clkc xcore.xcmp.dp xcore.xcmp.dn xcore.xcmp.xp xcore.xcmp.xn vdd_src
run

meas tran vsup find v(vdd_src) at=1n
let trip = 0.1*vsup
let half = vsup/2
let mark = -1
let tc = mark
let tx = mark
let ty = mark
meas tran tc when v(clkc)=half rise=1
meas tran tx when v(xcore.xcmp.xp)=trip rise=1
meas tran ty when v(xcore.xcmp.xn)=trip rise=1
let tl = tx
if (ty > 0) & ((ty < tx) | (tx < 0))
  let tl = ty
end
if (tc > 0) & (tl > tc)
  let tint = tl - tc
  let tmid = tc + tint/2
  meas tran vp find v(xcore.xcmp.dp) at=$&tmid
  meas tran vn find v(xcore.xcmp.dn) at=$&tmid
  meas tran vtrip find v(xcore.xcmp.dp) at=$&tl
  let tint_ns = tint*1e9
  let fnb = 1/(2*tint)
  set fnb = "$&fnb"
  let fnb2 = 1.01*fnb
  set fnb2 = "$&fnb2"
  echo "t_int_ns = $&tint_ns"
  echo "v_trip = $&vtrip"
  set vp = "$&vp"
  set vn = "$&vn"

  alter vclkc dc = $&vsup
  alter vhp dc = $vp
  alter vhn dc = $vn
  alter rhp = 1m
  alter rhn = 1m
  alter rhe = 1m
  delete all
  op

  * A hold that missed its net would leave the outputs elsewhere, and the figures with them.
  let held = abs(v(xcore.xcmp.dp) - $vp) + abs(v(xcore.xcmp.dn) - $vn)
  if held < 1m
    * WEIGHT OF THE INTEGRATOR INPUT
    ac lin 1 10meg 10meg
    let amain = v(xcore.xcmp.dp) - v(xcore.xcmp.dn)
    let mainre = real(amain)
    let mainim = imag(amain)
    set mainre = "$&mainre"
    set mainim = "$&mainim"
    alter vsig acmag = 0
    alter vint acmag = 1
    ac lin 1 10meg 10meg
    let aint = v(xcore.xcmp.dp) - v(xcore.xcmp.dn)
    let intre = real(aint)
    let intim = imag(aint)
    let mainre = $mainre
    let mainim = $mainim
    let g = (intre*mainre + intim*mainim)/(mainre^2 + mainim^2)
    echo "g = $&g"

    * NOISE
    alter vsig acmag = 1
    alter vint acmag = 0
    noise v(xcore.xcmp.dp,xcore.xcmp.dn) vsig lin 2 $fnb $fnb2
    setplot previous
    let density = inoise_spectrum[0]
    let density_nv = density*1e9
    let vn_uv = density*sqrt($fnb)*1e6
    echo "density_nv = $&density_nv"
    echo "vn_uv = $&vn_uv"
  else
    echo "vn_uv not measured: the holds did not reach the preamp outputs"
  end
else
  echo "vn_uv not measured: no latch trip in the transient"
end
.endc

.end
