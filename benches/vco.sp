* vco bench: CLKOUT frequency against a stepped VCTL, IBVCO from an idle pump
.include cells/vco.spice
.include cells/div2.spice
.include cells/cp.spice

* rails
Vdda VDDA 0 {vdda}
Vdd VDDD 0 {vdd}

* VCTL held at 0.35, 0.45, 0.55, 0.65 and 0.75 V in turn through the pin resistance
Vhold HOLD 0 pwl(0 0.35 250n 0.35 251n 0.45 320n 0.45 321n 0.55 390n 0.55 391n 0.65 460n 0.65 461n 0.75)
Rhold HOLD VCTL 100

* idle pump, its output on a 0.55 V source, supplies IBVCO from the bench current
Vidle IDLE 0 0
Ven EN 0 {vdd}
Vpump PUMP 0 0.55
Ibias IBIAS 0 10u
xcp IDLE IDLE EN IBIAS IBVCO PUMP VDDA 0 cp

* oscillator with the divider and the output pad load
xvco VCTL IBVCO VDDA CK CLKOUT VDDA 0 vco
xdiv CK VDDD DIV VDDD 0 div2
Cdiv DIV 0 5f
Cout CLKOUT 0 50f

.save v(vdda) v(clkout)

.control
tran 50p 530n
linearize v(vdda) v(clkout)
let half = 0.5*v(vdda)[0]
let high = v(clkout) gt half
let step = time[1] - time[0]

* rising edges in each hold window, 20 ns after its step
compose level values 0.35 0.45 0.55 0.65 0.75
compose start values 50n 270n 340n 410n 480n
compose stop values 250n 320n 390n 460n 530n
* A window with fewer than three edges reads 0 MHz, which means under about 10 MHz.
let freq = vector(5)*0
let k = 0
while k lt 5
  let i = floor(start[k]/step)
  let iend = floor(stop[k]/step) - 1
  let count = 0
  let first = 0
  let last = 0
  while i lt iend
    if high[i+1] gt high[i]
      if count eq 0
        let first = time[i+1]
      end
      let last = time[i+1]
      let count = count + 1
    end
    let i = i + 1
  end
  if count gt 2
    let freq[k] = (count - 1)/(last - first)/1e6
  end
  let k = k + 1
end

* gain and lock voltage on the segment that holds 125 MHz
let seg = 3
let k = 3
while k gt 0
  if freq[k] gt 125
    let seg = k - 1
  end
  let k = k - 1
end
let f_low_mhz = freq[0]
let f_high_mhz = freq[4]
let kvco_mhz_per_v = (freq[seg+1] - freq[seg])/(level[seg+1] - level[seg])
let v_lock = 0
if kvco_mhz_per_v gt 1
  let v_lock = level[seg] + (125 - freq[seg])/kvco_mhz_per_v
end
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "v_lock = $&v_lock"
.endc
.end
