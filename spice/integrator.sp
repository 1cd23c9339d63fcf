.subckt integrator topp topn intp intn vg0 vg1 vgc rst vref vdd vss

* NS0 AND NS1 SWITCHES
* 690 ohm um at 0.6 V with the booster's gate (switch ss table), 230 ohm, tau about 0.5 ns
xns0p topp vg0 c2p vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xns0n topn vg0 c2n vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xns1p c2p vg1 intp vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xns1n c2n vg1 intn vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* C2 CLEAR
* 345 ohm into the two C2 in series (switch ss table)
xclr c2p vgc c2n vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* C2, TWO UNITS A SIDE
xc2p0 c2p vss cap_cmim w=27.43u l=27.43u
xc2p1 c2p vss cap_cmim w=27.43u l=27.43u
xc2n0 c2n vss cap_cmim w=27.43u l=27.43u
xc2n1 c2n vss cap_cmim w=27.43u l=27.43u

* C3, SIX UNITS A SIDE
xc3p0 intp vss cap_cmim w=27.43u l=27.43u
xc3p1 intp vss cap_cmim w=27.43u l=27.43u
xc3p2 intp vss cap_cmim w=27.43u l=27.43u
xc3p3 intp vss cap_cmim w=27.43u l=27.43u
xc3p4 intp vss cap_cmim w=27.43u l=27.43u
xc3p5 intp vss cap_cmim w=27.43u l=27.43u
xc3n0 intn vss cap_cmim w=27.43u l=27.43u
xc3n1 intn vss cap_cmim w=27.43u l=27.43u
xc3n2 intn vss cap_cmim w=27.43u l=27.43u
xc3n3 intn vss cap_cmim w=27.43u l=27.43u
xc3n4 intn vss cap_cmim w=27.43u l=27.43u
xc3n5 intn vss cap_cmim w=27.43u l=27.43u

* RESET INVERTER
* 100 ps into 10 fF (inv ss table)
xrstn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrstp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PRESET DIVIDERS
* One divider a node, switched at both rails so that no switch sits at mid-rail and no
* current flows while rst is low. The rppd legs of about 13 and 44 kohm, with the switches,
* give 0.76 vref and settle 6.8 pF from 0 V to 1 mV in 580 ns at ss. The pull-downs are stacks
* of two short devices, because a single or longer device leaks 0.5 to 9 nA at ff, 85 C. The
* pull-up is about 1.6 kohm at ss (own sweep, no PMOS row in the switch table), the pull-down
* 1.4 kohm (switch ss table).
xput_c2p at_c2p rstb vref vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrt_c2p at_c2p c2p vss rppd w=1u l=49.5u
xrb_c2p c2p ab_c2p vss rppd w=1u l=170u
xpda_c2p ab_c2p rst am_c2p vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdb_c2p am_c2p rst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

xput_c2n at_c2n rstb vref vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrt_c2n at_c2n c2n vss rppd w=1u l=49.5u
xrb_c2n c2n ab_c2n vss rppd w=1u l=170u
xpda_c2n ab_c2n rst am_c2n vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdb_c2n am_c2n rst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

xput_c3p at_c3p rstb vref vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrt_c3p at_c3p intp vss rppd w=1u l=49.5u
xrb_c3p intp ab_c3p vss rppd w=1u l=170u
xpda_c3p ab_c3p rst am_c3p vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdb_c3p am_c3p rst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

xput_c3n at_c3n rstb vref vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrt_c3n at_c3n intn vss rppd w=1u l=49.5u
xrb_c3n intn ab_c3n vss rppd w=1u l=170u
xpda_c3n ab_c3n rst am_c3n vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdb_c3n am_c3n rst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u


.ends integrator
