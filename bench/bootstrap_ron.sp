bootstrap_ron: on-resistance of the bit-9 sampling switch at the end of tracking, vin = {vin}

* The bootstrap drives the eleven sampling switches of one DAC side. Bit 9's switch carries
* 10 mV from the input to its bottom plate, and the other ten sit with both ends at vin as
* gate load. The second sampling phase is read, 2 ns before samp1 falls.

.param vin=0.6
.param tclk=31.25n
.param dv=10m

* SUPPLY
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vvss vss_src 0 0
rvss vss_src vss 1

* INPUT
vinput vin 0 {vin}
vbot bot9 0 {vin - dv}

* PHASES
vsamp1 samp1_src 0 pulse(0 {vdd} 40n 0.5n 0.5n {3*tclk - 0.5n} {16*tclk})
rsamp1 samp1_src samp1 50
vsamp2 samp2_src 0 pulse(0 {vdd} {40n + tclk/2} 0.5n 0.5n {2.5*tclk - 0.5n} {16*tclk})
rsamp2 samp2_src samp2 50

* DUT
xboot vin samp1 samp2 vg vdd vss bootstrap

* SAMPLING SWITCHES
* as in spice/cdac.sp, with the array's 20 fF of vg wiring
xs9 vin vg bot9 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xs8 vin vg vin vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xs7 vin vg vin vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xs6 vin vg vin vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs5 vin vg vin vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs4 vin vg vin vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs3 vin vg vin vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs2 vin vg vin vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs1 vin vg vin vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs0 vin vg vin vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsd vin vg vin vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
cwvg vg vss 20f

.control
save vg vin bot9 vbot#branch
tran 50p 660n

meas tran ibot find i(vbot) at=631.75n
meas tran vdrain find v(vin) at=631.75n
meas tran vsource find v(bot9) at=631.75n
meas tran vg_v find v(vg) at=631.75n
let ron_ohm = (vdrain - vsource)/abs(ibot)
echo "vg_v = $&vg_v"
echo "ron_ohm = $&ron_ohm"
.endc

.end
