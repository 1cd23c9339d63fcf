booster_level: lowest boosted gate level of the top-plate switches while phi is high

.param tclk=31.25n

* SUPPLY AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvss vss_src 0 0
rvss vss_src vss 1
vvref vref_src 0 {vref}
rvref vref_src vref 10

* PHASE
* The top-plate reset: 2.5 clock periods high in each 16-period conversion, through the kit
* buffer that drives the booster in the converter.
vphase phase 0 pulse(0 {vdd} 20n 0.1n 0.1n {2.5*tclk - 0.1n} {16*tclk})
xbuf phi phase vdd vss sg13g2_buf_2
cwphi phi vss 10f

* DUT
xtps phi vg vref vdd vss booster

* LOAD
* Both arrays' top-plate switches with their channels at vref, as in the reset, and the
* converter's estimated wire between the booster and the arrays.
xloadp vref vg vref vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xloadn vref vg vref vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
cwvg vg vss 50f

.control
save vg phi
tran 20p 620n

* The second reset starts from the charge that the first one left, as in a running converter.
* vg is read from 5 ns after phi rises to the end of the reset.
meas tran vg_high_v min v(vg) from=525n to=598n
let tend = time[length(time) - 1]
if tend > 619n
  echo "vg_high_v = $&vg_high_v"
else
  echo "vg_high_v not measured, the transient stopped at $&tend s"
end
.endc

.end
