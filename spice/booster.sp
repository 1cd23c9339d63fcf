.subckt booster phi vg vref vdd vss

* PHASE INVERTER
* 100 ps into 10 fF (inv ss table)
xphn phib phi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xphp phib phi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BN HOLD
* hold keeps bn at vss for a few hundred ps after phi rises, while xtop charges vg from bp, and
* grounds it again as soon as phi falls. Released together with phi, bn would follow the first
* droop of bp below vss. The delay stage gives 36 uA/um at L 0.5 (pmos ss table) into 20 fF,
* about 0.6 ns at ss, and the 20 fF keeps the NAND's own edges from kicking phid past the rails.
xdln phid phib vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdlp phid phib vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcdl phid vss cap_cmim w=3.6u l=3.6u
xhda hold phi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhdb hold phid vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhdc hold phi hm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhdd hm phid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* BOOST CAPACITOR
* 0.8 pF against about 90 fF of the two top-plate switches, their wire and its own wiring, so
* vg reaches 0.9 of vdd + vref (1.80 V at tt).
* bn is lifted to vref through a switch gated by vg, so bp cannot rise before vg follows it.
* xin 1.17 kohm um at 0.8 V (switch ss table).
xcb bp bn cap_cmim w=23u l=23u
xcharge vdd vg bp bp sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbot bn hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin vref vg bn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* GATE SWITCH
* xtop at 104 uA/um (pmos ss table). xoff (36 uA/um at L 0.5, pmos ss table) carries a
* twentieth of the current of xon, so xon pulls x down while vg is still low.
xtop vg x bp bp sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff x vg bp bp sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xon x phi bn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* x is lifted to vdd as soon as phi falls, so xtop opens before vg is pulled down.
xrel x phi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* RELEASE
* 253 uA/um (nmos ss table) empties vg in about 1 ns. vgm sits at vdd while the pull-down is
* off, and the cascode is three times wider than the switch below it, so the cascode never has
* the boosted level across it.
xvgc vg vdd vgm vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xvgd vgm phib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xvgh vgm phib vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends booster
