* div2: TSPC divide-by-2 on VDDD, QB fed back to D
.subckt div2 CK RUN DIV VDDD VSS

* clock restored to the VDDD swing
* CK swings to VDDA, which can sit 0.24 V under VDDD. Fed straight to the PMOS clock gates,
* that leaves them leaking at fast and hot, and at 10 MHz the input node charged within one
* high phase and toggled the output twice per cycle.
xcp1 CKN CK VDDD VDDD sg13_lv_pmos w=1u l=0.13u   ; small, keeps the load on the VCO CK buffer light
xcn1 CKN CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcp2 CKD CKN VDDD VDDD sg13_lv_pmos w=2u l=0.13u  ; drives the five clocked gates
xcn2 CKD CKN VSS VSS sg13_lv_nmos w=1u l=0.13u

* input stage
xp1 A1 QB VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xp2 X CKD A1 VDDD sg13_lv_pmos w=1u l=0.13u      ; stacked PMOS, twice the NMOS width
xn1 X QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* precharged stage
xp3 Y CKD VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xn2 Y X B2 VSS sg13_lv_nmos w=1u l=0.13u         ; stacked pull-down, sized for 1.2 GHz at fast
xn3 B2 CKD VSS VSS sg13_lv_nmos w=1u l=0.13u

* output stage
xp4 QB Y VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xn4 QB CKD B3 VSS sg13_lv_nmos w=1u l=0.13u
xn5 B3 Y VSS VSS sg13_lv_nmos w=1u l=0.13u

* reset
* With CK held low, X and Y are driven statically, and only QB floats. RUN low holds QB high, so DIV
* stays low and the first CK rise after RUN rises takes DIV high. The device stays narrow because it
* loads QB at the top toggle rate.
xpr QB RUN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u

* QB starts low, so the first rising CK edge gives a defined DIV where RUN is tied high.
.ic v(QB)=0

* output buffer
xpo DIV QB VDDD VDDD sg13_lv_pmos w=2u l=0.13u   ; PFD clock input, sequencer bridge and wire
xno DIV QB VSS VSS sg13_lv_nmos w=1u l=0.13u
xcpdiv DIV VSS cparasitic c=3f

.ends div2
