comp_offset: comparator offset referred to the main input, core at the conversion common mode

* Each trial is one decision from a fresh operating point, read on the latch nodes xp and xn
* while the clock is still high. A bisection on the main input finds where the decision
* changes, once for each decision held in the SR latch. The main inputs sit at the top
* plates' conversion level and the integrator inputs at C3's preset level with zero
* difference, so both pairs' offsets are in the trip, the weighted pair's multiplied by g.

.param cm={0.76*vref}
.param vm=0
.param vi=0
.param mainon=1
.param inton=1
.param last=0

* SUPPLY AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vss vss 0 0
vvref vref_src 0 {vref}
rvref vref_src vref 10

* INPUTS
* topn and intn are the positive inputs of the two pairs.
vtopn topn_src 0 {mainon*cm + vm/2}
rtopn topn_src topn 10
vtopp topp_src 0 {mainon*cm - vm/2}
rtopp topp_src topp 10
vintn intn_src 0 {inton*cm + vi/2}
rintn intn_src intn 10
vintp intp_src 0 {inton*cm - vi/2}
rintp intp_src intp 10

* CLOCK
vclkc clkc_src 0 pwl(0 0 2n 0 2.5n {vdd})
rclkc clkc_src clkc 50

* CORE
* Integrator switches open as between ns events. rst stays high, because C2 would
* otherwise float and the operating point fails at ss, -20 C. The divider's current into
* the 10 ohm input drives is too small to matter.
xcore topp topn clkc outp outn vss vss vss vdd intp intn vref vdd vss core
coutp outp vss 5f
coutn outn vss 5f

* The SR latch loads xp and xn unequally according to the decision it holds, which moves
* the trip by about 0.1 mV, so its state is set for every trial.
.ic v(outp)={last*vdd} v(outn)={(1 - last)*vdd}

.control
option noinit
save xcore.xcmp.xp xcore.xcmp.xn vdd_src

* SEARCHES
* Each case gives the input swept (0 main, 1 integrator), the pairs switched on, the level
* of the other input, the time at which the latch is read and the decision held before.
* The trip is sought within +-160 mV in 13 halvings, to about 20 uV, and both ends are
* tried first so that an offset outside the range prints no figure.
set cases = ( 0 1 1 0 15n 0 0 1 1 0 15n 1 )
let ncases = $#cases / 6
let k = 0
let j = 1
repeat $&ncases
  set swept = $cases[$&j]
  let j = j + 1
  set mainon = $cases[$&j]
  let j = j + 1
  set inton = $cases[$&j]
  let j = j + 1
  set other = $cases[$&j]
  let j = j + 1
  set tread = $cases[$&j]
  let j = j + 1
  set last = $cases[$&j]
  let j = j + 1
  alterparam mainon = $mainon
  alterparam inton = $inton
  alterparam last = $last
  if $swept = 0
    alterparam vi = $other
  else
    alterparam vm = $other
  end

  let lo = -0.16
  let hi = 0.16
  let ends = 0
  let fail = 0
  let step = 0
  repeat 15
    let x = (lo + hi)/2
    if step = 0
      let x = lo
    end
    if step = 1
      let x = hi
    end
    if $swept = 0
      alterparam vm = $&x
    else
      alterparam vi = $&x
    end
    reset
    tran 10p $tread 0 20p
    meas tran vsup find v(vdd_src) at=1n
    meas tran latchp find v(xcore.xcmp.xp) at=$tread
    meas tran latchn find v(xcore.xcmp.xn) at=$tread
    set vsup = "$&vsup"
    set latchp = "$&latchp"
    set latchn = "$&latchn"
    destroy all

    let decision = 0
    if $latchp - $latchn > 0.5*$vsup
      let decision = 1
    end
    if $latchn - $latchp > 0.5*$vsup
      let decision = -1
    end
    if decision = 0
      let fail = 1
    end
    if step = 0
      if decision = -1
        let ends = ends + 1
      end
    end
    if step = 1
      if decision = 1
        let ends = ends + 1
      end
    end
    if step > 1
      if decision = 1
        let hi = x
      else
        let lo = x
      end
    end
    let step = step + 1
  end

  let trip = (lo + hi)/2
  let good = (ends = 2) & (fail = 0)
  if k = 0
    let trip0 = trip
    let good0 = good
  end
  if k = 1
    let trip1 = trip
    let good1 = good
  end
  let k = k + 1
end

* FIGURES
* The offset is the main input at which the decision changes, the mean over both decisions
* held before, and the hysteresis is their difference.
if good0 & good1
  let offset_mv = (trip0 + trip1)/2*1e3
  let hysteresis_mv = (trip1 - trip0)*1e3
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "offset_mv not measured: no trip within +-160 mV or an undecided trial"
end
.endc

.end
