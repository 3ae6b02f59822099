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

* bias gate
* The block's two IBVCO copies take their gate (BG) from IBVCO through a pass pair, whose first
* device is driven by PRE itself so that it opens before any drain of the copies moves. Their
* drains still swing at the turn-off, but only into BG, which is then grounded.
xbg1 IBVCO PRE bgm VSS sg13_lv_nmos w=0.3u l=0.13u  $ gates only, no DC current
xbg2 bgm go bg VSS sg13_lv_nmos w=0.3u l=0.13u
xbg0 bg preb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* BG pre-bias
* Charging BG from IBVCO would take about 40 fC out of the VCO's bias at the start, so from PRE's
* rise to the start BG is held by its own copy of the VCO's diode, and IBVCO only supplies the
* residue.
xbf1 bf1 preb VDDA VDDA sg13_lv_pmos w=2u l=0.5u
xbf2 bf2 preb bf1 VDDA sg13_lv_pmos w=2u l=0.5u
xbf3 bf3 go bf2 VDDA sg13_lv_pmos w=2u l=0.25u
xrbf bf3 pbn VSS rppd w=0.5u l=12.3u b=3           $ 26 kOhm, about 20 uA
xbd pbn pbn VSS VSS sg13_lv_nmos w=4u l=1u         $ two of the VCO's diode, at its current density
xbs1 pbn pre_a bs VSS sg13_lv_nmos w=0.5u l=0.13u
xbs2 bs gob bg VSS sg13_lv_nmos w=0.5u l=0.13u

* precharge voltage
* V_PRE is IBVCO into RPRE, and the VCO's VREF is IBVCO into 55 kOhm of the same rppd, so this
* one resistor sets V_PRE as a fraction of the VCO's offset at every corner. The mirror's diode and
* output share one switched source, so the switch's drop does not enter the ratio.
xvt vtop preb VDDA VDDA sg13_lv_pmos w=2u l=0.5u
xvc pv bg VSS VSS sg13_lv_nmos w=2u l=1u           $ copy of the VCO's diode
xvd pv pv vtop VDDA sg13_lv_pmos w=4u l=1u         $ as the VCO's PMOS mirror
xvo vpre pv vtop VDDA sg13_lv_pmos w=4u l=1u
xvp pv preb VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ with BG grounded the copy no longer empties PV
xrpre vpre VSS VSS rppd w=0.5u l=15.9u b=4         $ 42 kOhm, RPRE

* charge current bias
* The diode sits behind a replica of the charge switch at a fifteenth of its width, so the switch's
* drop is in both gate-source voltages, and the charge source is fifteen fingers of the diode's
* width. The bias is released as soon as the latch sets, while the switch is already off: released
* at PRE's fall, the gate's 0.9 V rise put 19 fC into VZ through the source's Cgd.
xcc nc bg VSS VSS sg13_lv_nmos w=4u l=1u           $ 20 uA, two of the VCO's diode
xcw pc pre_a cw VSS sg13_lv_nmos w=1u l=0.13u
xcw2 cw pre_a cw2 VSS sg13_lv_nmos w=1u l=0.13u
xcw3 cw2 qb nc VSS sg13_lv_nmos w=0.3u l=0.13u    $ narrow, its gate is high and leaks while idle
xcn nc preb VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ keeps VDS off the long copy while idle, which leaked 1.2 nA more
xcr cr VSS VDDA VDDA sg13_lv_pmos w=0.533u l=0.25u $ always on, the charge switch over 15
xcd pc pc cr VDDA sg13_lv_pmos w=3.2u l=0.5u
xcu pc pre_a VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xcu2 pc qb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* comparator
* A pseudo-differential pair with a mirror load: the two halves are alike at the trip point, so it
* needs no tail headroom at VDDA 1.08 V. CMPO high means VZ is still below V_PRE.
xka cmpo VZ ks VSS sg13_lv_nmos w=2u l=0.5u
xkb kd vpre ks VSS sg13_lv_nmos w=2u l=0.5u
xks ks pre_a ks2 VSS sg13_lv_nmos w=1u l=0.13u
xks2 ks2 pre_a VSS VSS sg13_lv_nmos w=1u l=0.13u
xkd kd kd VDDA VDDA sg13_lv_pmos w=2u l=0.5u
xko cmpo kd VDDA VDDA sg13_lv_pmos w=2u l=0.5u
xku1 kd pre_a VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xku2 cmpo pre_a VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xab1 ab cmpo VDDA VDDA sg13_lv_pmos w=1u l=0.5u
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

* latch, set by the comparator, cleared once the start is withdrawn
* Cleared by PRE directly, the latch let the switch gate dip to 0.4 V for a few hundred ps as PRE
* fell, before the start was withdrawn, and each dip put about 15 fC into the filter.
xq1 q1 gob VDDA VDDA sg13_lv_pmos w=1u l=0.25u
xq2 Q qb q1 VDDA sg13_lv_pmos w=1u l=0.25u
xq3 Q gob VSS VSS sg13_lv_nmos w=0.3u l=0.13u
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
xchg VZ pc csrc VDDA sg13_lv_pmos w=48u l=0.5u ng=15 $ fifteen diode units, 290 uA at typ, 215 to 320 uA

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
