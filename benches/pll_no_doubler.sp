* thistle-lock without its doubler: REF buffered into the PFD, divide by four, same pump and filter
.include benches/logic_inst.inc

.param fastlock=1
.csparam fastlock_on={fastlock}

* supplies, ripple as in the pll bench
Vdda vdda 0 {vdda}
Vddd vddd_dc 0 {vdd}
Vripple vddd vddd_dc pulse(-10m 10m 0 1n 1n 19n 40n)

* reference, 31.25 MHz, 100 ps edges from 50 Ohm
Vref ref_src 0 pulse(0 {vdd} 20n 100p 100p 15.9n 32n)
Rref ref_src ref 50

* enable at 50 ns from a 50 Ohm driver (EN is the rst_n net)
Ven en_src 0 pulse(0 {vdd} 50n 100p 100p 10u 20u)
Ren en_src rst_n 50

* tester pins idle, mode pin from the bench
Vtm_en tm_en 0 0
Vtm_hi tm_hi 0 0
Vfastlock fastlock 0 {fastlock*vdd}
Vpin pin_src 0 0
Rpin pin_src vctl_pin 50
Ibias ibias 0 10u

* logic outputs through real inverter pairs
xbo1 open_d open_n vddd 0 bench_inv
xbo2 open_n open vddd 0 bench_inv
xbt1 tg_on_d tg_on_n vddd 0 bench_inv
xbt2 tg_on_n tg_on vddd 0 bench_inv
xbr1 pre_d pre_n vddd 0 bench_inv
xbr2 pre_n pre vddd 0 bench_inv

* the loop
* The doubler's input buffer stands in for the doubler, so the PFD sees REF's rising edges with a
* buffered edge, and REFBUF clocks the logic as before.
xrb1 ref_n ref vddd vddd sg13_lv_pmos w=2u l=0.13u
xrb2 ref_n ref 0 0 sg13_lv_nmos w=1u l=0.13u
xrb3 ref1x ref_n vddd vddd sg13_lv_pmos w=2u l=0.13u
xrb4 ref1x ref_n 0 0 sg13_lv_nmos w=1u l=0.13u
xrb5 clk_ref ref_n vddd vddd sg13_lv_pmos w=1.2u l=0.13u
xrb6 clk_ref ref_n 0 0 sg13_lv_nmos w=0.6u l=0.13u
xpfd ref1x clk_div rst_n open up dn vddd 0 pfd
xdiva ck vddd div_half vddd 0 div2
xdivb div_half vddd clk_div vddd 0 div2
xcp up dn rst_n ibias ibvco vctl vdda 0 cp
xlpf vctl vz 0 lpf
xvco vctl ibvco vdda ck clkout vdda 0 vco
xtgate vctl_pin vctl tg_on vdda 0 tgate
xprecharge pre rst_n ibvco vz pre_done vddd vdda 0 precharge
Cout clkout 0 50f

* wires, as estimated at the top level
xcw1 ref1x 0 cparasitic c=4f
xcw2 clk_ref 0 cparasitic c=8f
xcw3 up 0 cparasitic c=5f
xcw4 dn 0 cparasitic c=5f
xcw5 vctl 0 cparasitic c=10f
xcw6 ibvco 0 cparasitic c=5f

.subckt bench_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bench_inv

.save v(ref) v(rst_n) v(clkout) v(vctl)
.control
set filetype=binary
set xtrtol=7
if fastlock_on > 0.5
  let stop = 1.8u
else
  let stop = 2.6u
end
tran 20p $&stop
let en = v(rst_n)
write pll.raw time v(ref) en v(clkout) v(vctl)
.endc
.end
