* div2 toggle bench: the divider at 1.5 times the VCO's highest frequency and at 10 MHz
.include cells/vco.spice
.include cells/div2.spice
.include cells/cp.spice

* rails
vdda vdda 0 {vdda}
vddd vddd 0 {vdd}

* VCO with VCTL at VDDA, IBVCO from an idle pump
vhold hold 0 {vdda}
rhold hold vctl 100
ib ibias 0 10u
vpump pump 0 0.55
xcp 0 0 vddd ibias ibvco pump vdda 0 cp
xvco vctl ibvco vdda ck clkout vdda 0 vco
xdiv ck vddd div vddd 0 div2
cdiv div 0 5f
cout clkout 0 50f

* divider under test, from a pulse source through 200 Ohm; the period is set between runs
vck cksrc 0 pulse(0 {vdda} 2n 60p 60p 0.94n 2n)
rck cksrc cktest 200
xdut cktest vddd divtest vddd 0 div2
cdivtest divtest 0 5f

.control
save v(vdda) v(vddd) v(ck) v(cktest) v(divtest)

* Vectors made before the first tran live in the constant plot and survive the later runs.
let va = 0
let ha = 0
let hd = 0
let t_edge = 0
let f_vco_max_mhz = 0
let f_test_mhz = 0
let ncycles = 16
let missing = vector(2)
let frates = vector(2)
let k = 0
let per = 0
let pw = 0
let tstep = 0
let tstop = 0
let t_from = 0
let t_to = 0
let nck = 0
let ndiv = 0
let i = 0
let rate = 0

* run 1: the VCO's highest frequency and its CK edge
tran 10p 100n
let va = v(vdda)[0]
let ha = va/2
let hd = v(vddd)[0]/2
let lo = 0.1*va
let hi = 0.9*va
meas tran t5 when v(ck)=$&ha rise=5
meas tran t20 when v(ck)=$&ha rise=20
meas tran tlo when v(ck)=$&lo rise=10
meas tran thi when v(ck)=$&hi rise=10
let f_vco_max_mhz = 15/(t20 - t5)/1e6
let t_edge = (thi - tlo)/0.8
let f_test_mhz = 1.5*f_vco_max_mhz
let frates[0] = f_test_mhz*1e6
let frates[1] = 10e6

* runs 2 and 3: the divider alone at f_test and at 10 MHz, the VCO stopped
* Each window starts a quarter CK period after a DIV rise and spans 2 x 16 CK periods, so it holds
* exactly 16 DIV rises and 32 CK rises when the divider divides by two.
alter vhold dc = 0
while k lt 2
  let per = 1/frates[k]
  let pw = per/2 - t_edge
  let tstep = per/200
  let tstop = 2n + per*(2*ncycles + 8)
  alter @vck[pulse] = [ 0 $&va 2n $&t_edge $&t_edge $&pw $&per ]
  tran $&tstep $&tstop
  meas tran t_div when v(divtest)=$&hd rise=3
  let t_from = t_div + per/4
  let t_to = t_from + 2*ncycles*per
  linearize v(cktest) v(divtest)
  let ckhigh = v(cktest) gt ha
  let divhigh = v(divtest) gt hd
  let n = length(time)
  let i = 1
  let nck = 0
  let ndiv = 0
  while i lt n
    if time[i] gt t_from
      if time[i] lt t_to
        if ckhigh[i] gt ckhigh[i-1]
          let nck = nck + 1
        end
        if divhigh[i] gt divhigh[i-1]
          let ndiv = ndiv + 1
        end
      end
    end
    let i = i + 1
  end
  let missing[k] = abs(ndiv - nck/2) + abs(nck - 2*ncycles)
  let rate = frates[k]
  echo "run at $&rate Hz: $&nck CK rises, $&ndiv DIV rises"
  let k = k + 1
end

let missing_edges = vecmax(missing)
let error_pct = missing_edges/ncycles*100
echo "f_vco_max_mhz = $&f_vco_max_mhz"
echo "f_test_mhz = $&f_test_mhz"
let ck_edge_ps = t_edge*1e12
echo "ck_edge_ps = $&ck_edge_ps"
echo "missing_edges = $&missing_edges"
echo "error_pct = $&error_pct"
.endc
.end
