* release bench: aligned start of the ring and divider, e0 at the PFD pins, twice
.include cells/doubler.spice
.include cells/retimer.spice
.include cells/pfd.spice
.include cells/cp.spice
.include cells/vco.spice
.include cells/div2.spice

* lock voltage of the corner
* The vco bench puts 125 MHz at 0.503 V (typ), 0.518 V (slow) and 0.534 V (fast), and the analog rail
* tells the corners apart.
.param vlock={vdda < 1.14 ? 0.518 : (vdda > 1.26 ? 0.534 : 0.503)}
.csparam vmid={vdd/2}

* rails, the VCO on its own source for its current
vddd vddd 0 {vdd}
vdda vdda 0 {vdda}
vddv vdda_vco 0 {vdda}

* reference, 31.25 MHz, 100 ps edges from 50 Ohm
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 15.9n 32n)
rref ref_src ref 50

* EN and ARM through real inverters
* First start: EN rises at 20 ns and ARM at 70 ns, so edge N comes from a REF rise. EN then falls
* with the ring running, rises, falls again in the middle of a hold, and rises for the second start,
* which ARM releases at arm_second. At 381 ns its edge N comes from a REF fall, and at 397 ns from a
* REF rise, as the first start's does.
.param arm_second=381n
.csparam arm_second={arm_second}
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd} 200n {vdd} 200.1n 0 250n 0 250.1n {vdd}
+ 290n {vdd} 290.1n 0 330n 0 330.1n {vdd})
varm arm_src 0 pwl(0 0 70n 0 70.1n {vdd} 200n {vdd} 200.1n 0 {arm_second} 0 {arm_second + 0.1n} {vdd})
xbe1 en_src en_n vddd 0 bench_inv
xbe2 en_n en vddd 0 bench_inv
xba1 arm_src arm_n vddd 0 bench_inv
xba2 arm_n arm vddd 0 bench_inv

* the release path
xdbl ref ref2x refbuf vddd 0 doubler
xret ref2x arm en ref2x_pfd en_pfd run run_a vddd vdda 0 retimer
xpfd ref2x_pfd div en_pfd 0 up dn vddd 0 pfd
xcp up dn en ibias ibvco vctl vdda 0 cp
xvco vctl ibvco run_a ck clkout vdda_vco 0 vco
xdiv ck run div vddd 0 div2
ib ibias 0 10u

* loads: sequencer clock inputs, output pad
xlr refbuf refbuf_n vddd 0 bench_inv
xld div div_n vddd 0 bench_inv
cout clkout 0 50f

* wires, as in the top level
xcw1 ref2x 0 cparasitic c=4f
xcw2 refbuf 0 cparasitic c=8f
xcw3 up 0 cparasitic c=5f
xcw4 dn 0 cparasitic c=5f
xcw5 vctl 0 cparasitic c=10f
xcw6 ibvco 0 cparasitic c=5f
xcw7 ref2x_pfd 0 cparasitic c=4f
xcw8 en_pfd 0 cparasitic c=3f
xcw9 run 0 cparasitic c=6f
xcw10 run_a 0 cparasitic c=6f
xcw11 arm 0 cparasitic c=5f

* control voltage held at the lock voltage, the pump's pulses flow into the source
vhold hold 0 {vlock}
rhold hold vctl 100

.subckt bench_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bench_inv

.save v(ref) v(ref2x) v(ref2x_pfd) v(div) v(en_pfd) i(vddv)

.control
tran 10p 430n

* first start
meas tran pfd_on when v(en_pfd)=$&vmid rise=1
meas tran div1 when v(div)=$&vmid rise=1 from=70n
let from = div1 - 8n
meas tran ref_n when v(ref2x_pfd)=$&vmid rise=1 from=$&from
let from = ref_n - 3n
meas tran ref_raw when v(ref2x)=$&vmid rise=1 from=$&from
meas tran ref_level find v(ref) at=$&ref_raw
meas tran div2 when v(div)=$&vmid rise=2 from=70n
* The steady periods end on the sixth rise, so that a ring a few percent slow under mismatch still
* gives it before EN falls at 200 ns.
meas tran div4 when v(div)=$&vmid rise=4 from=70n
meas tran div6 when v(div)=$&vmid rise=6 from=70n

* VCO supply current, held before edge N and running over the steady periods
let from = ref_raw - 8n
let to = ref_raw - 0.5n
meas tran vco_held avg i(vddv) from=$&from to=$&to
meas tran vco_running avg i(vddv) from=$&div4 to=$&div6

* second start
meas tran div1b when v(div)=$&vmid rise=1 from=$&arm_second
let from = div1b - 8n
meas tran ref_nb when v(ref2x_pfd)=$&vmid rise=1 from=$&from
let from = ref_nb - 3n
meas tran ref_raw_b when v(ref2x)=$&vmid rise=1 from=$&from
meas tran ref_level_b find v(ref) at=$&ref_raw_b

let e0_ps = (div1 - ref_n)*1e12
let e0_second_ps = (div1b - ref_nb)*1e12
let first_period_ps = (div2 - div1)*1e12
let steady_period_ps = (div6 - div4)/2*1e12
let first_period_error_ps = first_period_ps - steady_period_ps
let replica_delay_ps = (ref_n - ref_raw)*1e12
let pfd_lead_ns = (ref_n - pfd_on)*1e9
let ref_rise = ref_level gt vmid
let ref_rise_second = ref_level_b gt vmid
let vco_held_ua = -vco_held*1e6
let vco_running_ua = -vco_running*1e6
echo "e0_ps = $&e0_ps"
echo "e0_second_ps = $&e0_second_ps"
echo "first_period_ps = $&first_period_ps"
echo "steady_period_ps = $&steady_period_ps"
echo "first_period_error_ps = $&first_period_error_ps"
echo "replica_delay_ps = $&replica_delay_ps"
echo "pfd_lead_ns = $&pfd_lead_ns"

* 1 where edge N came from a REF rise, 0 from a REF fall
echo "ref_rise = $&ref_rise"
echo "ref_rise_second = $&ref_rise_second"
echo "vco_held_ua = $&vco_held_ua"
echo "vco_running_ua = $&vco_running_ua"
.endc
.end
