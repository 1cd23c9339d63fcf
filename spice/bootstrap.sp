.subckt bootstrap vin samp1 samp2 vg vdd vss

* PHASE INVERTERS
* 100 ps into 10 fF (inv ss table)
xs1n s1b samp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs1p s1b samp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2n s2b samp2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs2p s2b samp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BOOTSTRAP CAPACITOR
* 0.8 pF against about 35 fF on vg (the array's switches and wire), so vg reaches 0.96 of the boost.
* Charge and discharge at 104 uA/um (pmos ss table) and 253 uA/um (nmos ss table).
xcb bp bn cap_cmim w=23u l=23u
xcharge vdd vg bp bp sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbot bn s2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* GATE SWITCH
* x follows bn while samp1 is high, so xtop sees about vdd across gate and source. xtop lifts
* vg by 1 V in about 0.2 ns at 104 uA/um (pmos ss table). xoff (36 uA/um at L 0.5, pmos ss
* table) carries a twentieth of the current of xon, so xon pulls x down while vg is still low.
xtop vg x bp bp sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff x vg bp bp sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xon x samp1 bn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* x is lifted to vdd as soon as samp1 falls. Without xrel, x couples below vss on release and
* holds xtop on for about 12 ns at ss while xcharge feeds the vg pull-down.
xrel x samp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* INPUT SWITCH
* gb stays at vss through step 1, so the input switch is open while bn is grounded. z is pulled
* to bn while samp2 is high and returns to vdd only after vg has fallen, so xgb never has the
* boosted level against a low node. xin 1.06 kohm um (switch ss table).
xin vin gb bn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgb gb z vg bp sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xzup z vg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xzdn z samp2 bn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* z floats once samp2 falls, and the falling gb and vg drag it through xgb's gate until xzup
* catches it. On the schematic alone it dips to -0.44 V at ss, 1.32 V, which puts 1.76 V
* across xzup, and 14 fF holds it above 0.09 V. The drawn cell adds about 10 fF of wiring on z,
* routed beside nets that rise on release, and holds it above 0.19 V.
xcz z vss cap_cmim w=3u l=3u

* gb pull-down, weak against xgb so that gb follows vg down on release
* gbm and vgm sit at vdd while their pull-downs are off, so a cascode never has the boosted
* level across it.
xgbc gb vdd gbm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xgbd gbm s2b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xgbh gbm s2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* RELEASE
* 253 uA/um (nmos ss table) empties vg in under 1 ns. The cascode is six times wider than the
* switch below it, so vgm stays high while vg is still boosted.
xvgc vg vdd vgm vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xvgd vgm s1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xvgh vgm s1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends bootstrap
