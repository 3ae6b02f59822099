* doubler_skew: REF rise and REF fall path delays of the reference doubler
.include cells/doubler.spice

.csparam vmid={vdd/2}

* rail
vddd vddd 0 {vdd}

* reference pin through 50 Ohm, 31.25 MHz
vref refsrc 0 pulse(0 {vdd} 2n 100p 100p 15.9n 32n)
rref refsrc ref 50
xdbl ref ref2x refbuf vddd 0 doubler

* pfd clock input (xu2 and xu6 gates)
xlp vddd ref2x vddd vddd sg13_lv_pmos w=1u l=0.13u
xln 0 ref2x 0 0 sg13_lv_nmos w=1u l=0.13u

* sequencer clock input
xlbp refload refbuf vddd vddd sg13_lv_pmos w=1u l=0.13u
xlbn refload refbuf 0 0 sg13_lv_nmos w=0.5u l=0.13u

.control
save v(ref) v(ref2x)
tran 10p 120n

* The first cycle is skipped; REF edges 2 to 4 each way are averaged.
let rsum = 0
let fsum = 0
let k = 2
while k < 5
  meas tran tr when v(ref)=$&vmid rise=$&k
  meas tran tx when v(ref2x)=$&vmid rise=1 from=$&tr
  let rsum = rsum + tx - tr
  meas tran tf when v(ref)=$&vmid fall=$&k
  meas tran ty when v(ref2x)=$&vmid rise=1 from=$&tf
  let fsum = fsum + ty - tf
  let k = k + 1
end

* figures
let rise = rsum/3*1e12
let fall = fsum/3*1e12
let skew = abs(rise - fall)
echo "rise_delay_ps = $&rise"
echo "fall_delay_ps = $&fall"
echo "skew_ps = $&skew"
.endc
.end
