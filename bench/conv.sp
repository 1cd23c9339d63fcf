conv: whole converter from reset, 12 conversions of a DC input at level times full scale
* conv_dc runs it at the default level; conv_levels sets {level}

.param level=-0.6
.param tclk=31.25n
.param tramp=0
.param trst={tramp + 1u}
.param nconv=12
* TONE, zero amplitude except in the tone record
.param amplitude=0
.param ftone=0
.param phase=0
.param tstop={trst + nconv*16*tclk + 120n}

.include $ROOT/spice/nsadc.sp
.model sar_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=0.18n

* SUPPLY AND REFERENCE
* A power-up run sets tramp, so both ramp from 0 V and every node starts at 0 V.
vvdd level_vdd 0 pwl(0 {tramp > 0 ? 0 : vdd} {tramp + 1p} {vdd})
rvdd level_vdd vdd 1
rvss vss 0 1
vvref level_vref 0 pwl(0 {tramp > 0 ? 0 : vref} {tramp + 1p} {vref})

* REFERENCE SOURCE
* The worst that the datasheet allows: 10 ohm behind 100 nF at the pin, and a 2 nH bond wire.
rvref level_vref vref_pin 10
cvref_pin vref_pin 0 100n
lvref_bond vref_pin vref_bond 2n
rvref_bond vref_bond vref 0.1

* INPUT THROUGH THE SOURCE IMPEDANCE
vinp level_vinp 0 sin({vcm + level*vref/2} {amplitude/2} {ftone} 0 0 {phase})
rinp level_vinp vinp 500
cinp vinp 0 1p
vinn level_vinn 0 sin({vcm - level*vref/2} {-amplitude/2} {ftone} 0 0 {phase})
rinn level_vinn vinn 500
cinn vinn 0 1p

* CLOCK AND RESET
* Clock edges are a quarter period late, so rst_n rises while clk is low and
* exactly the minimum reset time after the start.
vclk clk_src 0 pulse(0 {vdd} {tclk/4} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 0.5n} {vdd})
rrst rst_src rst_n 50

xadc vinp vinn vref clk rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ vdd vss nsadc

* output loads
ccode9 code9 0 5f
ccode8 code8 0 5f
ccode7 code7 0 5f
ccode6 code6 0 5f
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
cvalid valid 0 5f

* C3 STARTS DISCHARGED
* C2 lies inside the drawn core, whose extracted nets an .ic of this deck cannot name, so it
* starts at the preset level. C3 is the slower of the two to preset, and the power-up run
* starts both at 0 V. The top plates float until the first sampling, so they start at vref.
.ic v(xadc.intp)=0 v(xadc.intn)=0
.ic v(xadc.topp)={tramp > 0 ? 0 : vref} v(xadc.topn)={tramp > 0 ? 0 : vref}

* reltol stays at 1e-4. At 1e-3 the runs took half the CPU time, but about one
* in three stopped with "timestep too small" as the comparator's latch fired.
* trtol stays at the 1 that ngspice sets for XSPICE devices. With xtrtol=7 three
* runs in seven stopped with "timestep too small" as a latch fired.
.tran 1n {tstop} 0 5n

.control
save level_vdd level_vref level_vinp level_vinn vvdd#branch lvref_bond#branch
save code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid clk rst_n
save xadc.comp xadc.outn xadc.clkc xadc.vgtop xadc.samp xadc.ns0
save xadc.ns1 xadc.intp xadc.intn xadc.topp xadc.topn vinp vinn xadc.vgp xadc.vgn
save xadc.xcdacp.bot9 xadc.xcdacp.bot8 xadc.xcdacp.bot7 xadc.xcdacp.bot6 xadc.xcdacp.bot5
save xadc.xcdacp.bot4 xadc.xcdacp.bot3 xadc.xcdacp.bot2 xadc.xcdacp.bot1 xadc.xcdacp.bot0 xadc.xcdacp.botd
save xadc.xcdacn.bot9 xadc.xcdacn.bot8 xadc.xcdacn.bot7 xadc.xcdacn.bot6 xadc.xcdacn.bot5
save xadc.xcdacn.bot4 xadc.xcdacn.bot3 xadc.xcdacn.bot2 xadc.xcdacn.bot1 xadc.xcdacn.bot0 xadc.xcdacn.botd
run
rusage time accept rejected

* worst gate-to-plate and gate-to-input voltage of the sampling switches
let vgd_samp = abs(v(xadc.vgp) - v(vinp))
let worst = abs(v(xadc.vgn) - v(vinn))
let vgd_samp = (worst gt vgd_samp)*worst + (worst le vgd_samp)*vgd_samp
foreach plate bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd
  let worst = abs(v(xadc.vgp) - v(xadc.xcdacp.$plate))
  let vgd_samp = (worst gt vgd_samp)*worst + (worst le vgd_samp)*vgd_samp
  let worst = abs(v(xadc.vgn) - v(xadc.xcdacn.$plate))
  let vgd_samp = (worst gt vgd_samp)*worst + (worst le vgd_samp)*vgd_samp
end

* The reference current is taken at the bond wire, behind the pin's 100 nF.
let i_vdd = vvdd#branch
let i_vref = -lvref_bond#branch
let c3p = v(xadc.intp)
let c3n = v(xadc.intn)
let ns1 = v(xadc.ns1)
set wr_vecnames
set wr_singlescale
wrdata conv.txt level_vinp level_vinn level_vref level_vdd valid ns1 c3p c3n i_vdd i_vref vgd_samp
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ v(xadc.topp) v(xadc.topn) v(xadc.vgp) v(xadc.vgtop) v(xadc.comp) v(xadc.outn) v(xadc.clkc)
+ v(xadc.samp) v(xadc.ns0) v(clk) v(rst_n)
.endc

.end
