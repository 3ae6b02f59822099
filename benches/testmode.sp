* thistle-lock testmode bench: loop opened, VCTL forced from the tester pin, VCO counted
.include cells/thistle_lock.spice
.include benches/logic_inst.inc
.param vctl_pin=0.5 tm_hi=0 fastlock=1

* supplies
Vdda vdda 0 {vdda}
Vddd vddd 0 {vdd}

* reference, 31.25 MHz, 100 ps edges from 50 Ohm
Vref ref_src 0 pulse(0 {vdd} 20n 100p 100p 15.9n 32n)
Rref ref_src ref 50

* enable at 50 ns (EN is the rst_n net), test mode requested at 100 ns
Ven en_src 0 pulse(0 {vdd} 50n 100p 100p 10u 20u)
Ren en_src rst_n 50
Vtm_en tm_en_src 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
Rtm_en tm_en_src tm_en 50
Vtm_hi tm_hi 0 {tm_hi*vdd}
Vfastlock fastlock 0 {fastlock*vdd}

* tester forces the control voltage through 50 Ohm
Vpin pin_src 0 {vctl_pin}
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
xbd done_d done_n vddd 0 bench_inv
xbp pass_d pass_n vddd 0 bench_inv
xbc0 count0_d count0_n vddd 0 bench_inv
xbc1 count1_d count1_n vddd 0 bench_inv
xbc2 count2_d count2_n vddd 0 bench_inv
xbc3 count3_d count3_n vddd 0 bench_inv
xbc4 count4_d count4_n vddd 0 bench_inv
xbc5 count5_d count5_n vddd 0 bench_inv
xbc6 count6_d count6_n vddd 0 bench_inv
xbc7 count7_d count7_n vddd 0 bench_inv

* device under test
* REFBUF and DIV clock the sequencer, and EN is its reset
xdut ref rst_n open tg_on vctl_pin ibias clk_ref clk_div clkout pre pre_done vddd vdda 0 thistle_lock
Cout clkout 0 50f

.subckt bench_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bench_inv

.save v(tm_en) v(clk_div) v(done_d) v(pass_d) v(count0_d) v(count1_d) v(count2_d) v(count3_d) v(count4_d) v(count5_d) v(count6_d) v(count7_d) v(xdut.vctl)
.control
set filetype=binary
* XSPICE cuts trtol to 1 when the sequencer's A devices are present, which slows the run;
* we keep the default truncation tolerance that the analog-only benches have.
set xtrtol=7
* DONE rises at 2.357 us at every corner (TM_EN, then 32 + 32 REF cycles and the count's read-back).
tran 20p 2.45u
let done = v(done_d)
let pass = v(pass_d)
let count0 = v(count0_d)
let count1 = v(count1_d)
let count2 = v(count2_d)
let count3 = v(count3_d)
let count4 = v(count4_d)
let count5 = v(count5_d)
let count6 = v(count6_d)
let count7 = v(count7_d)
let div = v(clk_div)
let vctl = v(xdut.vctl)
write testmode.raw time v(tm_en) div done pass count0 count1 count2 count3 count4 count5 count6 count7 vctl
.endc
.end
