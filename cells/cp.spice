* cp: cascoded 40 uA charge pump, each switch between its current source and its cascode
.subckt cp UP DN EN IBIAS IBVCO VCTL VDDA VSS

* bench current
xpin IBIAS IBIAS VDDA VDDA sg13_lv_pmos w=5u l=0.5u        $ 10 uA diode, unit of every PMOS mirror

* nmos source gate
* A low-voltage cascode input with a replica of the down switch, so the unit sees the drain
* voltage of the output source and the mirror ratio holds without an amplifier.
xp1 nbias IBIAS VDDA VDDA sg13_lv_pmos w=5u l=0.5u          $ 10 uA copy
xn1c nbias ncasc n1b VSS sg13_lv_nmos w=2.5u l=0.25u        $ quarter of the output cascode
xn1w n1b VDDA n1a VSS sg13_lv_nmos w=0.75u l=0.13u          $ quarter of the down switch, always on
xn1 n1a nbias VSS VSS sg13_lv_nmos w=2.5u l=0.5u            $ NMOS unit, moderate inversion for a low VDS

* nmos cascode bias
xp2 ncasc IBIAS VDDA VDDA sg13_lv_pmos w=5u l=0.5u          $ 10 uA copy
xn2 ncasc ncasc VSS VSS sg13_lv_nmos w=0.5u l=1u            $ narrow diode, 0.13 to 0.22 V left on the down source

* pmos source gate
* The up current is copied from the NMOS unit, not from IBIAS, so up and down share one
* reference and their ratio depends only on the two replica mirrors.
xn3 n3a nbias VSS VSS sg13_lv_nmos w=2.5u l=0.5u            $ NMOS unit
xn3w n3b VDDA n3a VSS sg13_lv_nmos w=0.75u l=0.13u          $ switch replica
xn3c pbias ncasc n3b VSS sg13_lv_nmos w=2.5u l=0.25u        $ cascode replica
xp3c pbias pcasc p3b VDDA sg13_lv_pmos w=5u l=0.25u         $ quarter of the up cascode
xp3w p3b VSS p3a VDDA sg13_lv_pmos w=1.5u l=0.13u           $ quarter of the up switch, always on
xp3 p3a pbias VDDA VDDA sg13_lv_pmos w=5u l=0.5u            $ PMOS unit

* pmos cascode bias
xn4 n4a nbias VSS VSS sg13_lv_nmos w=2.5u l=0.5u            $ NMOS unit
xn4c pcasc ncasc n4a VSS sg13_lv_nmos w=2.5u l=0.25u
xp4 pcasc pcasc VDDA VDDA sg13_lv_pmos w=2u l=1u            $ narrow diode, 0.14 to 0.2 V left on the up source

* vco bias
xp5 p5a pbias VDDA VDDA sg13_lv_pmos w=5u l=0.5u            $ PMOS unit, 10 uA into IBVCO
xp5c IBVCO pcasc p5a VDDA sg13_lv_pmos w=5u l=0.25u

* bias decoupling
* The switch edges kick the source and cascode gates through Cgd, and the diode nodes
* recover in about a nanosecond, which raised the pulse current by 10%.
xcng nbias VSS cap_cmim w=18u l=18u                         $ 0.5 pF each
xcnc ncasc VSS cap_cmim w=18u l=18u
xcpg pbias VDDA cap_cmim w=18u l=18u
xcpc pcasc VDDA cap_cmim w=18u l=18u

* up path
xpup up_src pbias VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=4  $ four PMOS units, 40 uA
xpsw up_casc upb up_src VDDA sg13_lv_pmos w=6u l=0.13u ng=2 $ about 20 mV at 40 uA
xpcas VCTL pcasc up_casc VDDA sg13_lv_pmos w=20u l=0.25u ng=4 $ weak inversion, saturated down to 0.15 V

* down path
xndn dn_src nbias VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4    $ four NMOS units, 40 uA
xcdn dn_src VSS cap_cmim w=3.6u l=3.6u                      $ matches the up source's C x VDS charge
xnsw dn_casc dn_gate dn_src VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ about 20 mV at 40 uA
xncas VCTL ncasc dn_casc VSS sg13_lv_nmos w=10u l=0.25u ng=4

* up driver
* Both chains cross from VDDD on the same rising edge, the up chain then inverts once for the
* PMOS switch and the down chain takes a pass gate of the same delay.
xua1 up1 UP VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xua0 up1 UP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xub1 up2 up1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xub0 up2 up1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xuc1 upb up2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u            $ drives the up switch gate
xuc0 upb up2 VSS VSS sg13_lv_nmos w=1u l=0.13u

* down driver
xda1 dn1 DN VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xda0 dn1 DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdb1 dn2 dn1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xdb0 dn2 dn1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xdc1 dn_gate VSS dn2 VDDA sg13_lv_pmos w=2u l=0.13u         $ always-on pass gate, same size as the up inverter
xdc0 dn_gate VDDA dn2 VSS sg13_lv_nmos w=1u l=0.13u

* filter discharge
xen1 enb EN VDDA VDDA sg13_lv_pmos w=0.5u l=1u              $ weak pull-up, delays xdis 0.28 to 0.56 ns after EN falls
xen0 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdis VCTL enb VSS VSS sg13_lv_nmos w=2u l=0.5u              $ about 1.2 kOhm on, long channel for low leakage

.ends cp
