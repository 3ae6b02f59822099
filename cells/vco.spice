* vco: seven-stage current-starved ring, offset set by IBVCO x rppd
.subckt vco VCTL IBVCO RUN CK CLKOUT VDDA VSS

* IBVCO copies
xmb0 IBVCO IBVCO VSS VSS sg13_lv_nmos w=2u l=1u   ; diode, holds the port near 0.42 V
xmb1 X IBG VSS VSS sg13_lv_nmos w=2u l=1u       ; I0 into the summing node, long L against CLM
xmb2 PREF IBG VSS VSS sg13_lv_nmos w=2u l=1u
xmb3 PREF PREF VDDA VDDA sg13_lv_pmos w=4u l=1u
xmb4 VREF PREF VDDA VDDA sg13_lv_pmos w=4u l=1u   ; 10 uA into the reference resistor
xrref VREF VSS VSS rppd w=0.5u l=21u b=4          ; 55 kOhm, VREF about 0.58 V

* bias filters
* The pump's switch edges kick its IBVCO copy at 62.5 MHz, and the kick on VREF and I0 gave
* 19 ps p-p of TIE at that rate. The copies take their gate through a 50 ns RC, and VREF
* carries its own 1 pF.
xrbg IBVCO IBG VSS rppd w=0.5u l=21u b=4          ; 55 kOhm, no DC current
xcbg IBG VSS cap_cmim w=25.8u l=25.8u             ; 1 pF
xcvr VREF VSS cap_cmim w=25.8u l=25.8u            ; 1 pF, 55 ns with xrref

* V-to-I and its replica
* The VCTL device and the replica at VREF see the same threshold, so the summed current
* I0 + I(VCTL) - I(VREF) crosses zero at VREF - I0 x R, which moves with rppd only.
xmvi X VCTL SVI VSS sg13_lv_nmos w=8u l=0.5u      ; wide for a low Vgs spread, gate only on VCTL
xrvi SVI VSS VSS rppd w=0.5u l=30u b=0            ; 15.6 kOhm degeneration, sets the gain
xmrep PREP VREF SREP VSS sg13_lv_nmos w=8u l=0.5u ; matches xmvi
xrrep SREP VSS VSS rppd w=0.5u l=30u b=0          ; matches xrvi
xmrp0 PREP PREP VDDA VDDA sg13_lv_pmos w=4u l=1u
xmrp1 X PREP VDDA VDDA sg13_lv_pmos w=4u l=1u     ; replica current out of the summing node

* ring current
xmx X X VDDA VDDA sg13_lv_pmos w=4u l=0.5u        ; diode takes I0 + I(VCTL) - I(VREF), off below the offset
xmc NB X VDDA VDDA sg13_lv_pmos w=4u l=0.5u
xmnb NB NB VSS VSS sg13_lv_nmos w=2u l=0.5u

* ring
* The ring runs at 1.16 times the diode's current. The offset spreads from 0.23 to 0.44 V over the
* crossings, mostly with rppd's corner and temperature, so the gain is set to split what is left of the
* 87 to 172 MHz window evenly between its two ends.
xps1 PS1 X VDDA VDDA sg13_lv_pmos w=4.64u l=0.5u  ; starving source, 1.16 x xmx, same L so the copy tracks
xpg1 PG1 VSS PS1 VDDA sg13_lv_pmos w=2u l=0.13u   ; as the run switch of stage 6, always on
xpi1 R2 R1 PG1 VDDA sg13_lv_pmos w=2u l=0.13u  ; minimum L, wide enough not to limit at full current
xni1 R2 R1 NS1 VSS sg13_lv_nmos w=1u l=0.13u  ; half the PMOS width for a centred trip point
xnh1 R2 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; as the hold device of stage 6, always off
xns1 NS1 NB VSS VSS sg13_lv_nmos w=2.32u l=0.5u  ; starving sink, 1.16 x xmnb

xps2 PS2 X VDDA VDDA sg13_lv_pmos w=4.64u l=0.5u
xpg2 PG2 VSS PS2 VDDA sg13_lv_pmos w=2u l=0.13u
xpi2 R3 R2 PG2 VDDA sg13_lv_pmos w=2u l=0.13u
xni2 R3 R2 NS2 VSS sg13_lv_nmos w=1u l=0.13u
xnh2 R3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xns2 NS2 NB VSS VSS sg13_lv_nmos w=2.32u l=0.5u

xps3 PS3 X VDDA VDDA sg13_lv_pmos w=4.64u l=0.5u
xpg3 PG3 VSS PS3 VDDA sg13_lv_pmos w=2u l=0.13u
xpi3 R4 R3 PG3 VDDA sg13_lv_pmos w=2u l=0.13u
xni3 R4 R3 NS3 VSS sg13_lv_nmos w=1u l=0.13u
xnh3 R4 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xns3 NS3 NB VSS VSS sg13_lv_nmos w=2.32u l=0.5u

xps4 PS4 X VDDA VDDA sg13_lv_pmos w=4.64u l=0.5u
xpg4 PG4 VSS PS4 VDDA sg13_lv_pmos w=2u l=0.13u
xpi4 R5 R4 PG4 VDDA sg13_lv_pmos w=2u l=0.13u
xni4 R5 R4 NS4 VSS sg13_lv_nmos w=1u l=0.13u
xnh4 R5 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xns4 NS4 NB VSS VSS sg13_lv_nmos w=2.32u l=0.5u

xps5 PS5 X VDDA VDDA sg13_lv_pmos w=4.64u l=0.5u
xpg5 PG5 VSS PS5 VDDA sg13_lv_pmos w=2u l=0.13u
xpi5 R6 R5 PG5 VDDA sg13_lv_pmos w=2u l=0.13u
xni5 R6 R5 NS5 VSS sg13_lv_nmos w=1u l=0.13u
xnh5 R6 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xns5 NS5 NB VSS VSS sg13_lv_nmos w=2.32u l=0.5u

xps6 PS6 X VDDA VDDA sg13_lv_pmos w=4.64u l=0.5u
xpg6 PG6 RUNB PS6 VDDA sg13_lv_pmos w=2u l=0.13u  ; run switch, as wide as the input device so the drop is small
xpi6 R7 R6 PG6 VDDA sg13_lv_pmos w=2u l=0.13u
xni6 R7 R6 NS6 VSS sg13_lv_nmos w=1u l=0.13u
xnh6 R7 RUNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; holds R7 low, narrow for a light load on the ring
xns6 NS6 NB VSS VSS sg13_lv_nmos w=2.32u l=0.5u
xpk6 PK6 RUNB VDDA VDDA sg13_lv_pmos w=2u l=0.13u   ; start kick, on from RUN's rise until KICKB rises
xpl6 R7 KICKB PK6 VDDA sg13_lv_pmos w=2u l=0.13u   ; wide enough for the trip point within the kick at slow

xps7 PS7 X VDDA VDDA sg13_lv_pmos w=4.64u l=0.5u
xpg7 PG7 VSS PS7 VDDA sg13_lv_pmos w=2u l=0.13u
xpi7 R1 R7 PG7 VDDA sg13_lv_pmos w=2u l=0.13u
xni7 R1 R7 NS7 VSS sg13_lv_nmos w=1u l=0.13u
xnh7 R1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xns7 NS7 NB VSS VSS sg13_lv_nmos w=2.32u l=0.5u

* run gate
* RUN low turns stage 6's switch off and holds R7 low, so the ring stands with CK low and the first
* CK rise comes one stage after RUN rises. Every other stage carries the same switch, always on, and
* the same hold device, always off, so the seven stages stay alike.
xrun1 RUNB RUN VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xrun0 RUNB RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* start kick
* For five gate delays after RUN rises the kick stack pulls R7 up at full strength, so R7 passes the
* CK buffer's trip point within the kick and the first CK rise is a few gate delays after RUN, which
* the retimer's copy of these gates tracks. On the starving current alone the first rise took 0.8 ns
* and followed the ring's current, and a weaker kick left R7 near mid-rail, where the charge that the
* hold leaves on stage 6's switch node moved the edge with the hold's length. Copies of the stack on
* the other stages slowed the ring by 15%, so stage 6 alone carries it.
xkd1 KD1 RUNB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xkd0 KD1 RUNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkd3 KD2 KD1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xkd2 KD2 KD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkd5 KD3 KD2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xkd4 KD3 KD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkd7 KD4 KD3 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xkd6 KD4 KD3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkd9 KICKB KD4 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xkd8 KICKB KD4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* R7 is held low for the operating point, which is the held state, so a ring that runs from the start
* never sits at its metastable point.
.ic v(R7)=0

* CK buffer to the divider
xck1p CK1 R7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u  ; small, light load on the ring
xck1n CK1 R7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xck2p CK CK1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u  ; drives div2 input and wire
xck2n CK CK1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xcpck CK VSS cparasitic c=3f

* CLKOUT buffer
xco1p CO1 R4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u  ; taps the opposite side of the ring from CK
xco1n CO1 R4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xco2p CLKOUT CO1 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ; about 0.2 ns 10-90% edges into 50 fF
xco2n CLKOUT CO1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xcpco CLKOUT VSS cparasitic c=5f

.ends vco
