# thistle-lock datasheet

thistle-lock is a charge-pump PLL on IHP SG13G2 that multiplies a 31.25 MHz reference by four to give the
125 MHz pixel-readout clock of an image sensor. An XOR doubler turns every reference edge into a rising
edge, so the PFD compares at 62.5 MHz against the VCO divided by two. The loop crosses over at about
6 MHz with about 44 degrees of phase margin at typical (hand calculation with the PFD's half-period
sampling delay), and locks from a discharged filter in about 1.1 us. The doubler, PFD and divider sit on
the digital rail VDDD, and the pump, VCO and test gate on the analog rail VDDA. A test sequencer
(rtl/tm_seq.sv) lets a production tester open the loop, force the control voltage and count the VCO.

## Pins

| Pin | Direction | Rail | Function |
|---|---|---|---|
| REF | in | VDDD | 31.25 MHz reference, 50% duty |
| EN | in | VDDD | High runs the PLL. Low holds the PFD in reset, discharges the filter and resets the sequencer |
| OPEN | in | VDDD | High holds the PFD in reset (loop open), driven by the sequencer |
| TG_ON | in | VDDD | High connects VCTL_PIN to VCTL, driven by the sequencer |
| VCTL_PIN | analog | VDDA | Tester access to the control voltage |
| IBIAS | bias | VDDA | 10 uA drawn out of the pin by the outside bias (the pin sits one PMOS VSG below VDDA) |
| REFBUF | out | VDDD | Buffered reference, clocks the sequencer |
| DIV | out | VDDD | VCO divided by two, to the sequencer |
| CLKOUT | out | VDDA | 125 MHz output, specified into 50 fF |
| VDDD, VDDA | supply | | 1.08 to 1.32 V each, independently |
| VSS | ground | | |

The sequencer adds these pins:

| Pin | Direction | Function |
|---|---|---|
| TM_EN | in | Each rise starts one measurement, latches TM_HI and clears COUNT, DONE and PASS. A fall ends test mode and clears DONE and PASS |
| TM_HI | in | Low: the tester forces 0.35 V. High: the tester forces 0.75 V |
| COUNT[7:0] | out | DIV rising edges over 32 reference cycles, saturating at 255 |
| DONE | out | The count is complete and COUNT and PASS are valid |
| PASS | out | COUNT at most 51 with TM_HI low (100 MHz), at least 77 with TM_HI high (150 MHz) |

## Modes

| Mode | EN | TM_EN | What happens |
|---|---|---|---|
| Off | 0 | x | PFD reset, VCTL discharged, sequencer reset, test gate off |
| Locking | 1 | 0 | The loop closes from VCTL = 0. DIV has no edges until the VCO starts, so the pump charges at full current |
| Test | 1 | 1 | OPEN and TG_ON rise 2 to 3 reference cycles after TM_EN. The sequencer waits 32 reference cycles for VCTL to settle, counts DIV over the next 32 (64 counts at 125 MHz) and raises DONE |

Leaving test mode drops OPEN and TG_ON together, and the loop relocks from the forced voltage. EN low at
any time returns to Off within one reference cycle.

### Tester procedure

1. Hold EN high and let the loop lock (2 us is enough at every corner).
2. Force 0.35 V on VCTL_PIN, hold TM_HI low and raise TM_EN. Wait for DONE (about 71 reference cycles,
   2.3 us). PASS high means the VCO runs at most 100 MHz at 0.35 V.
3. Drop TM_EN. DONE and PASS clear.
4. Force 0.75 V, raise TM_HI, raise TM_EN again and wait for DONE. PASS high means at least 150 MHz at
   0.75 V.
5. Drop TM_EN and release VCTL_PIN. The loop relocks from 0.75 V.

A part is good when both measurements pass. COUNT gives the frequency as COUNT / 1.024 us x 2.

## Electrical characteristics

Min, typ and max are over the three sign-off corners: typ (tt, 1.2 V, 25 C), slow (ss, 1.08 V, -20 C,
wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives), with VDDD and VDDA equal. The Crossings column
gives the range over the eight corners of `make crossings` (doc/crossings.md), which split the rails and
put the passives against the transistors. Source: "extraction" means the doubler, PFD and pump extracted
from their layouts (capacitance only) and the filter, VCO, divider and test gate on their schematics with
estimated wire loads.

| Parameter | Condition | Min | Typ | Max | Crossings | Unit | Source |
|---|---|---|---|---|---|---|---|
| Output frequency | locked, REF 31.25 MHz | | 125.0 | | | MHz | |
| Output frequency error | mean over 0.5 us after lock | 0.025 | 0.028 | 0.029 | 0.024 to 0.029 | % | extraction |
| Lock time | from EN, filter discharged, to 1% and 150 ps | 925 | 1069 | 1269 | 765 to 1453 | ns | extraction |
| TIE p-p | 0.5 us after lock, 20 mV 25 MHz ripple on VDDD | 129.6 | 143.4 | 147.8 | 128.0 to 144.2 | ps | extraction |
| TIE p-p of the settled phase | last 0.5 us of the run, same ripple | 4.4 | 4.4 | 7.5 | 2.9 to 9.5 | ps | extraction |
| VCO frequency | VCTL 0.35 V | 16.4 | 16.4 | 30.3 | under 10 to 82.4 | MHz | schematic VCO |
| VCO frequency | VCTL 0.75 V | 253.7 | 298.5 | 298.5 | 180.0 to 373.8 | MHz | schematic VCO |
| VCO gain | at 125 MHz | 586 | 735 | 735 | 582 to 839 | MHz/V | schematic VCO |
| Lock voltage | | 0.510 | 0.510 | 0.541 | 0.420 to 0.656 | V | schematic VCO |
| Static phase offset | worst of VCTL 0.35, 0.55, 0.75 V | 17.5 | 17.5 | 24.2 | 16.3 to 42.2 | ps | extraction |
| Static phase offset | 20 mismatch samples at typ, worst | | 48.9 | | | ps | extraction |
| PFD reset pulse | both outputs high, VCTL 0.55 V | 171 | 234 | 354 | 189 to 354 | ps | extraction |
| Test-mode count error | VCTL_PIN 0.5 V, against the VCO period | 0.13 | 0.13 | 0.50 | not run | counts | extraction, sequencer by d_cosim |
| Power | locked, both rails and IBIAS | 0.179 | 0.228 | 0.304 | not run | mW | extraction |
| REF to CLKOUT delay | locked | 2441 | 2530 | 2600 | not run | ps | extraction |

Min and max are the least and the greatest of the three corners, so a figure whose typical is the least
of the three shows the same value twice. The lock time, TIE, frequency error and power come from the pll
bench, the VCO figures from the vco bench, the offsets and the reset pulse from the spo bench, and the
count error from the testmode bench, all of the whole sign-off run described under Runs. The PFD's reset
pulse at slow is over the 300 ps that the plan aimed for (doc/failures/pfd-reset_spread.md). No row reads
it, and the static offset stays under 25 ps there. At two crossings the lock voltage leaves the plan's
0.43 to 0.63 V window, but every lock and TIE row was met there.

TIE here is settling residue. The TIE window opens at the lock instant, when the phase has just come
within 150 ps of its settled value, and the phase then relaxes on a tail of about 100 ns
(doc/loop_settling.md). The deterministic parts of the settled phase are small: 0.8 to 2.6 ps at 25 MHz
(ripple), 0.9 to 3.1 ps at 31.25 MHz (doubled-edge spacing) and under 0.9 ps at 62.5 MHz (reference
feedthrough). Devices are silent in transient, so these figures hold no random jitter.

![Locking at the typical corner, transistors and loop model](lock_typ.png)

![f(VCTL) at the three corners](vco_corners.png)

![Static phase offset against VCTL at the three corners](spo_vctl.png)

The lock plot is the pll bench at typ from the whole sign-off run, with the loop model's phase error of
the same run drawn over it (doc/plot_lock.py). The f(VCTL) curves are the model bench's VCO tables at the
three corners: CLKOUT with VCTL held through 100 Ohm, the divider and the 50 fF pad load attached, and
IBVCO from the extracted pump (doc/plot_curves.py). The offset curves come from the model bench's pump
table: the skew of DIV against REF2X at which one comparison leaves no net charge on the held VCTL. They
agree with the spo bench's three points within 7.3 ps (29.2 against 21.9 ps at 0.75 V and slow). Below
0.2 V the down source leaves saturation and the offset reaches about -500 ps, which the plot leaves out.

## Loop model

model/ holds a real-number SystemVerilog model of the loop, run in Icarus. Each block is one module
that reads like its equations:

| Module | What it does | Parameters from |
|---|---|---|
| doubler | A pulse at each REF edge after the rise or fall path's delay | pump deck: REF to REF2X, both paths, pulse width |
| pfd | Two set-only flip-flops, cleared T_RST after both are set; edges during the reset are lost | pump deck: REF2X to UP, UP and DN overlap |
| cp | Up and down currents against VCTL from a table, and the charge a comparison leaves at zero skew | pump deck: net charge per comparison at -2, 0 and +2 ns skew, at eight held VCTL values |
| lpf | R1, C1, C2 updated exactly for a constant current between events | filter deck: admittance of the VCTL node at 10 kHz and 100 MHz |
| vco | Phase integrator on the f(VCTL) table behind the V-to-I's first-order lag | VCO deck: held VCTL levels, then a 50 mV step |
| div2 | Toggle after each rising CK | VCO deck: CK to DIV |

The model bench (`python3 -m measure.model_bench`, a command bench in signoff/thistle_lock.toml) writes
the three decks from the corner's header and the netlist that signoff hands it, so the drawn core is
simulated extracted. Each deck loads the blocks as the PLL does: the doubler drives the PFD, the divider
drives the PFD's DIV input, and the pump works into VCTL with the top level's wire estimates. The bench
then runs the model on the pll bench's case (the same reference, EN at 50 ns, filter discharged, run to
4 us) and measures it with the same measure/pll.py.

| Figure | typ | slow | fast |
|---|---|---|---|
| Lock time, model | 1042 ns | 1242 ns | 882 ns |
| Lock time, transistors (pll bench) | 1069 ns | 1269 ns | 925 ns |
| Difference | 2.5% | 2.1% | 4.6% |
| Acquisition (first 4-cycle frequency within 1%) and settling, model | 875 + 167 ns | 711 + 531 ns | 803 + 80 ns |
| Residue at lock and TIE p-p, model (no ripple) | 147.5 / 146.8 ps | 141.6 / 139.4 ps | 148.7 / 149.8 ps |
| Up and down current at 0.55 V | 44.2 / 43.7 uA | 42.0 / 42.2 uA | 46.2 / 45.3 uA |
| Up against down, worst over 0.35 to 0.75 V | 3.0% | 7.0% | 3.5% |
| VCO gain and lock voltage | 745 MHz/V, 0.510 V | 581 MHz/V, 0.515 V | 652 MHz/V, 0.541 V |
| V-to-I time constant | 3.3 ns | 3.1 ns | 3.3 ns |
| R1, C1, C2 with the node's loads | 2.58 k, 49.1 p, 3.12 pF | 2.83 k, 54.0 p, 3.42 pF | 2.36 k, 44.2 p, 2.84 pF |

The specification holds the model to within 15% of the transistors at typical, and it is within 2.5%
(model_lock_error_pct = 2.47). At slow the up current falls to 39.8 uA at 0.75 V, because VDDA at
1.08 V leaves the PMOS source, switch and cascode about 0.33 V. That is where the 7.0% comes from.

### Sweeps

The same bench moves Icp and Kvco by 5% either way around the extracted values (DR-3). Kvco is scaled
about 125 MHz, so the lock voltage stays where it is.

| Lock time, model | typ | slow | fast |
|---|---|---|---|
| Extracted values | 1042 ns | 1242 ns | 882 ns |
| Icp -5% / +5% | 1082 / 1026 ns | 1290 / 1226 ns | 922 / 858 ns |
| Kvco -5% / +5% | 1050 / 1026 ns | 1242 / 1258 ns | 890 / 890 ns |
| Spread of the five | 5.4% | 5.2% | 7.3% |

The lock time moves by at most 7.3% over the five cases, so the typical point sits on a plateau and a
model a few percent off in loop gain still agrees within 15%. The plan's behavioural loop had moved by
17 to 18% for the same change.

Reference steps are applied at 3 us, well after lock, and settling is timed with the lock criterion
against the new reference.

| Step, model | typ | slow | fast |
|---|---|---|---|
| Phase +1 ns / -1 ns, settling | 125 / 131 ns | 149 / 147 ns | 157 / 163 ns |
| Frequency +0.5% / -0.5%, largest phase excursion | 119 / 121 ps | 142 / 144 ps | 130 / 131 ps |

A 0.5% frequency step never takes the phase outside the 150 ps band, so its settling time is the first
output edge after the step (4 ns).

### Without the doubler

The same loop with the PFD on REF itself (31.25 MHz) and a divider of four, with the same pump and
filter, locks in 1010 ns at typ, 1225 ns at slow and 1082 ns at fast, against 1042, 1242 and 882 ns with
the doubler. At typ and fast it reaches the 1% band sooner (577 and 659 ns against 875 and 803 ns) and then settles
more slowly (433 and 423 ns against 167 and 80 ns). At slow it reaches the band later (1009 ns against
711 ns) and settles sooner, and the two lock times agree within 2%. So with this filter the doubler
gives a faster final approach but not a shorter lock at typ. We read this as the slew of VCTL at the
pump's average current setting most of the lock time, which the doubler does not change. The model
runs were not repeated on transistors, and a filter sized for the doubled loop's wider bandwidth would
be an architecture change with its own review.

## Mode change

`make mode-change` (signoff/runs/mode_change.toml, benches/mode_change.sp) runs the whole circuit at typ
with the core extracted and the sequencer through d_cosim: lock from EN at 50 ns, TM_EN high from 1.6 to
4.0 us with TM_HI high and 0.75 V forced through 50 Ohm, then TM_EN low and the relock. It ended in
SIGNOFF PASS (both of its own rows met) in 22 minutes on one thread.

| Figure | Value |
|---|---|
| Lock time from EN (no ripple) | 1053 ns |
| DONE after TM_EN's rise | 2260 ns |
| COUNT, expected from the DIV period | 153, 153.10 |
| PASS | 1 |
| Relock time after TM_EN's fall, from 0.75 V | 846 ns |
| Residue at relock, TIE p-p after relock | -142.2 ps, 144.4 ps |

The relock comes from above, so the residue is negative, and it takes less time than the first lock
because VCTL starts 0.24 V from its lock voltage instead of 0.51 V.

## Test sequencer

| Check | Result | Source |
|---|---|---|
| Self-checking bench (tb/tm_seq_tb.sv) | 0 failures in 294 checks | Icarus, RTL with the model's VCO and divider |
| Reset test (tb/tm_seq_reset_tb.sv) | 0 output bits unknown after reset | Icarus, RTL |
| Routing and antenna violations | 0 | stock OpenROAD flow (flow/run.py) |
| Setup / hold slack, slow Liberty (1.08 V, 125 C), 5% derate | 1.326 / 0.268 ns | OpenSTA on the routed block |
| Setup / hold slack, fast Liberty (1.32 V, -40 C), 5% derate | 2.314 / 0.114 ns | OpenSTA on the routed block |

The bench forces VCTL by inverting the typical VCO table, so that DIV gives exactly the count it wants:
51 and 52 with TM_HI low, 76 and 77 with TM_HI high, more than 255 (saturation), and none at all. It runs
two measurements with TM_EN pulsed between them, drops TM_EN in the settle time and in the count window,
changes TM_HI while counting, and pulls EN low in the middle. clk_div is timed at 3.0 ns, which is the
VCO's highest divided rate (506 MHz / 2 at VCTL = VDDA at fast, schematic) with 30% margin. The two
clocks are asynchronous and meet only in two-flop synchronisers, and each crossing is held to one
clk_div period. The kit has no fast Liberty at -55 C for its standard cells, so the fast corner is the
platform's own at -40 C. The flow extracts one nominal RC, which both corners use.

## Layout

| Block | Area | Wiring | Own row (typ / slow / fast) |
|---|---|---|---|
| doubler | 412 um2 | 45 fF | rise and fall path skew 3.4 / 7.1 / 11.1 ps, 11.9 ps worst of 20 samples |
| pfd | 311 um2 | 34 fF | UP and DN skew 2.5 / 5.5 / 1.0 ps |
| cp | 3549 um2 | 113 fF | up and down mismatch 2.4 / 2.9 / 3.4 % |

Each block has a configuration of its own (signoff/doubler.toml, pfd.toml, cp.toml) that ends in SIGNOFF
PASS with zero DRC errors, an LVS match and its row met. Every block has its substrate ties within
12.3 um of any N+ area (layout/rules.py). The pump's four 0.5 pF bias capacitors take most of its area.

![The drawn core: doubler, PFD and charge pump](layout_core.png)

## Blocks

| Block | Design |
|---|---|
| doubler | Input buffer, true copy through an inverter and complement through a pass gate of the same delay, five long-channel inverters for the 1 ns pulse, and an AOI22 whose pull-up is drawn twice with the pairs swapped, so REF rise and fall see the same gate |
| pfd | Two TSPC flip-flops with D high and a NAND reset through an rppd and cmim delay, so the reset pulse spreads less over the corners |
| cp | 40 uA up and down, each switch between its source and its cascode. Both inputs cross into identical VDDA chains; UPB comes from one more inverter and DN from a pass gate of the same delay. Biases from the 10 uA bench current, with 0.5 pF of cmim on each bias gate |
| lpf | R1 2.6 kOhm rppd in series with C1 49 pF (eight cmim units), and C2 3 pF cmim |
| vco | Seven current-starved inverters. The ring current is I0 + I(VCTL) - I(VREF), where VREF is IBVCO through 55 kOhm of rppd and both V-to-I devices sit on 15.6 kOhm, so the thresholds cancel and the offset follows the resistors. The ring runs at 1.16 times the summing current |
| div2 | TSPC toggle flip-flop behind two VDDD inverters that restore the clock swing across the rail split |
| tgate | T-switch of two transmission gates with the middle node held at VDDA/2 while off (under 0.6 nA of leakage at fast) |

## Runs

| Run | What it gave |
|---|---|
| `signoff run signoff/thistle_lock.toml` on the files of commit ccaef50, 8 cores | SIGNOFF PASS: every row and the goal met, three planted faults caught. Source of the electrical table, the loop model tables, the sequencer table and the three curve plots |
| `bash .ci/run` in a fresh clone of commit fe79b5e, empty HOME | exit 0 in 22.9 minutes on 8 cores, every configuration SIGNOFF PASS, every figure as in the run above |
| `make mode-change` on the same files as the first run | SIGNOFF PASS, the mode-change table |
| `make crossings` on the files of commit 6287fdc | SIGNOFF PASS, the Crossings column (doc/crossings.md) |
| `make layout` on the files of commit f15edf0 | the three block configurations SIGNOFF PASS, the layout table |
