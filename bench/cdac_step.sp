cdac_step: mid-scale step of one DAC array on its own top plate, ideal phases and bits

* The array samples vcm with its top plate at vref, then holds the codes 0, 1023, 0, 511,
* 512 and 511 for 40 ns each, so the readings hold the static weights (at ss, bit 8 is still
* 0.9 mV short of vref 14.5 ns after it rises as bit 9 falls). Each pair of readings about a
* middle one cancels a linear drift of the floating top plate.

.param tw=40n
.param t0=25n

* SUPPLY AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvss vss_src 0 0
rvss vss_src vss 1
vvref vref_src 0 {vref}
rvref vref_src vref 10
vvin vin 0 {vcm}

* PHASES
* The top-plate switch opens first, then the input switches, then samp releases the drivers.
vvgtop vgtop_src 0 pwl(0 {vref + vdd} 20n {vref + vdd} 20.5n 0)
rvgtop vgtop_src vgtop 50
vvg vg_src 0 pwl(0 {vcm + vdd} 21n {vcm + vdd} 21.5n 0)
rvg vg_src vg 50
vsamp samp_src 0 pwl(0 {vdd} 22n {vdd} 22.5n 0)
rsamp samp_src samp 50

* CODE
* bit 9 is high in the windows 1 and 4, bits 8 to 0 in the windows 1, 3 and 5
vd9 d9_src 0 pwl(0 0 {t0 + tw} 0 {t0 + tw + 0.5n} {vdd} {t0 + 2*tw} {vdd} {t0 + 2*tw + 0.5n} 0
+ {t0 + 4*tw} 0 {t0 + 4*tw + 0.5n} {vdd} {t0 + 5*tw} {vdd} {t0 + 5*tw + 0.5n} 0)
rd9 d9_src d9 50
vlow low_src 0 pwl(0 0 {t0 + tw} 0 {t0 + tw + 0.5n} {vdd} {t0 + 2*tw} {vdd} {t0 + 2*tw + 0.5n} 0
+ {t0 + 3*tw} 0 {t0 + 3*tw + 0.5n} {vdd} {t0 + 4*tw} {vdd} {t0 + 4*tw + 0.5n} 0
+ {t0 + 5*tw} 0 {t0 + 5*tw + 0.5n} {vdd})
rlow low_src low 50

* DUT
* The dummy and the offset pair are set as on the converter's p side.
xcdac top vin vg vgtop d9 low low low low low low low low low vss vdd vss samp vref vdd vss cdac
* about the gate of one side of the comparator's main pair (36 um by 0.5 um)
cload top vss 150f

* The readings in .control follow from t0 and tw.
.control
save top
tran 50p 265n

let mark = -1e30
let v0a = mark
let v1023 = mark
let v0b = mark
let v511a = mark
let v512 = mark
let v511b = mark
meas tran v0a find v(top) at=64.5n
meas tran v1023 find v(top) at=104.5n
meas tran v0b find v(top) at=144.5n
meas tran v511a find v(top) at=184.5n
meas tran v512 find v(top) at=224.5n
meas tran v511b find v(top) at=264.5n

* The LSB is the end-point step, full scale over 1023 codes.
if (v0a > mark) & (v1023 > mark) & (v0b > mark) & (v511a > mark) & (v512 > mark) & (v511b > mark)
  let lsb = (v1023 - (v0a + v0b)/2)/1023
  let lsb_uv = 1e6*lsb
  let mid_step_lsb = (v512 - (v511a + v511b)/2)/lsb
  echo "lsb_uv = $&lsb_uv"
  echo "mid_step_lsb = $&mid_step_lsb"
else
  echo "mid_step_lsb not measured"
end
.endc

.end
