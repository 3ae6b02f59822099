* retimer: releases the PFD in the REF2X gap and the ring and divider on the next REF2X edge
.subckt retimer REF2X ARM EN REF2X_PFD EN_PFD RUN RUN_A VDDD VDDA VSS

* clear
xcl1 ENB EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xcl0 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* run clock, REF2X rising
* Both phases drive the run flip-flop and the replica's latch, so the replica starts from the very
* edge that clocks RUN.
xrc1 CKB REF2X VDDD VDDD sg13_lv_pmos w=2u l=0.13u   ; eight gates and the latch on each phase
xrc0 CKB REF2X VSS VSS sg13_lv_nmos w=1u l=0.13u
xrc3 CK CKB VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xrc2 CK CKB VSS VSS sg13_lv_nmos w=1u l=0.13u

* arm clock, REF2X_PFD falling
xac1 ACKB REF2X_PFD VDDD VDDD sg13_lv_pmos w=1u l=0.13u ; light, REF2X_PFD also clocks the PFD
xac0 ACKB REF2X_PFD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xac3 ACK ACKB VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xac2 ACK ACKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* arm flip-flop, master open while REF2X_PFD is high
* The master keeps a NAND with EN and the slave a NOR with ENB, so a clear stores a zero in both
* and nothing changes when EN rises again in either clock phase.
xam1 AM1 ACK ARM VSS sg13_lv_nmos w=0.5u l=0.13u       ; input pass gate
xam2 AM1 ACKB ARM VDDD sg13_lv_pmos w=0.5u l=0.13u
xam3 AM2 AM1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u       ; NAND with EN
xam4 AM2 EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xam5 AM2 AM1 AMN VSS sg13_lv_nmos w=1u l=0.13u
xam6 AMN EN VSS VSS sg13_lv_nmos w=1u l=0.13u
xam7 AMP AM2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u     ; keeper, on while the master is shut
xam8 AM1 ACK AMP VDDD sg13_lv_pmos w=0.5u l=0.13u
xam9 AM1 ACKB AMK VSS sg13_lv_nmos w=0.3u l=0.13u
xam10 AMK AM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

xas1 AS1 ACKB AM2 VSS sg13_lv_nmos w=0.5u l=0.13u      ; slave pass gate
xas2 AS1 ACK AM2 VDDD sg13_lv_pmos w=0.5u l=0.13u
xas3 ASP AS1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u       ; NOR with ENB
xas4 AS2 ENB ASP VDDD sg13_lv_pmos w=2u l=0.13u
xas5 AS2 AS1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xas6 AS2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xas7 ASQ AS2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u     ; keeper, on while the slave is shut
xas8 AS1 ACKB ASQ VDDD sg13_lv_pmos w=0.5u l=0.13u
xas9 AS1 ACK ASK VSS sg13_lv_nmos w=0.3u l=0.13u
xas10 ASK AS2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

xae1 ENPB AS2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xae0 ENPB AS2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xae3 EN_PFD ENPB VDDD VDDD sg13_lv_pmos w=1u l=0.13u   ; PFD reset gates and the run flip-flop
xae2 EN_PFD ENPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* run flip-flop, master open while REF2X is low
xrm1 RM1 CKB EN_PFD VSS sg13_lv_nmos w=0.5u l=0.13u
xrm2 RM1 CK EN_PFD VDDD sg13_lv_pmos w=0.5u l=0.13u
xrm3 RM2 RM1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xrm4 RM2 EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xrm5 RM2 RM1 RMN VSS sg13_lv_nmos w=1u l=0.13u
xrm6 RMN EN VSS VSS sg13_lv_nmos w=1u l=0.13u
xrm7 RMP RM2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xrm8 RM1 CKB RMP VDDD sg13_lv_pmos w=0.5u l=0.13u
xrm9 RM1 CK RMK VSS sg13_lv_nmos w=0.3u l=0.13u
xrm10 RMK RM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

xrs1 RS1 CK RM2 VSS sg13_lv_nmos w=0.5u l=0.13u
xrs2 RS1 CKB RM2 VDDD sg13_lv_pmos w=0.5u l=0.13u
xrs3 RSP RS1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xrs4 RS2 ENB RSP VDDD sg13_lv_pmos w=2u l=0.13u
xrs5 RS2 RS1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrs6 RS2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrs7 RSQ RS2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xrs8 RS1 CK RSQ VDDD sg13_lv_pmos w=0.5u l=0.13u
xrs9 RS1 CKB RSK VSS sg13_lv_nmos w=0.3u l=0.13u
xrs10 RSK RS2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* run outputs
* RUN_A crosses to VDDA in one inverter, as the pump's drivers do: its input swings to VDDD, and
* the NMOS wins at either rail split.
xro1 RUNN RS2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xro0 RUNN RS2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrd1 RUN RUNN VDDD VDDD sg13_lv_pmos w=1u l=0.13u      ; divider reset and its wire
xrd0 RUN RUNN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xra1 RUN_A RUNN VDDA VDDA sg13_lv_pmos w=1u l=0.13u    ; VCO run gate and its wire
xra0 RUN_A RUNN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* replica of the release path, REF2X to DIV
* Each stage below copies one stage of the path from a REF2X rise to DIV's first rise, on the same
* rail and with the same edge: run flip-flop, RUN_A, the VCO's run gate and start kick, its CK
* buffer, then the divider's clock inverters, evaluation and output.

* pulse latch
* A latch set by CKB holds the replica's edge until REF2X_PFD has risen, so a REF2X pulse shorter
* than the replica's delay still gives a whole edge. It stands in for the flip-flop's CK inverter.
xpl1 PQ CKB VDDD VDDD sg13_lv_pmos w=2u l=0.13u      ; as CK's pull-up, so PQ rises with CK
xpl2 PQ PQB VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xpl3 PQ CKB PL1 VSS sg13_lv_nmos w=1u l=0.13u
xpl4 PL1 PQB VSS VSS sg13_lv_nmos w=1u l=0.13u
xpl5 PQB PQ VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u    ; light, PQ carries about CK's load
xpl6 PQB PDONE VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xpl7 PQB PQ PL2 VSS sg13_lv_nmos w=0.5u l=0.13u
xpl8 PL2 PDONE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpl9 PDONE REF2X_PFD VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xpl10 PDONE REF2X_PFD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* The latch and the replica form a loop with three inversions, whose only rest state is PQ low.
* The operating point is started there so it does not have to find it.
.ic v(PQ)=0

* slave pass gate into the NAND's pull-down, slave keeper as load
xq1 QA VSS VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u      ; keeper, its data gate low as RS2 is
xq2 Q1 PQ QA VDDD sg13_lv_pmos w=0.5u l=0.13u          ; restores Q1 between edges
xq3 Q1 PQ QB VSS sg13_lv_nmos w=0.5u l=0.13u           ; pass gate
xq4 QB VDDD QC VSS sg13_lv_nmos w=1u l=0.13u           ; NAND pull-down
xq5 QC VDDD VSS VSS sg13_lv_nmos w=1u l=0.13u
xq6 Q1 CKB QB VDDD sg13_lv_pmos w=0.5u l=0.13u         ; pass gate's PMOS, on CKB as the slave's
xq7 Q1 VSS QK VSS sg13_lv_nmos w=0.3u l=0.13u

* NOR, then the run outputs
xq8 QP Q1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xq9 Q2 VSS QP VDDD sg13_lv_pmos w=2u l=0.13u
xq10 Q2 Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xq11 Q2 VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xq18 VDDD Q2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u    ; slave keeper's gates as load
xq19 VSS Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xq12 Q3 Q2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xq13 Q3 Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xq14 VDDD Q3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u     ; RUN driver's gate as load
xq15 VSS Q3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xq16 Q4 Q3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xq17 Q4 Q3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcq4 Q4 VSS cparasitic c=6f                            ; as the RUN_A wire

* VCO run gate, start kick and gated stage's output
xv1 V1 Q4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u          ; as the VCO's run gate inverter
xv2 V1 Q4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xv3 VD1 V1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u       ; kick delay, five gates
xv4 VD1 V1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv5 VD2 VD1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xv6 VD2 VD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv7 VD3 VD2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xv8 VD3 VD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv19 VD4 VD3 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xv20 VD4 VD3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv21 VKB VD4 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xv22 VKB VD4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv9 VK V1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u          ; kick stack
xv10 V2 VKB VK VDDA sg13_lv_pmos w=2u l=0.13u
xv11 V2 V1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; hold device, also clears the replica
xv12 V2 V1 VDDA VDDA sg13_lv_pmos w=0.3u l=1u          ; weak, holds V2 high after the kick as the ring does
xv13 V2 VDDA VDDA VDDA sg13_lv_pmos w=2u l=0.13u       ; gated stage's drains as load, off
xv14 V2 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u
xv15 VDDA V2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u       ; next ring stage as load
xv16 VSS V2 VSS VSS sg13_lv_nmos w=1u l=0.13u

* CK buffer
xk1 K1 V2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xk2 K1 V2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xk3 K2 K1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xk4 K2 K1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xck2 K2 VSS cparasitic c=3f

* divider clock inverters
xd1 D1 K2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xd2 D1 K2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd3 D2 D1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xd4 D2 D1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xd5 VDDD D2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u        ; the other two clocked gates as load
xd6 VSS D2 VSS VSS sg13_lv_nmos w=1u l=0.13u

* evaluation, then the output buffer that drives the PFD
* The evaluation stack and the buffer are drawn wider than the divider's, so REF2X_PFD leads DIV by
* a designed offset that scales with the gate delays. A DIV edge ahead of its REF2X_PFD edge would
* pair with the wrong one, and the offset keeps e0 positive over the residue of the copy.
xd7 D3 D2 DN1 VSS sg13_lv_nmos w=3u l=0.13u           ; three times the divider's stack, the offset
xd8 DN1 VDDD VSS VSS sg13_lv_nmos w=3u l=0.13u
xd9 D3 D2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u          ; restores D3 between edges
xd10 VDDD D3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u       ; divider input stage as load
xd11 VSS D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd12 REF2X_PFD D3 VDDD VDDD sg13_lv_pmos w=3u l=0.13u  ; also drives the arm clock and the latch's reset
xd13 REF2X_PFD D3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

.ends retimer
