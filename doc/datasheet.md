# thistle-lock datasheet

thistle-lock is a charge-pump PLL that multiplies a 31.25 MHz reference by four to give a 125 MHz clock on
IHP SG13G2. An XOR doubler turns every reference edge into a rising edge, so the PFD compares at 62.5 MHz
against the VCO divided by two. The loop crosses over at about 6 MHz with about 44 degrees of phase margin at
typical (hand calculation with the PFD's half-period sampling delay), which is what keeps the lock time
near 1 us. The doubler, PFD and divider sit on the digital rail VDDD and the pump, VCO and test gate on
the analog rail VDDA.

## Pins

| Pin | Direction | Rail | Function |
|---|---|---|---|
| REF | in | VDDD | 31.25 MHz reference, 50% duty |
| EN | in | VDDD | High runs the PLL. Low holds the PFD in reset and discharges the filter |
| OPEN | in | VDDD | High holds the PFD in reset (loop open), driven by the test sequencer |
| TG_ON | in | VDDD | High connects VCTL_PIN to VCTL, driven by the test sequencer |
| VCTL_PIN | analog | VDDA | Tester access to the control voltage |
| IBIAS | bias | VDDA | 10 uA drawn out of the pin by the outside bias (the pin sits one PMOS VSG below VDDA) |
| REFBUF | out | VDDD | Buffered reference, clocks the sequencer |
| DIV | out | VDDD | VCO divided by two, to the sequencer |
| CLKOUT | out | VDDA | 125 MHz output, specified into 50 fF |
| VDDD, VDDA | supply | | 1.08 to 1.32 V each, independently |
| VSS | ground | | |

The sequencer (rtl/tm_seq.sv) adds TM_EN and TM_HI as inputs and COUNT[7:0], DONE and PASS as outputs.

## Modes

| Mode | EN | TM_EN | What happens |
|---|---|---|---|
| Off | 0 | x | PFD reset, VCTL discharged, sequencer reset, test gate off |
| Locking | 1 | 0 | The loop closes from VCTL = 0. DIV has no edges until the VCO starts, so the pump charges at full current |
| Test | 1 | 1 | OPEN and TG_ON rise 2 to 3 reference cycles after TM_EN. The sequencer waits 32 reference cycles, counts DIV over the next 32 (64 counts at 125 MHz) and raises DONE |

A tester checks the VCO range in two measurements. It forces 0.35 V with TM_HI low, raises TM_EN and waits
for DONE, where PASS means a count of at most 51 (100 MHz). It then drops TM_EN, forces 0.75 V with TM_HI
high, raises TM_EN again and waits for DONE to fall and rise, where PASS means a count of at least 77
(150 MHz). Each rise of TM_EN latches TM_HI and clears COUNT, DONE and PASS, and DONE and PASS also clear
when TM_EN falls, so a stale result is never read. The counter saturates at 255.

## Performance

Figures from the whole sign-off run that `bash .ci/run` made in a fresh clone of commit de094ee, with
the doubler, PFD and pump extracted from their layouts and the other blocks on their schematics. The README's
results table holds every row with its limit, and doc/crossings.md the crossings.

| Figure | typ | slow | fast |
|---|---|---|---|
| Lock time from EN, filter discharged | 1069 ns | 1269 ns | 925 ns |
| TIE p-p over the 0.5 us after lock (20 mV ripple on VDDD) | 143.4 ps | 147.8 ps | 129.6 ps |
| TIE p-p of the settled phase (last 0.5 us) | 4.4 ps | 7.5 ps | 4.4 ps |
| VCO at VCTL 0.35 / 0.75 V | 16.4 / 298.5 MHz | 30.3 / 253.7 MHz | 20.3 / 274.3 MHz |
| VCO gain, lock voltage | 735 MHz/V, 0.510 V | 586 MHz/V, 0.515 V | 625 MHz/V, 0.541 V |
| Static phase offset at 0.35 / 0.55 / 0.75 V | -9.4 / 5.7 / 17.5 ps | -9.7 / 4.7 / 21.9 ps | -6.9 / 12.5 / 24.2 ps |
| PFD reset pulse (both outputs high) | 234 ps | 354 ps | 171 ps |
| Test-mode count at VCTL_PIN 0.5 V (expected) | 60 (60.13) | 59 (59.50) | 50 (50.38) |
| Power, locked, both rails | 0.228 mW | 0.179 mW | 0.304 mW |
| Reference pin to CLKOUT delay | 2530 ps | 2600 ps | 2441 ps |

Over 20 mismatch samples at typical the worst static phase offset was 48.9 ps. The 10 uA bias current is
drawn from VDDA through the pump's PMOS diode, so the power above includes it. The PFD's reset pulse at
slow is over the 300 ps that the plan aimed for, with the wiring of the drawn PFD adding about 40 ps.

## Layout

| Block | Area | Wiring | Own row (typ / slow / fast) |
|---|---|---|---|
| doubler | 412 um2 | 45 fF | rise and fall path skew 3.4 / 7.1 / 11.1 ps, 11.9 ps worst of 20 samples |
| pfd | 311 um2 | 34 fF | UP and DN skew 2.5 / 5.5 / 1.0 ps |
| cp | 3549 um2 | 113 fF | up and down mismatch 2.4 / 2.9 / 3.4 % |

Figures from `make layout` on the files of commit f15edf0, each block extracted (capacitance only).
Every block has its substrate ties within 12.3 um of any N+ area. The pump's four 0.5 pF bias capacitors
take most of its area.

## Blocks

| Block | Design |
|---|---|
| doubler | Input buffer, true copy through an inverter and complement through a pass gate of the same delay, five long-channel inverters for the 1 ns pulse, and an AOI22 whose pull-up is drawn twice with the pairs swapped, so REF rise and fall see the same gate. Rise and fall paths match within 3.4 ps at typical and 11.1 ps at the corners, extracted |
| pfd | Two TSPC flip-flops with D high and a NAND reset through an rppd and cmim delay, so the reset pulse spreads less over the corners (171 to 354 ps, extracted) |
| cp | 40 uA up and down, each switch between its source and its cascode. Both inputs cross into identical VDDA chains; UPB comes from one more inverter and DN from a pass gate of the same delay. Biases from the 10 uA bench current, with 0.5 pF of cmim on each bias gate |
| lpf | R1 2.6 kOhm rppd in series with C1 49 pF (eight cmim units), and C2 3 pF cmim |
| vco | Seven current-starved inverters. The ring current is I0 + I(VCTL) - I(VREF), where VREF is IBVCO through 55 kOhm of rppd and both V-to-I devices sit on 15.6 kOhm, so the thresholds cancel and the offset follows the resistors. The ring runs at 1.16 times the summing current |
| div2 | TSPC toggle flip-flop behind two VDDD inverters that restore the clock swing across the rail split |
| tgate | T-switch of two transmission gates with the middle node held at VDDA/2 while off (under 0.6 nA of leakage at fast) |
