* thistle-lock pll bench with the aligned start: the retimer releases the PFD, the ring and the divider
.include benches/logic_inst.inc

* FASTLOCK high runs the precharge at EN. Version 1's loop (FASTLOCK low) locks later, so its run is
* longer: the lock, the 0.5 us window and the settled tail must all fit.
.param fastlock=1
.csparam fastlock_on={fastlock}

* EN's instant, moved by the second run of the rows that hold at every enable instant
.param en_at=50n

* supplies
* The ripple is a 25 MHz trapezoid with 1 ns edges in series with the digital rail.
Vdda vdda 0 {vdda}
Vddd vddd_dc 0 {vdd}
Vripple vddd vddd_dc pulse(-10m 10m 0 1n 1n 19n 40n)

* reference, 31.25 MHz, 100 ps edges from 50 Ohm
Vref ref_src 0 pulse(0 {vdd} 20n 100p 100p 15.9n 32n)
Rref ref_src ref 50

* enable from a 50 Ohm driver (EN is the rst_n net)
Ven en_src 0 pulse(0 {vdd} {en_at} 100p 100p 10u 20u)
Ren en_src rst_n 50

* tester pins idle, mode pin from the bench
Vtm_en tm_en 0 0
Vtm_hi tm_hi 0 0
Vfastlock fastlock 0 {fastlock*vdd}
Vpin pin_src 0 0
Rpin pin_src vctl_pin 50

* bias current from the bench
Ibias ibias 0 10u

* sequencer outputs through real inverter pairs
xbo1 open_d open_n vddd 0 bench_inv
xbo2 open_n open vddd 0 bench_inv
xbt1 tg_on_d tg_on_n vddd 0 bench_inv
xbt2 tg_on_n tg_on vddd 0 bench_inv
xbr1 pre_d pre_n vddd 0 bench_inv
xbr2 pre_n pre vddd 0 bench_inv
xba1 arm_d arm_n vddd 0 bench_inv
xba2 arm_n arm vddd 0 bench_inv

* device under test
* REFBUF and DIV clock the sequencer, and EN is its reset
xdut ref rst_n open tg_on vctl_pin ibias clk_ref clk_div clkout pre pre_done arm vddd vdda 0 thistle_lock_aligned
Cout clkout 0 50f

.subckt bench_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bench_inv

.save v(ref) v(rst_n) v(clkout) v(clk_div) v(xdut.vctl) v(vdda) v(vddd) vdda#branch vddd#branch
.save v(xdut.ref2x_pfd) v(open) v(pre) v(xdut.xvco.vref)
.control
set filetype=binary
* XSPICE cuts trtol to 1 when the sequencer's A devices are present, which slows the run;
* we keep the default truncation tolerance that the analog-only benches have.
set xtrtol=7
* A 20 ps step ceiling gave the same figures within 1.1 ps as 10 ps, in 9.5 minutes a corner
* instead of 16.5.
if fastlock_on > 0.5
  let stop = 1.8u
else
  let stop = 2.6u
end
let settled_from = stop - 0.5u
tran 20p $&stop
let p_total = -(v(vdda)*vdda#branch + v(vddd)*vddd#branch)
meas tran p_avg avg p_total from=$&settled_from to=$&stop
let power_mw = p_avg*1e3
echo "power_mw = $&power_mw"
let en = v(rst_n)
let div = v(clk_div)
let vctl = v(xdut.vctl)
let ref2x = v(xdut.ref2x_pfd)
let open = v(open)
let pre = v(pre)
let vref = v(xdut.xvco.vref)
write pll.raw time v(ref) en v(clkout) div vctl ref2x open pre vref
.endc

* the aligned start's top level, the product's with the retimer between the doubler and the PFD
.subckt thistle_lock_aligned REF EN OPEN TG_ON VCTL_PIN IBIAS REFBUF DIV CLKOUT PRE PRE_DONE ARM VDDD VDDA VSS

* digital rail
xdoubler REF REF2X REFBUF VDDD VSS doubler
xretimer REF2X ARM EN REF2X_PFD EN_PFD RUN RUN_A VDDD VDDA VSS retimer
xpfd REF2X_PFD DIV EN_PFD OPEN UP DN VDDD VSS pfd
xdiv2 CK RUN DIV VDDD VSS div2

* analog rail
xcp UP DN EN IBIAS IBVCO VCTL VDDA VSS cp
xlpf VCTL VZ VSS lpf
xvco VCTL IBVCO RUN_A CK CLKOUT VDDA VSS vco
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
xcw7 REF2X_PFD VSS cparasitic c=4f
xcw8 EN_PFD VSS cparasitic c=3f
xcw9 RUN VSS cparasitic c=6f
xcw10 RUN_A VSS cparasitic c=6f
xcw11 ARM VSS cparasitic c=5f

.ends thistle_lock_aligned
.end
