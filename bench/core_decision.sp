core_decision: decision time of the core alone, its top plates on capacitors of the DAC's size

* Each top plate hangs on a 6.8 pF cap_cmim whose other plate a 50 ohm source drives, as an
* array and its bit drivers do. The first decision sees -vmain and sets the SR latch low, the
* second sees +vmain and is timed on the rising output, the third sees -vmain again and is
* timed on the falling output.

.param tclk=31.25n
.param vmain=0.5m
.param cm={0.76*vref}
.param t1={tclk}
.param t2={2*tclk}
.param t3={3*tclk}


* SUPPLY AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvss vss_src 0 0
rvss vss_src vss 1
vvref vref_src 0 {vref}
rvref vref_src vref 10

* DAC STAND-IN
* 67.3 um square, 6.75 pF with its perimeter
vbotp botp_src 0 pwl(0 0 {t2 - 10n} 0 {t2 - 9.5n} {-vmain} {t3 - 10n} {-vmain} {t3 - 9.5n} 0)
rbotp botp_src botp 50
vbotn botn_src 0 pwl(0 0 {t2 - 10n} 0 {t2 - 9.5n} {vmain} {t3 - 10n} {vmain} {t3 - 9.5n} 0)
rbotn botn_src botn 50
xdacp topp botp cap_cmim w=67.3u l=67.3u
xdacn topn botn cap_cmim w=67.3u l=67.3u

* COMPARATOR CLOCK
* first halves of three cycles, through the kit buffer that drives it in the converter
vclk clk_src 0 pwl(0 0
+ {t1} 0 {t1 + 0.5n} {vdd} {t1 + tclk/2} {vdd} {t1 + tclk/2 + 0.5n} 0
+ {t2} 0 {t2 + 0.5n} {vdd} {t2 + tclk/2} {vdd} {t2 + tclk/2 + 0.5n} 0
+ {t3} 0 {t3 + 0.5n} {vdd} {t3 + tclk/2} {vdd} {t3 + tclk/2 + 0.5n} 0)
rclk clk_src clk 50
xbufc clkc clk vdd vss sg13g2_buf_4

* CORE
* C2 and C3 hold the preset level, since rst is high through the operating point and falls
* before the first decision. ns0, ns1 and the C2 clear stay open.
vrst rst_src 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
rrst rst_src rst 50
xcore topp topn clkc outp outn vss vss vss rst intp intn vref vdd vss core

* logic inputs
xinp comp outp vdd vss sg13g2_buf_1
xinn compb outn vdd vss sg13g2_buf_1

.ic v(topp)={cm + vmain/2} v(topn)={cm - vmain/2}
.tran 20p {t3 + tclk}

.control
save clkc outp topp topn vdd_src
run

meas tran vsup find v(vdd_src) at=1n
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup
let vdiff = v(topn) - v(topp)

* clkc rises 2 and 3 are the timed decisions
let mark = -1
let tpos = mark
let tneg = mark
meas tran ca when v(clkc)=half rise=2
meas tran cb when v(clkc)=half rise=3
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
