comp_noise: comparator noise referred to the main input, preamplifier and latch, and the weight g of the integrator input

* A transient of one decision gives the integration time T_int (clkc edge to the first latch
* node reaching 10 % of vdd) and the preamp outputs at T_int/2. The outputs are then held at
* those levels through 1 H, the clock is held high and .noise gives the density referred to
* the main input. The estimate is that density times the noise bandwidth 1/(2 T_int), because
* ngspice has no periodic noise analysis.
*
* A second transient with the main input reversed gives the preamplifier's gain to the trip,
* both read at the first one's trip. The latch, held balanced at the trip, then gets a .noise
* sweep of its own, written to latch_noise.txt. The post (bench/comp_noise_post.py) integrates
* it, refers it to the main input through that gain and adds the preamplifier's estimate.

.param cmtop={0.76*vref}
.param cmint={0.76*vref}
.param vmain=0.5m

* SUPPLY AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vss vss 0 0
vvref vref_src 0 {vref}
rvref vref_src vref 10

* INPUTS
* Both pairs sit at the top plates' conversion level, which is also C3's preset level. The
* model's block simulation sets the two levels that its own loop transient gives. The core
* takes topn and intn as the positive inputs of its two pairs, so the AC drives are on those
* ports and g reads -4 when the integrator inputs are wired the wrong way round.
vcm cm_src 0 {cmtop}
vsig topn sigp dc {vmain/2} ac 1
rsigp sigp cm_src 10
vsign topp sign dc {-vmain/2}
rsign sign cm_src 10
vint intn intn_src dc 0 ac 0
vcmi cmi_src 0 {cmint}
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

* LATCH HOLDS
* Open during the transients. For the latch's .noise, sources hold dp and dn, which shorts
* the preamplifier's noise, and vlat drives the latch's input. xp and xn are held through 1 H.
vlat latp 0 dc {vdd} ac 0
rlat latp xcore.xcmp.dp 1e12
vlatn latn 0 {vdd}
rlatn latn xcore.xcmp.dn 1e12
vhxp holdxp 0 0
lhxp holdxp hxp 1
rhxp hxp xcore.xcmp.xp 1e12
vhxn holdxn 0 0
lhxn holdxn hxn 1
rhxn hxn xcore.xcmp.xn 1e12

.tran 5p 25n

.control
option sparse
save clkc topn topp xcore.xcmp.dp xcore.xcmp.dn xcore.xcmp.xp xcore.xcmp.xn vdd_src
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

  * TRIP
  * Both transients are read at the first one's trip, with the main input of either sign.
  let vdiff = v(topn) - v(topp)
  meas tran vinpos find vdiff at=1n
  meas tran dppos find v(xcore.xcmp.dp) at=$&tl
  meas tran dnpos find v(xcore.xcmp.dn) at=$&tl
  meas tran xppos find v(xcore.xcmp.xp) at=$&tl
  meas tran xnpos find v(xcore.xcmp.xn) at=$&tl
  let swing = vinpos/2
  let swingneg = -swing
  set swing = "$&swing"
  set swingneg = "$&swingneg"
  set tread = "$&tl"
  set supply = "$&vsup"
  set vinpos = "$&vinpos"
  set dppos = "$&dppos"
  set dnpos = "$&dnpos"
  set xppos = "$&xppos"
  set xnpos = "$&xnpos"
  alter vsig dc = $swingneg
  alter vsign dc = $swing
  tran 5p 25n
  let vdiff = v(topn) - v(topp)
  meas tran vinneg find vdiff at=1n
  meas tran dpneg find v(xcore.xcmp.dp) at=$tread
  meas tran dnneg find v(xcore.xcmp.dn) at=$tread
  meas tran xpneg find v(xcore.xcmp.xp) at=$tread
  meas tran xnneg find v(xcore.xcmp.xn) at=$tread
  let vin_pos_mv = $vinpos*1e3
  let vin_neg_mv = vinneg*1e3
  let dd_pos_mv = ($dnpos - $dppos)*1e3
  let dd_neg_mv = (dnneg - dpneg)*1e3
  echo "vin_pos_mv = $&vin_pos_mv"
  echo "vin_neg_mv = $&vin_neg_mv"
  echo "dd_pos_mv = $&dd_pos_mv"
  echo "dd_neg_mv = $&dd_neg_mv"
  let dx_pos_mv = ($xppos - $xnpos)*1e3
  let dx_neg_mv = (xpneg - xnneg)*1e3
  echo "dx_pos_mv = $&dx_pos_mv"
  echo "dx_neg_mv = $&dx_neg_mv"
  let dbal = ($dppos + $dnpos + dpneg + dnneg)/4
  let xbal = ($xppos + $xnpos + xpneg + xnneg)/4
  set dbal = "$&dbal"
  set xbal = "$&xbal"
  alter vsig dc = $swing
  alter vsign dc = $swingneg

  alter vclkc dc = $supply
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

    * LATCH NOISE
    * The latch is balanced at the trip, dp and dn at their common level and xp and xn at
    * theirs, both taken from the two transients.
    alter rhp = 1e12
    alter rhn = 1e12
    alter vlat dc = $dbal
    alter vlatn dc = $dbal
    alter rlat = 1m
    alter rlatn = 1m
    alter vhxp dc = $xbal
    alter vhxn dc = $xbal
    alter rhxp = 1m
    alter rhxn = 1m
    op
    let held = abs(v(xcore.xcmp.dp) - $dbal) + abs(v(xcore.xcmp.dn) - $dbal)
    let held = held + abs(v(xcore.xcmp.xp) - $xbal) + abs(v(xcore.xcmp.xn) - $xbal)
    if held < 1m
      alter vsig acmag = 0
      alter vlat acmag = 1
      noise v(xcore.xcmp.xp,xcore.xcmp.xn) vlat dec 20 1meg 100g
      setplot previous
      set wr_vecnames
      set wr_singlescale
      wrdata latch_noise.txt onoise_spectrum inoise_spectrum
    else
      echo "vn_total_uv not measured: the holds did not reach the latch"
    end
  else
    echo "vn_uv not measured: the holds did not reach the preamp outputs"
  end
else
  echo "vn_uv not measured: no latch trip in the transient"
end
.endc

.end
