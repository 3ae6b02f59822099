* trim bench: charge into VZ for one pass against the DIV delay at edge N+2
.include cells/trim.spice
.include cells/lpf.spice
.include cells/vco.spice

* corner figures
* Lock voltage as in the release bench. Kvco is the vco bench's figure on its 0.45 to 0.55 V
* segment (schematic VCO, commit 03db2f7): 739.2, 555.7 and 662.1 MHz/V at typ, slow and fast.
.param vlock={vdda < 1.14 ? 0.518 : (vdda > 1.26 ? 0.534 : 0.503)}
.param kvco={vdda < 1.14 ? 555.7e6 : (vdda > 1.26 ? 662.1e6 : 739.2e6)}
.csparam vlock={vlock}
.csparam kvco={kvco}

* pass timing
* REF2X_PFD rises every 16 ns from 4 ns and is high for 8 ns. EN_PFD rises just after the fall at
* 28 ns, so edge N is at 36 ns, the window runs from 60 to 76 ns and holds N+2 at 68 ns. DIV's
* rises d0 to d3 are placed by t0 to t3, as for a VCO at 125 MHz, and each pass below moves them.
.param t0=36n t1=52n t2=68n t3=84n hw=7.95n tr=50p
.csparam vdd={vdd}

* rails, the block on its own sources
vddd vddd 0 {vdd}
vdda vdda 0 {vdda}
vdddt vddd_t 0 {vdd}
vddat vdda_t 0 {vdda}

* stimulus through real inverters
vref ref_src 0 pulse(0 {vdd} 4n {tr} {tr} {hw} 16n)
vdiv div_src 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+hw} {vdd} {t0+hw+tr} 0
+ {t1} 0 {t1+tr} {vdd} {t1+hw} {vdd} {t1+hw+tr} 0
+ {t2} 0 {t2+tr} {vdd} {t2+hw} {vdd} {t2+hw+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+hw} {vdd} {t3+hw+tr} 0)
ven en_src 0 pwl(0 0 28.2n 0 28.3n {vdd} 92.2n {vdd} 92.3n 0)
vtrim trim 0 {vdd}
xbr1 ref_src ref_n vddd 0 bench_inv
xbr2 ref_n ref2x_pfd vddd 0 bench_inv
xbd1 div_src div_n vddd 0 bench_inv
xbd2 div_n div vddd 0 bench_inv
xbe1 en_src en_n vddd 0 bench_inv
xbe2 en_n en_pfd vddd 0 bench_inv

* the block, its current into the filter through vmz
xtrim ref2x_pfd div en_pfd trim ibvco vz_t vddd_t vdda_t 0 trim
vmz vz_t vz 0
xlpf vctl vz 0 lpf
.ic v(vz)={vlock} v(vctl)={vlock}

* IBVCO as the pump gives it, a 1:1 copy of its 10 uA bench current, into the VCO held with RUN low
ivco 0 ibvco 10u
xvco vctl ibvco 0 ck clkout vdda 0 vco

* wires
xcw1 ref2x_pfd 0 cparasitic c=4f
xcw2 div 0 cparasitic c=4f
xcw3 en_pfd 0 cparasitic c=3f
xcw4 vz_t 0 cparasitic c=10f
xcw5 ibvco 0 cparasitic c=5f

.subckt bench_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends bench_inv

.save v(vz) v(vctl) i(vmz) i(vddat) i(vdddt) v(ref2x_pfd) v(div) v(en_pfd)

.control
* one transient a pass: DIV 2, 1, 0, -1 and -2 ns late at N+2; 10 ns late, beyond the window's
* end; 2 ns late at N+1 and N+3 and on time at N+2; 2 ns late with TRIM low; 100 ps late and early;
* 18 ns late, a VCO a third slow whose d1 falls inside the window
* The values are set one at a time, because compose reads "0 -1n" as a difference.
let delays = vector(11)*0
let delays[0] = 2n
let delays[1] = 1n
let delays[3] = -1n
let delays[4] = -2n
let delays[5] = 10n
let delays[7] = 2n
let delays[8] = 100p
let delays[9] = -100p
let delays[10] = 18n
let trims = vector(11)*0 + 1
let trims[7] = 0
let k = 0
while k lt 11
  let d = delays[k]
  let v_trim = trims[k]*vdd
  let a1 = 52n + d/2
  let a2 = 68n + d
  let a3 = 84n + 1.5*d
  if k eq 6
    let a1 = 54n
    let a3 = 86n
  end
  let b1 = a1 + 50p
  let c1 = a1 + 7.95n
  let e1 = a1 + 8n
  let b2 = a2 + 50p
  let c2 = a2 + 7.95n
  let e2 = a2 + 8n
  let b3 = a3 + 50p
  let c3 = a3 + 7.95n
  let e3 = a3 + 8n
  alter @vdiv[pwl] = [ 0 0 36n 0 36.05n $&vdd 43.95n $&vdd 44n 0 $&a1 0 $&b1 $&vdd $&c1 $&vdd $&e1 0 $&a2 0 $&b2 $&vdd $&c2 $&vdd $&e2 0 $&a3 0 $&b3 $&vdd $&c3 $&vdd $&e3 0 ]
  alter vtrim dc = $&v_trim
  tran 100p 120n 0 200p
  meas tran q integ i(vmz) from=20n to=120n
  meas tran v_before find v(vctl) at=55n
  meas tran v_after find v(vctl) at=120n
  meas tran i_quiet avg i(vmz) from=100n to=120n
  meas tran i_vdda avg i(vddat) from=100n to=120n
  let dv = v_after - v_before
  set q_$&k = $&q
  set dv_$&k = $&dv
  set iq_$&k = $&i_quiet
  set ia_$&k = $&i_vdda
  let k = k + 1
end

* gain, match and offset
let i_up = ($q_0 - $q_1)/1n
let i_dn = ($q_3 - $q_4)/1n
let up_ua = i_up*1e6
let dn_ua = i_dn*1e6
let up_fc_per_ps = i_up*1e3
let dn_fc_per_ps = i_dn*1e3
let mismatch_pct = 200*(i_up - i_dn)/(i_up + i_dn)
let offset_fc = $q_2*1e15
let up_intercept_fc = ($q_1 - i_up*1n)*1e15
let dn_intercept_fc = ($q_3 + i_dn*1n)*1e15
echo "up_ua = $&up_ua"
echo "dn_ua = $&dn_ua"
echo "up_fc_per_ps = $&up_fc_per_ps"
echo "dn_fc_per_ps = $&dn_fc_per_ps"
echo "mismatch_pct = $&mismatch_pct"
echo "offset_fc = $&offset_fc"
echo "up_intercept_fc = $&up_intercept_fc"
echo "dn_intercept_fc = $&dn_intercept_fc"

* near zero, against the charge the fitted current gives for 100 ps
let near_up_fc = ($q_8 - i_up*100p)*1e15
let near_dn_fc = ($q_9 + i_dn*100p)*1e15
echo "near_up_fc = $&near_up_fc"
echo "near_dn_fc = $&near_dn_fc"

* window: the N+1 and N+3 pair against the zero-delay pass, and the VCO a third slow against the
* 10 ns pass, should both give nothing
let cut_width_ns = $q_5/i_up*1e9
let outside_fc = ($q_6 - $q_2)*1e15
let trim_low_fc = $q_7*1e15
let third_slow_fc = ($q_10 - $q_5)*1e15
echo "cut_width_ns = $&cut_width_ns"
echo "outside_fc = $&outside_fc"
echo "trim_low_fc = $&trim_low_fc"
echo "third_slow_fc = $&third_slow_fc"

* Kvco-scaled gain: the share of the error that one pass removes, with the filter's capacitance
* taken from the cut pass, whose charge has settled over C1 and C2 by the end
let c_filter_pf = $q_5/$dv_5*1e12
let gain_up = i_up*kvco*32n/(125e6*$q_5/$dv_5)
let gain_dn = i_dn*kvco*32n/(125e6*$q_5/$dv_5)
echo "c_filter_pf = $&c_filter_pf"
echo "gain_up = $&gain_up"
echo "gain_dn = $&gain_dn"

* leakage into VZ and VDDA current, after the window with TRIM high and with TRIM low
let leak_on_na = $iq_2*1e9
let leak_off_na = $iq_7*1e9
let vdda_on_ua = -$ia_2*1e6
let vdda_off_na = -$ia_7*1e9
echo "leak_on_na = $&leak_on_na"
echo "leak_off_na = $&leak_off_na"
echo "vdda_on_ua = $&vdda_on_ua"
echo "vdda_off_na = $&vdda_off_na"
.endc
.end
