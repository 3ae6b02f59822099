* precharge bench: the filter charged to the replica voltage at EN, and the VCO's start frequency
.include cells/cp.spice
.include cells/lpf.spice
.include cells/vco.spice
.include cells/div2.spice
.include cells/precharge.spice

* rails, the block's VDDA through its own meter
vdda vdda 0 {vdda}
vddd vddd 0 {vdd}
vmeter vdda vdda_pre 0

* EN at 20 ns, PRE 0.5 ns later and low again at 400 ns, after DONE as the controller has it
ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
vpre pre_src 0 pwl(0 0 20.5n 0 20.6n {vdd} 400n {vdd} 400.1n 0)
xbe1 en_src en_n vddd 0 bench_inv
xbe2 en_n en vddd 0 bench_inv
xbp1 pre_src pre_n vddd 0 bench_inv
xbp2 pre_n pre vddd 0 bench_inv

* pump idle, bench current
ib ibias 0 10u
xcp 0 0 en ibias ibvco vctl vdda 0 cp

* device under test with the filter and the oscillator
xpre pre en ibvco vz done vddd vdda_pre 0 precharge
xlpf vctl vz 0 lpf
xvco vctl ibvco vdda ck clkout vdda 0 vco
xdiv ck vddd div vddd 0 div2
cdiv div 0 5f
cout clkout 0 50f

* wires, as in the top level
xcw5 vctl 0 cparasitic c=10f
xcw6 ibvco 0 cparasitic c=5f

* second copy: EN falls at 70 ns while the filter charges, PRE 5 ns later
ven2 en2_src 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0)
vpre2 pre2_src 0 pwl(0 0 20.5n 0 20.6n {vdd} 75n {vdd} 75.1n 0)
xbf1 en2_src en2_n vddd 0 bench_inv
xbf2 en2_n en2 vddd 0 bench_inv
xbq1 pre2_src pre2_n vddd 0 bench_inv
xbq2 pre2_n pre2 vddd 0 bench_inv
ib2 ibias2 0 10u
xcp2 0 0 en2 ibias2 ibvco2 vctl2 vdda 0 cp
xdiode2 ibvco2 ibvco2 0 0 sg13_lv_nmos w=2u l=1u
xpre2 pre2 en2 ibvco2 vz2 done2 vddd vdda 0 precharge
xlpf2 vctl2 vz2 0 lpf
xcw52 vctl2 0 cparasitic c=10f
xcw62 ibvco2 0 cparasitic c=5f

.subckt bench_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bench_inv

.save v(vdda) v(vddd) v(en) v(done) v(vz) v(clkout) v(xpre.vpre) v(xpre.swg) v(xcp.enb) i(vmeter)
.save v(xpre2.swg) v(xcp2.enb) v(xvco.vref) @n.xpre.xchg.nsg13_lv_pmos[ids]
.control
tran 20p 960n

let hd = v(vddd)[0]/2
let ha = v(vdda)[0]/2
meas tran t_en when v(en)=$&hd rise=1
meas tran t_done when v(done)=$&hd rise=1 to=400n
let t_done_ns = (t_done - t_en)*1e9

* charge current: the charge source's drain current while its switch gate is below half VDDA
meas tran t_sw_on when v(xpre.swg)=$&ha fall=1
meas tran t_sw_end when v(xpre.swg)=$&ha rise=1 from=$&t_sw_on
let i_source = @n.xpre.xchg.nsg13_lv_pmos[ids]
meas tran i_charge avg i_source from=$&t_sw_on to=$&t_sw_end
let i_charge_ua = abs(i_charge)*1e6

* V_PRE is read 2 ns before the switch turns off, because the switch and latch edges pull it
* down by 30 to 50 mV until DONE
let t_ref = t_sw_end - 2n
meas tran v_ref find v(xpre.vpre) at=$&t_ref
meas tran vz_done find v(vz) at=$&t_done
meas tran vz_peak max v(vz) from=20n to=600n
let overshoot_mv = (vz_peak - v_ref)*1e3
let vz_after_done_mv = (vz_peak - vz_done)*1e3

* bias kick: the VCO's VREF against its mean over the 20 ns before PRE falls
meas tran vref_before avg v(xvco.vref) from=380n to=400n
let vref_step = abs(v(xvco.vref) - vref_before)
meas tran vref_kick max vref_step from=400n to=800n
let kick_mv = vref_kick*1e3

* switch off before DONE: the last time its gate came within 0.1 V of VDDA
let vsw_off = v(vdda)[0] - 0.1
meas tran t_sw_off when v(xpre.swg)=$&vsw_off rise=last to=$&t_done
let t_off_to_done_ps = (t_done - t_sw_off)*1e12

* output frequency once VCTL has settled, 20 periods
let t_from = t_done + 100n
meas tran t_first when v(clkout)=$&ha rise=1 from=$&t_from
meas tran t_last when v(clkout)=$&ha rise=21 from=$&t_from
let f_start_mhz = 20/(t_last - t_first)/1e6
meas tran v_pre find v(vz) at=$&t_last

* both copies: time with the charge switch and the pump's discharge on together
* A gate conducts while its gate-source voltage is past 0.1 V, under every corner's threshold.
linearize v(vdda) v(xpre.swg) v(xcp.enb) v(xpre2.swg) v(xcp2.enb)
let step = time[1] - time[0]
let on1 = (v(vdda) - v(xpre.swg) gt 0.1) * (v(xcp.enb) gt 0.1)
let on2 = (v(vdda) - v(xpre2.swg) gt 0.1) * (v(xcp2.enb) gt 0.1)
let overlap_rise_ps = mean(on1)*length(on1)*step*1e12
let overlap_fall_ps = mean(on2)*length(on2)*step*1e12
let overlap_ps = overlap_rise_ps + overlap_fall_ps
echo "overlap_rise_ps = $&overlap_rise_ps"
echo "overlap_fall_ps = $&overlap_fall_ps"
echo "overlap_ps = $&overlap_ps"
setplot tran1

* idle: PRE low from 400 ns, EN high
* The block's bias nodes take about 400 ns to settle at ff and 85 C after PRE falls.
meas tran i_idle avg i(vmeter) from=800n to=960n
let idle_na = i_idle*1e9

echo "v_pre = $&v_pre"
echo "v_ref = $&v_ref"
echo "t_done_ns = $&t_done_ns"
echo "f_start_mhz = $&f_start_mhz"
echo "overshoot_mv = $&overshoot_mv"
echo "vz_after_done_mv = $&vz_after_done_mv"
echo "t_off_to_done_ps = $&t_off_to_done_ps"
echo "i_charge_ua = $&i_charge_ua"
echo "kick_mv = $&kick_mv"
echo "idle_na = $&idle_na"
.endc
.end
