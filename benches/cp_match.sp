* cp_match: up and down currents of the charge pump into a held VCTL
.include cells/cp.spice

.param upon=1 dnon=0

* rails
vdda vdda 0 {vdda}
vddd vddd 0 {vdd}

* UP and DN from inverter pairs on the digital rail
vupin upsrc 0 {upon*vdd}
rupin upsrc upin 1k
xui1 upmid upin vddd vddd sg13_lv_pmos w=1u l=0.13u
xui0 upmid upin 0 0 sg13_lv_nmos w=0.5u l=0.13u
xuo1 up upmid vddd vddd sg13_lv_pmos w=2u l=0.13u
xuo0 up upmid 0 0 sg13_lv_nmos w=1u l=0.13u

vdnin dnsrc 0 {dnon*vdd}
rdnin dnsrc dnin 1k
xdi1 dnmid dnin vddd vddd sg13_lv_pmos w=1u l=0.13u
xdi0 dnmid dnin 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdo1 dn dnmid vddd vddd sg13_lv_pmos w=2u l=0.13u
xdo0 dn dnmid 0 0 sg13_lv_nmos w=1u l=0.13u

* enable, bias current and the vco's input diode on IBVCO
ven ensrc 0 {vdd}
ren ensrc en 1k
ib ibias 0 10u
xmb0 ibvco ibvco 0 0 sg13_lv_nmos w=2u l=1u

xcp up dn en ibias ibvco vctl vdda 0 cp

* held control node
vhold hold 0 0.55
rhold hold vctl 100

.control
save i(vhold)

* The drivers are static, so each state is a DC sweep of the held voltage.
dc vhold 0.35 0.75 0.1
let iup = i(vhold)
alterparam upon = 0
alterparam dnon = 1
reset
dc vhold 0.35 0.75 0.1
let idn = -i(vhold)

let mismatch = abs(dc1.iup - idn)/((dc1.iup + idn)/2)*100
let mismatch_pct = vecmax(mismatch)
let i_up_ua = dc1.iup[2]*1e6
let i_dn_ua = idn[2]*1e6
echo "mismatch_pct = $&mismatch_pct"
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
.endc
.end
