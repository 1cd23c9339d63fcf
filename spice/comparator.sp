.subckt comparator inp inn intp intn clkc outp outn vdd vss

* MAIN PAIR
* gm/ID 22 at 0.87 uA/um, L 0.5 (nmos tt table), about 29 uA a device at mid-integration
xm1p dp inp s1 vss sg13_lv_nmos w=36u l=0.5u ng=12 ad=6.84p as=7.74p pd=40.56u ps=47.16u
xm1n dn inn s1 vss sg13_lv_nmos w=36u l=0.5u ng=12 ad=6.84p as=7.74p pd=40.56u ps=47.16u

* INTEGRATOR PAIR
* four times the main pair at the same current density, so g = 4
xm2p dp intp s2 vss sg13_lv_nmos w=144u l=0.5u ng=48 ad=27.36p as=28.26p pd=162.2u ps=168.8u
xm2n dn intn s2 vss sg13_lv_nmos w=144u l=0.5u ng=48 ad=27.36p as=28.26p pd=162.2u ps=168.8u

* TAILS
* Each pair has its own triode tail, sized 1:4. The tails set about 58 uA and 230 uA at tt
* and degenerate the common mode of each pair, so g stays within 3.7 to 4.3 for 40 mV
* between the common modes of the two pairs. en opens the stack once the latch has decided,
* which stops the discharge and saves about 45 % of the charge a decision.
xt1a s1 en t1 vss sg13_lv_nmos w=2u l=1.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xt1b t1 clkc vss vss sg13_lv_nmos w=2u l=1.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xt2a s2 en t2 vss sg13_lv_nmos w=8u l=1.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xt2b t2 clkc vss vss sg13_lv_nmos w=8u l=1.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* PREAMP LOAD AND PRECHARGE
* 0.73 pF a side sets the integration time and the preamplifier's noise
xcp dp vss cap_cmim w=22u l=22u
xcn dn vss cap_cmim w=22u l=22u
* within 1 mV of vdd 5 ns after clkc falls at ss (own transient, no PMOS switch table)
xpcp dp clkc vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpcn dn clkc vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* CLOCK INVERTER
* 170 ps into 50 fF (inv ss table)
xckn clkcb clkc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xckp clkcb clkc vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* STRONGARM LATCH
* The PMOS inputs start to conduct once dp and dn have fallen by about a threshold, so the
* latch needs no delayed clock of its own.
xlt ts clkcb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlip pp dp ts vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlin pn dn ts vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlcp xp xn pp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlcn xn xp pn vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlnp xp xn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlnn xn xp vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrxp xp clkcb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrxn xn clkcb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrpp pp clkcb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrpn pn clkcb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* DECISION DETECT
* NOR of xp and xn with both series orders, so both latch nodes see the same load
xen1 en xp vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xen2 en xn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xen3 ena xp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen4 en xn ena vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen5 enb xn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen6 en xp enb vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SR LATCH
* NOR pair, holds the decision while xp and xn are reset low
xsp1 outp xn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp2 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp3 sp xn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsp4 outp outn sp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn1 outn xp vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn2 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsn3 sn xp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn4 outn outp sn vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u


.ends comparator
