* tgate bench: on-resistance from the tester pin and off leakage into VCTL
.include cells/tgate.spice

* rails
Vdda vdda 0 {vdda}
Vddd vddd 0 {vdd}

* TG_ON high and low from sequencer-sized inverter pairs on VDDD
Von on_src 0 {vdd}
xb1 on_src on_n vddd 0 bench_inv
xb2 on_n tg_on vddd 0 bench_inv
xb3 0 off_n vddd 0 bench_inv
xb4 off_n tg_off vddd 0 bench_inv

* loop side held over the control range
Vhold hold 0 0.35

* switch on: the pin sits 10 mV above VCTL
Vpin pin_on hold 10m
Vctl_on vctl_on hold 0
xon pin_on vctl_on tg_on vdda 0 tgate

* switch off, pin at ground and at VDDA
Vctl_low vctl_low hold 0
xlow 0 vctl_low tg_off vdda 0 tgate
Vctl_high vctl_high hold 0
xhigh vdda vctl_high tg_off vdda 0 tgate

.subckt bench_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bench_inv

.control
dc Vhold 0.35 0.75 0.05
let ron = 10m/abs(i(Vctl_on))
let ron_ohm = vecmax(ron)
let leak_low = vecmax(abs(i(Vctl_low)))*1e9
let leak_high = vecmax(abs(i(Vctl_high)))*1e9
let leak_na = leak_low
if leak_high > leak_low
  let leak_na = leak_high
end
echo "ron_ohm = $&ron_ohm"
echo "leak_na = $&leak_na"
echo "leak_pin_low_na = $&leak_low"
echo "leak_pin_high_na = $&leak_high"
.endc
.end
