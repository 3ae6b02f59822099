* precharge: charges C1 to a replica of the VCO's offset at EN, then latches off
.subckt precharge PRE EN IBVCO VZ DONE VDDD VDDA VSS

* request into the VDDA domain
* Every NMOS that is off with PRE low is two in series: at ff and 85 C a single one leaks 0.5 nA
* at any width, the pair a third of that. The PMOS that are off then have 0.25 or 0.5 um length.
xpr1 preb PRE VDDA VDDA sg13_lv_pmos w=0.5u l=0.25u
xpr0 preb PRE pr0 VSS sg13_lv_nmos w=0.3u l=0.13u
xpr2 pr0 PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpa1 pre_a preb VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
xpa0 pre_a preb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* precharge voltage
* V_PRE is IBVCO into RPRE, and the VCO's VREF is IBVCO into 55 kOhm of the same rppd, so this
* one resistor sets V_PRE as a fraction of the VCO's offset at every corner. The mirror's diode and
* output share one switched source, so the switch's drop does not enter the ratio.
xvt vtop preb VDDA VDDA sg13_lv_pmos w=2u l=0.5u
xvc pv IBVCO VSS VSS sg13_lv_nmos w=2u l=1u        $ copy of the VCO's diode
xvd pv pv vtop VDDA sg13_lv_pmos w=4u l=1u         $ as the VCO's PMOS mirror
xvo vpre pv vtop VDDA sg13_lv_pmos w=4u l=1u
xrpre vpre VSS VSS rppd w=0.5u l=16.7u b=4         $ 44 kOhm, RPRE

* charge current bias, apart from V_PRE so that the switch edges do not kick it
xcc nc IBVCO VSS VSS sg13_lv_nmos w=4u l=1u        $ 20 uA
xcw pc pre_a cw VSS sg13_lv_nmos w=1u l=0.13u
xcw2 cw pre_a nc VSS sg13_lv_nmos w=1u l=0.13u
xcd pc pc VDDA VDDA sg13_lv_pmos w=4u l=0.5u
xcu pc pre_a VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* comparator
* A pseudo-differential pair with a mirror load: the two halves are alike at the trip point, so it
* needs no tail headroom at VDDA 1.08 V. CMPO high means VZ is still below V_PRE.
xka cmpo VZ ks VSS sg13_lv_nmos w=2u l=0.5u
xkb kd vpre ks VSS sg13_lv_nmos w=2u l=0.5u
xks ks pre_a VSS VSS sg13_lv_nmos w=1u l=0.13u
xkd kd kd VDDA VDDA sg13_lv_pmos w=2u l=0.5u
xko cmpo kd VDDA VDDA sg13_lv_pmos w=2u l=0.5u
xku1 kd pre_a VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xku2 cmpo pre_a VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xab1 ab cmpo VDDA VDDA sg13_lv_pmos w=1u l=0.25u
xab0 ab cmpo VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* start: PRE and EN, delayed on the rise only
* The delay lets the pump's EN discharge turn off and V_PRE settle before the switch turns on.
xn1p1 n1 pre_a VDDA VDDA sg13_lv_pmos w=0.5u l=0.25u
xn1p2 n1 EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.25u
xn1n1 n1 EN n1m VSS sg13_lv_nmos w=0.5u l=0.13u
xn1n2 n1m pre_a n1s VSS sg13_lv_nmos w=0.3u l=0.13u
xn1n3 n1s pre_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrd n1 nd VSS rppd w=0.5u l=15u b=0                $ 8 kOhm
xcdl nd VSS cap_cmim w=10u l=10u                   $ 150 fF
xgo1 go1 n1 VDDA VDDA sg13_lv_pmos w=1u l=0.25u
xgo2 go nd go1 VDDA sg13_lv_pmos w=1u l=0.25u
xgo3 go n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgo4 go nd VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgb1 gob go VDDA VDDA sg13_lv_pmos w=0.5u l=0.25u
xgb0 gob go gbs VSS sg13_lv_nmos w=0.3u l=0.13u
xgb2 gbs go VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* latch, set by the comparator, cleared by PRE low
xq1 q1 preb VDDA VDDA sg13_lv_pmos w=1u l=0.25u
xq2 Q qb q1 VDDA sg13_lv_pmos w=1u l=0.25u
xq3 Q preb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq4 Q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xqb1 qb1 ab VDDA VDDA sg13_lv_pmos w=1u l=0.25u
xqb2 qb Q qb1 VDDA sg13_lv_pmos w=1u l=0.25u
xqb3 qb ab qs1 VSS sg13_lv_nmos w=0.3u l=0.13u
xqb5 qs1 ab VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xqb4 qb Q qs2 VSS sg13_lv_nmos w=0.3u l=0.13u
xqb6 qs2 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* charge request: started, not latched, VZ still below
xy1 y1 gob VDDA VDDA sg13_lv_pmos w=1u l=0.5u
xy2 y2 Q y1 VDDA sg13_lv_pmos w=1u l=0.5u
xy3 y ab y2 VDDA sg13_lv_pmos w=1u l=0.5u
xy4 y gob VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xy5 y Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xy6 y ab VSS VSS sg13_lv_nmos w=1u l=0.13u         $ comparator's fast path to the switch

* switch gate
* EN reaches the switch gate through this one stage, with a wide pull-up, so that the switch turns
* off as early as it can when EN falls while the filter charges.
xs1 swg EN VDDA VDDA sg13_lv_pmos w=8u l=0.13u
xs2 swg y VDDA VDDA sg13_lv_pmos w=4u l=0.13u
xs3 swg EN sm VSS sg13_lv_nmos w=0.5u l=0.13u
xs4 sm y sm2 VSS sg13_lv_nmos w=0.5u l=0.13u
xs5 sm2 y VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* charge path
xsw csrc swg VDDA VDDA sg13_lv_pmos w=8u l=0.25u   $ at VDDA, so its gate alone says whether it conducts
xchg VZ pc csrc VDDA sg13_lv_pmos w=48u l=0.5u ng=4 $ 200 to 250 uA, twelve diode units

* done, once latched and the switch gate is high
xd1 dn Q VDDA VDDA sg13_lv_pmos w=0.5u l=0.25u
xd2 dn swg VDDA VDDA sg13_lv_pmos w=0.5u l=0.25u
xd3 dn swg dm VSS sg13_lv_nmos w=0.5u l=0.13u
xd4 dm Q dm2 VSS sg13_lv_nmos w=0.3u l=0.13u
xd5 dm2 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xda1 done_a dn VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
xda0 done_a dn VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output on VDDD
xo11 d1 done_a VDDD VDDD sg13_lv_pmos w=0.5u l=0.25u
xo10 d1 done_a o1s VSS sg13_lv_nmos w=0.3u l=0.13u
xo12 o1s done_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xo21 DONE d1 VDDD VDDD sg13_lv_pmos w=1u l=0.5u
xo20 DONE d1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends precharge
