* pfd_skew: UP against DN rise for coincident REF2X and DIV edges
.include cells/pfd.spice

.csparam vmid={vdd/2}

* rails
vddd vddd 0 {vdd}
vdda vdda 0 {vdda}

* REF2X and DIV from the doubler's and the divider's output inverters, both rising at 20 ns
vref refsrc 0 pulse({vdd} 0 20n 100p 100p 7.9n 16n)
rref refsrc refin 50
xrefp ref2x refin vddd vddd sg13_lv_pmos w=2u l=0.13u
xrefn ref2x refin 0 0 sg13_lv_nmos w=1u l=0.13u
vdiv divsrc 0 pulse({vdd} 0 20n 100p 100p 7.9n 16n)
rdiv divsrc divin 50
xdivp div divin vddd vddd sg13_lv_pmos w=2u l=0.13u
xdivn div divin 0 0 sg13_lv_nmos w=1u l=0.13u

* enable high, open held until 5 ns so that both flip-flops start from reset
ven ensrc 0 {vdd}
ren ensrc en 1k
vopen opensrc 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
ropen opensrc open 1k

xpfd ref2x div en open up dn vddd 0 pfd

* pump driver inputs on VDDA, as xua1/xua0 and xda1/xda0 in the cp
xuap up1 up vdda vdda sg13_lv_pmos w=1u l=0.13u
xuan up1 up 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdap dn1 dn vdda vdda sg13_lv_pmos w=1u l=0.13u
xdan dn1 dn 0 0 sg13_lv_nmos w=0.5u l=0.13u

.control
save v(up) v(dn)
tran 2p 100n

* cycles 2 to 5 after the first input edge
let skew = 0
let both = 0
let k = 1
while k le 4
  let tfrom = 20n + k*16n - 2n
  meas tran tu when v(up)=$&vmid rise=1 from=$&tfrom
  meas tran td when v(dn)=$&vmid rise=1 from=$&tfrom
  meas tran tuf when v(up)=$&vmid fall=1 from=$&tfrom
  meas tran tdf when v(dn)=$&vmid fall=1 from=$&tfrom
  let late = tu
  if td gt tu
    let late = td
  end
  let early = tuf
  if tdf lt tuf
    let early = tdf
  end
  let skew = skew + (tu - td)/4
  let both = both + (early - late)/4
  let k = k + 1
end
let skew_ps = abs(skew)*1e12
let reset_ps = both*1e12
echo "skew_ps = $&skew_ps"
echo "reset_ps = $&reset_ps"
.endc
.end
