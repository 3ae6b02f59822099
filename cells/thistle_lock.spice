* thistle-lock top level: leaf blocks wired, with estimates of the wires between them
.subckt thistle_lock REF EN OPEN TG_ON VCTL_PIN IBIAS REFBUF DIV CLKOUT PRE PRE_DONE VDDD VDDA VSS

* digital rail
* The ring's gated stage and the divider's reset are tied to run until the aligned start joins the
* top level.
xdoubler REF REF2X REFBUF VDDD VSS doubler
xpfd REF2X DIV EN OPEN UP DN VDDD VSS pfd
xdiv2 CK VDDD DIV VDDD VSS div2

* analog rail
xcp UP DN EN IBIAS IBVCO VCTL VDDA VSS cp
xlpf VCTL VZ VSS lpf
xvco VCTL IBVCO VDDA CK CLKOUT VDDA VSS vco
xtgate VCTL_PIN VCTL TG_ON VDDA VSS tgate
xprecharge PRE EN IBVCO VZ PRE_DONE VDDD VDDA VSS precharge

* wires between blocks
* The drawn blocks' extraction covers their own wiring only, so these estimates stand for the
* runs from one block to the next.
xcw1 REF2X VSS cparasitic c=4f
xcw2 REFBUF VSS cparasitic c=8f
xcw3 UP VSS cparasitic c=5f
xcw4 DN VSS cparasitic c=5f
xcw5 VCTL VSS cparasitic c=10f
xcw6 IBVCO VSS cparasitic c=5f

.ends thistle_lock
