* spo: static phase offset of the pfd and cp, doubler and div2 driving the detector
.include cells/doubler.spice
.include cells/div2.spice
.include cells/pfd.spice
.include cells/cp.spice

.param tck=2n vhold=0.55
.csparam vmid={vdd/2}

* rails
vddd vddd 0 {vdd}
vdda vdda 0 {vdda}

* reference through the doubler
vref refsrc 0 pulse(0 {vdd} 2n 100p 100p 15.9n 32n)
rref refsrc ref 50
xdbl ref ref2x refbuf vddd 0 doubler
xlbp refload refbuf vddd vddd sg13_lv_pmos w=1u l=0.13u     $ sequencer clock input
xlbn refload refbuf 0 0 sg13_lv_nmos w=0.5u l=0.13u

* vco clock through the divider, skewed by tck
vck cksrc 0 pulse(0 {vdda} {tck} 60p 60p 3.94n 8n)
rck cksrc ck 200
xdiv ck vddd div vddd 0 div2

* enable high, open held until 5 ns so that both flip-flops start from reset
ven ensrc 0 {vdd}
ren ensrc en 1k
vopen opensrc 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
ropen opensrc open 1k

xpfd ref2x div en open up dn vddd 0 pfd
xcp up dn en ibias ibvco vctl vdda 0 cp

* wires between blocks, as in the top level
xcw1 ref2x 0 cparasitic c=4f
xcw2 refbuf 0 cparasitic c=8f
xcw3 up 0 cparasitic c=5f
xcw4 dn 0 cparasitic c=5f
xcw5 vctl 0 cparasitic c=10f
xcw6 ibvco 0 cparasitic c=5f

* bias current and the vco's bias resistor
ib ibias 0 10u
xrvco ibvco 0 0 rppd w=0.5u l=57u

* held control node, the pump's net charge flows through vhold
vhold hold 0 {vhold}
rhold hold vctl 100

.control
save v(ref2x) v(div) v(up) v(dn) i(vhold)

* Vectors made before the first tran live in the constant plot, so they survive the
* destroy after each run.
let cycle = 16n
let tbase = 2n
let tnow = 0
let tfrom = 0
let qfrom = 0
let qto = 0
let dtsum = 0
let k = 0
let vnow = 0
let overlap = 0
let vlist = vector(3)
let vlist[0] = 0.35
let vlist[1] = 0.55
let vlist[2] = 0.75
let offsets = vector(3)
let slopes = vector(3)
let skews = vector(2)
let skews[0] = -80p
let skews[1] = 80p
let dts = vector(2)
let qs = vector(2)
let iv = 0
let is = 0

* line div up with ref2x
* The divider's delay and start-up phase are not known here, so the first run measures DIV
* against REF2X and moves the clock by that much, wrapped into one DIV period.
alterparam tck = 2n
reset
tran 50p 60n
meas tran tr when v(ref2x)=$&vmid rise=3
let tfrom = tr - cycle/2
meas tran td when v(div)=$&vmid rise=1 from=$&tfrom
let tbase = 2n - (td - tr)
if tbase < 0.5n
  let tbase = tbase + cycle
end
destroy all

* net charge at two skews for each held voltage
* Four comparisons from the third, two of each REF edge, so the doubler's rise and fall
* paths average out.
while iv < 3
  let vnow = vlist[iv]
  alterparam vhold = $&vnow
  let is = 0
  while is < 2
    let tnow = tbase + skews[is]
    alterparam tck = $&tnow
    reset
    tran 50p 100n
    let dtsum = 0
    let k = 3
    while k < 7
      meas tran tr when v(ref2x)=$&vmid rise=$&k
      let tfrom = tr - cycle/2
      meas tran td when v(div)=$&vmid rise=1 from=$&tfrom
      let dtsum = dtsum + td - tr
      if k = 3
        let qfrom = tr - cycle/4
      end
      let k = k + 1
    end
    let qto = qfrom + 4*cycle
    meas tran qnet integ i(vhold) from=$&qfrom to=$&qto
    let dts[is] = dtsum/4
    let qs[is] = qnet/4
    if iv = 1
      meas tran upr when v(up)=$&vmid rise=3
      meas tran upf when v(up)=$&vmid fall=3
      let tfrom = upr - cycle/4
      meas tran dnr when v(dn)=$&vmid rise=1 from=$&tfrom
      meas tran dnf when v(dn)=$&vmid fall=1 from=$&tfrom
      let overlap = upf - upr
      if dnf < upf
        let overlap = dnf - upr
      end
      if dnr > upr
        let overlap = overlap - (dnr - upr)
      end
    end
    destroy all
    let is = is + 1
  end
  let slopes[iv] = (qs[1] - qs[0])/(dts[1] - dts[0])
  let offsets[iv] = dts[0] - qs[0]/slopes[iv]
  let iv = iv + 1
end

* figures
let o035 = offsets[0]*1e12
let o055 = offsets[1]*1e12
let o075 = offsets[2]*1e12
let worst = vecmax(abs(offsets))*1e12
let s055 = slopes[1]*1e6
let rps = overlap*1e12
echo "offset_035_ps = $&o035"
echo "offset_055_ps = $&o055"
echo "offset_075_ps = $&o075"
echo "offset_ps = $&worst"
echo "slope_055_ua = $&s055"
echo "reset_055_ps = $&rps"
.endc
.end
