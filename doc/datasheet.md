# thistle-lock datasheet

thistle-lock is a charge-pump PLL on IHP SG13G2 that multiplies a 31.25 MHz reference by four to give the
125 MHz pixel-readout clock of an image sensor. An XOR doubler turns every reference edge into a rising
edge, so the PFD compares at 62.5 MHz against the VCO divided by two. The loop crosses over at about
6 MHz with about 44 degrees of phase margin at typical (hand calculation with the PFD's half-period
sampling delay). With FASTLOCK high it precharges the loop filter at every rise of EN and locks in
445 ns at typical (685 ns at the slow corner) at the two enable instants that CI runs, where its TIE
meets 150 ps by a few ps; at some other enable instants the TIE fails 150 ps (Fast lock). With
FASTLOCK low it closes from a discharged filter in about 1.1 us. The doubler, PFD and divider sit on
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
| PRE | in | VDDD | High requests the precharge of the filter, driven by the fast-lock controller |
| PRE_DONE | out | VDDD | High once the precharge has reached V_PRE and its charge switch is off, to the controller |
| VDDD, VDDA | supply | | 1.08 to 1.32 V each, independently |
| VSS | ground | | |

The logic (rtl/thistle_logic.sv: the sequencer and the fast-lock controller) adds these pins:

| Pin | Direction | Function |
|---|---|---|
| FASTLOCK | in | High: every rise of EN precharges the filter before the loop closes. Low: version 1's loop, which closes from a discharged filter. Taken while EN is low and held from EN's rise |
| TM_EN | in | Each rise starts one measurement, latches TM_HI and clears COUNT, DONE and PASS. A fall ends test mode and clears DONE and PASS |
| TM_HI | in | Low: the tester forces 0.35 V. High: the tester forces 0.75 V |
| COUNT[7:0] | out | DIV rising edges over 32 reference cycles, saturating at 255 |
| DONE | out | The count is complete and COUNT and PASS are valid |
| PASS | out | COUNT at most 51 with TM_HI low (100 MHz), at least 77 with TM_HI high (150 MHz) |
| ARM | out | Low while EN is low and while the precharge runs, high once it has ended (at once with FASTLOCK low). For the aligned start's retimer, which the top level does not have yet |

## Modes

| Mode | EN | TM_EN | What happens |
|---|---|---|---|
| Off | 0 | x | PFD reset, VCTL discharged, sequencer reset, test gate off |
| Locking, FASTLOCK high | 1 | 0 | The controller raises PRE and holds the PFD reset. The precharge block charges the filter's C1 node to V_PRE, a replica of the VCO's offset (about 0.85 of 125 MHz at typ), and raises PRE_DONE, which releases the PFD at once. The controller drops PRE three REFBUF edges later. The loop closes from there |
| Locking, FASTLOCK low | 1 | 0 | The loop closes from VCTL = 0. DIV has no edges until the VCO starts, so the pump charges at full current |
| Test | 1 | 1 | OPEN and TG_ON rise 2 to 3 reference cycles after TM_EN. The sequencer waits 32 reference cycles for VCTL to settle, counts DIV over the next 32 (64 counts at 125 MHz) and raises DONE |

Leaving test mode drops OPEN and TG_ON together, and the loop relocks from the forced voltage, with the
precharge off whatever FASTLOCK is: the aid runs only at a rise of EN. TM_EN high during the precharge
ends it at once. If PRE_DONE never comes, the controller ends the aid 12 reference cycles after EN's
synchronised rise and releases the PFD one cycle later. EN low at any time returns to Off within one
reference cycle, and clears PRE at once.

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
put the passives against the transistors. The Crossings column is of the circuit of commit 1486f9b, before the
precharge's new current and the VCO's run gate, except the precharge rows, which were rerun. Source: "extraction" means the doubler, PFD and pump extracted
from their layouts (capacitance only) and the filter, VCO, divider and test gate on their schematics with
estimated wire loads.

| Parameter | Condition | Min | Typ | Max | Crossings | Unit | Source |
|---|---|---|---|---|---|---|---|
| Output frequency | locked, REF 31.25 MHz | | 125.0 | | | MHz | |
| Output frequency error | mean over 0.5 us after lock | 0.026 | 0.028 | 0.028 | 0.020 to 0.028 | % | extraction |
| Lock time, FASTLOCK high | from EN, to 1% and 150 ps, EN at 50 ns and 66 ns | 428.5 | 444.6 | 684.6 | 341 to 797 | ns | extraction |
| Lock time, FASTLOCK low | from EN, filter discharged | | 1053 | | not run | ns | extraction, `make sim FASTLOCK=0` at typ only, commit c4ad6af |
| TIE p-p, FASTLOCK high | 0.5 us after lock, 20 mV 25 MHz ripple on VDDD, EN at 50 ns and 66 ns | 129.2 | 141.4 | 141.4 | 116.9 to 144.2 | ps | extraction |
| Phase moved in the output period before lock (v) | FASTLOCK high, EN at 50 ns and 66 ns | 20.4 | 25.5 | 28.8 | 19.2 to 68.5 | ps | extraction |
| TIE p-p of the settled phase | last 0.5 us of the run, same ripple | 4.4 | 4.5 | 8.4 | 4.5 to 10.0 | ps | extraction |
| VCO frequency | VCTL 0.35 V | 17.6 | 17.6 | 31.7 | under 10 to 82.4 | MHz | schematic VCO |
| VCO frequency | VCTL 0.75 V | 240.7 | 295.8 | 295.8 | 180.0 to 373.8 | MHz | schematic VCO |
| VCO gain | at 125 MHz | 551 | 744 | 744 | 582 to 839 | MHz/V | schematic VCO |
| Lock voltage | | 0.502 | 0.502 | 0.534 | 0.420 to 0.655 | V | schematic VCO |
| VCO once precharged | VCTL settled after DONE | 90.7 | 105.4 | 105.4 | 83.4 to 116.4 | MHz | schematic precharge and VCO, pump extracted |
| DONE after EN | precharge | 77.4 | 93.5 | 131.0 | not run | ns | same |
| Precharge idle current | VDDA, PRE low, EN high | 1.2 | 2.3 | 9.6 | 1.2 to 9.6 | nA | schematic precharge |
| Divider toggle | 1.5 times the VCO at VCTL = VDDA, no error | 436 | 628 | 754 | not run | MHz | schematic divider |
| Static phase offset | worst of VCTL 0.35, 0.55, 0.75 V | 17.3 | 17.3 | 24.2 | 16.2 to 42.2 | ps | extraction |
| Static phase offset | 20 mismatch samples at typ, worst | | 35.4 | | | ps | extraction |
| PFD reset pulse | both outputs high, VCTL 0.55 V | 171 | 234 | 355 | 189 to 354 | ps | extraction |
| Test-mode count error | VCTL_PIN 0.5 V, against the VCO period | 0.16 | 0.16 | 0.95 | not run | counts | extraction, logic by d_cosim |
| Power | locked, both rails and IBIAS | 0.180 | 0.228 | 0.306 | not run | mW | extraction |
| REF to CLKOUT delay | locked | 2391 | 2427 | 2476 | not run | ps | extraction |

Min and max are the least and the greatest of the three corners, so a figure whose typical is the least
of the three shows the same value twice. The lock time, TIE, frequency error and power come from the pll
bench, the VCO figures from the vco bench, the offsets and the reset pulse from the spo bench, the
precharge figures from the precharge bench, the divider from the div2 bench and the count error from the
testmode bench, all of the CI run described under Runs, except the FASTLOCK-low lock time. The PFD's
reset pulse at slow is over the 300 ps that the plan aimed for (doc/failures/pfd-reset_spread.md). No
row reads it, and the static offset stays under 25 ps there. At two crossings the lock voltage leaves
the plan's 0.43 to 0.63 V window, but every lock and TIE row was met there.

TIE here is settling residue. The TIE window opens at the lock instant, when the phase has just come
within 150 ps of its settled value, and the phase then relaxes on a tail of about 100 ns
(doc/loop_settling.md). The deterministic parts of the settled phase are small: 0.8 to 2.5 ps at 25 MHz
(ripple), 1.0 to 3.1 ps at 31.25 MHz (doubled-edge spacing) and under 1 ps at 62.5 MHz (reference
feedthrough). Devices are silent in transient, so these figures hold no random jitter.

![Locking at the typical corner, transistors and loop model](lock_typ.png)

![f(VCTL) at the three corners](vco_corners.png)

![Static phase offset against VCTL at the three corners](spo_vctl.png)

The lock plot is the pll bench at typ with FASTLOCK high (make compare-doubler's run on the files of
commit 1486f9b, the circuit of the CI run), with the loop model's phase error from the model bench on
commit 160fbd3 drawn over it (doc/plot_lock.py). VCTL rises on the precharge's ramp until DONE at
0.24 us, the first comparisons' UP pulses kick it up across R1, and the phase enters the 150 ps band at
0.39 us (dashed line). The f(VCTL) curves are the model bench's VCO tables at the
three corners: CLKOUT with VCTL held through 100 Ohm, the divider and the 50 fF pad load attached, and
IBVCO from the extracted pump (doc/plot_curves.py). The offset curves come from the model bench's pump
table: the skew of DIV against REF2X at which one comparison leaves no net charge on the held VCTL. They
agree with the spo bench's three points within 7.3 ps (29.2 against 21.9 ps at 0.75 V and slow). Below
0.2 V the down source leaves saturation and the offset reaches about -500 ps, which the plot leaves out.

## Fast lock

With FASTLOCK high, every rise of EN runs the precharge (Modes). The controller takes FASTLOCK at every
REFBUF edge while EN is low and holds it from EN's rise on, so a change of the pin during a lock has no
effect until the next rise of EN. The precharge block (cells/precharge.spice) charges the filter's C1
node from VDDA through a PMOS current source of 287 uA at typ (220 to 317 uA over the corners, 215 to
320 uA over the crossings), switched at VDDA, until a comparator finds VZ at V_PRE. The source copies a
diode that sits behind a replica of the switch, so the switch's drop does not starve it. V_PRE is
IBVCO into a resistor of the same rppd as the VCO's reference, so it follows the VCO's offset over the
corners. The block then latches its switch off and raises PRE_DONE, which releases the PFD at once.
The controller drops PRE three REFBUF edges later, or after its time-out, and the block then draws
under 10 nA. Its IBVCO copies take their gate from a node of their own, which is joined to IBVCO while
PRE is high and grounded after, so the turn-off no longer kicks the VCO's bias. The charge switch
never conducts with the pump's EN discharge (precharge_overlap, at EN's rise and at EN falling during
the charge).

| Figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Lock time, FASTLOCK high, EN at the bench's instant and 16 ns later | 444.6 / 444.6 ns | 684.6 / 684.6 ns | 428.5 / 428.5 ns | pll bench |
| tie_pp, the same two instants | 141.4 / 140.8 ps | 136.9 / 135.4 ps | 132.4 / 129.2 ps | pll bench |
| Lock, model: bench's EN instant / worst over 16 EN instants | 426.2 / 500.2 ns | 682.3 / 682.3 ns | 410.2 / 436.2 ns | model bench |
| tie_pp, model: worst over 16 EN instants | 147.9 ps | 147.9 ps | 149.5 ps | model bench |
| Charge current, and the VCO once precharged | 287 uA, 105.4 MHz | 220 uA, 94.4 MHz | 317 uA, 90.7 MHz | precharge bench |
| DONE after EN | 93.5 ns | 131.0 ns | 77.4 ns | precharge bench |
| VCO's VREF after PRE falls, precharge alone / pll bench with the pump's pulses | 0.21 / 1.19 mV | 0.40 / 0.48 mV | 0.11 / 0.58 mV | precharge bench, pll bench |

The figures at both instants hold there only: tie_pp sits a few ps under 150 ps because the phase
enters the band on the loop's slow tail, and at fast the edge before the lock edge lies 150.00 ps from
the settled phase. The specification's tie_pp therefore fails at some enable instants, at fast and at
the crossing hot_low among them.
The lock misses the project's 600 ns budget at slow. The precharge leaves the VCO at 0.76 to 0.84 of 125
MHz, and with 300 uA the charge takes 77 to 131 ns instead of 152 to 242 ns, but the longer
acquisition from the lower start takes most of that back, and the lock at typ is 444.6 ns against 341
ns before. doc/fast_lock.md holds the studies that chose the precharge over the gear, set V_PRE and
compared the means of an aligned start.

### Aligned start

The blocks of an aligned start are built and benched but not yet wired into the top level. The VCO's
stage 6 carries a run switch with a short start kick (input RUN_A), which holds the ring with CK low,
and the divider has a static reset (input RUN). In the top level both are tied to run. The retimer
(cells/retimer.spice) is meant to sit between the doubler and the PFD. Once the controller raises ARM
it releases the PFD on the next fall of REF2X_PFD, 13 to 14 ns ahead of the next REF2X edge, and the
ring and the divider on that edge. REF2X_PFD is REF2X through a replica of the path from that edge to
DIV. On the release bench (benches/release.sp, VCTL held at the lock voltage) DIV's first rise comes
18.5, 40.2 and 9.2 ps after its REF2X_PFD edge at typ, slow and fast, and 17.2, 32.7 and 9.2 ps after
a hold in which EN fell and rose again, and 5.7 to 34.3 ps (4.0 to 31.9 ps after the hold) over 20
mismatch samples at typ (`make release-mismatch` on commit 67a2535). The held ring draws 71, 59 and 90 uA against 100, 81 and 135
uA running. Its first DIV period is 405 ps short at typ and 688 ps short at fast (47 ps long at slow), and with
the VCO released 5 to 10% slow the phase still enters the band on the slow tail (150.03 ps of tie_pp
at typ with the aligned start in the top level, `make aligned`).

The trim block (cells/trim.spice) is built and benched but not wired in either. After each aligned
start it compares REF2X rise N+2 with DIV's third rise in a window of one REF2X period, with a detector
of its own, and steers about 275 uA into or out of VZ for the width of that pulse, enough to remove the
error that the pulse measures at typ's Kvco in one pass. Its pins are REF2X_PFD, DIV and EN_PFD from the
retimer's side, TRIM (high while the controller runs its passes), IBVCO and VZ.

| Trim figure | typ | slow | fast | Source |
|---|---|---|---|---|
| Share of the error one pass removes, DIV late / early | 1.000 / 1.005 | 0.635 / 0.613 | 1.035 / 1.074 | trim bench |
| Charge with the edges coincident | -0.63 fC | +3.80 fC | -1.49 fC | trim bench |
| Current into VZ with TRIM low | 0.013 nA | 0.002 nA | 0.31 nA | trim bench |
| VDDA current with TRIM high / low | 608 uA / 8.6 nA | 545 uA / 0.19 nA | 659 uA / 471 nA | trim bench |

At slow a pass removes only 0.61 to 0.64 of the error, because the block's current is a copy of the
pump's fixed bias while Kvco there is 25% lower. In the loop model, four passes as the controller would
run them keep tie_pp within 150 ps at every enable instant only if the held ring's first DIV period is
within about 50 ps of its steady one (doc/fast_lock.md, "Trim passes in the loop model"), so the trim,
the controller's passes and the aligned start join the top level together once the first period is.

The divider bench (benches/div2_toggle.sp) first runs the VCO with VCTL at VDDA to find its highest
frequency (438, 313 and 508 MHz at typ, slow and fast), then drives a second div2 from a pulse source
through 200 Ohm at 1.5 times that, and at 10 MHz. div2 divides without error at 657, 469 and 762 MHz,
so a VCO pushed to the top of its range by the aid does not stall the loop (R4).

## Loop model

model/ holds a real-number SystemVerilog model of the loop, run in Icarus. Each block is one module
that reads like its equations:

| Module | What it does | Parameters from |
|---|---|---|
| doubler | A pulse at each REF edge after the rise or fall path's delay | pump deck: REF to REF2X, both paths, pulse width |
| pfd | Two set-only flip-flops, cleared T_RST after both are set; edges during the reset are lost | pump deck: REF2X to UP, UP and DN overlap |
| cp | Up and down currents against VCTL from a table, and the charge a comparison leaves at zero skew | pump deck: net charge per comparison at -2, 0 and +2 ns skew, at eight held VCTL values |
| lpf | R1, C1, C2 updated exactly for a constant current between events | filter deck: admittance of the VCTL node at 10 kHz and 100 MHz |
| vco | Phase integrator on the f(VCTL) table behind the V-to-I's first-order lag; the ring stands still until VCTL first reaches V_RING_START | VCO deck: held VCTL levels, then a 50 mV step; precharge deck: the ring's first edge |
| div2 | Toggle after each rising CK, from the cell's power-up state | VCO deck: CK to DIV; precharge deck: which CK edge first raises DIV |
| precharge | I_PRE into the C1 node from T_START after EN until VZ reaches V_PRE, PFD released T_RELEASE later | precharge deck: the block with the pump, filter, VCO and divider attached |
| bias_kick | An offset on the VCO's input against the time since PRE fell (three REF edges after DONE) | precharge deck: the VCO's frequency at a steady VCTL after PRE falls |
| gear | Pump current times K and R1 over sqrt(K) until eight quiet comparisons (studied, not built) | none |

The model bench (`python3 -m measure.model_bench`, a command bench in signoff/thistle_lock.toml) writes
the decks from the corner's header and the netlist that signoff hands it, so the drawn core is
simulated extracted. Each deck loads the blocks as the PLL does: the doubler drives the PFD, the divider
drives the PFD's DIV input, and the pump works into VCTL with the top level's wire estimates. The bench
then runs the model on the pll bench's case (the same reference, EN at 50 ns, FASTLOCK high, run to
4 us) and measures it with the same measure/pll.py. The figures below are from `signoff sim
signoff/thistle_lock.toml model --corner CORNER` on the files of commit 160fbd3 (model, parameters from
the extracted core); the transistor lock times are from the CI run under Runs.

| Figure | typ | slow | fast |
|---|---|---|---|
| Lock time, model, FASTLOCK high | 378 ns | 730 ns | 490 ns |
| Lock time, transistors (pll bench), FASTLOCK high | 341 ns | 717 ns | 493 ns |
| Difference | 11.0% | 1.9% | 0.5% |
| Lock time, model, version 1 (FASTLOCK low) | 1018 ns | 1226 ns | 898 ns |
| Acquisition (first 4-cycle frequency within 1%) and settling, model, FASTLOCK high | 299 + 80 ns | 475 + 255 ns | 363 + 128 ns |
| Residue at lock and TIE p-p, model (no ripple) | 135.7 / 131.8 ps | 145.1 / 142.9 ps | 143.6 / 145.0 ps |
| Up and down current at 0.55 V | 44.2 / 43.7 uA | 42.0 / 42.2 uA | 46.2 / 45.3 uA |
| Up against down, worst over 0.35 to 0.75 V | 3.0% | 7.0% | 3.5% |
| VCO gain and lock voltage | 743 MHz/V, 0.510 V | 583 MHz/V, 0.515 V | 663 MHz/V, 0.541 V |
| V-to-I time constant | 3.2 ns | 3.1 ns | 3.3 ns |
| R1, C1, C2 with the node's loads | 2.58 k, 49.1 p, 3.12 pF | 2.83 k, 54.0 p, 3.42 pF | 2.36 k, 44.2 p, 2.84 pF |
| V_PRE, and the VCO's fraction of 125 MHz there | 0.486 V, 0.86 | 0.473 V, 0.80 | 0.492 V, 0.75 |
| Charge current, and DONE after EN | 138 uA, 191 ns | 117 uA, 242 ns | 158 uA, 152 ns |
| VCTL of the ring's first edge; DIV first rises on CK edge | 0.409 V; second | 0.370 V; second | 0.391 V; second |
| Phase margin with the PFD's sampling delay, version 1 | 44.2 deg | 47.4 deg | 46.5 deg |

The specification holds the model to within 15% of the transistors at typical, and it is within
11.0% (model_lock_error_pct). Version 1's loop agrees within 4.7% at typ (1018 against 1069 ns, `make
sim FASTLOCK=0`). The model first missed the aided lock by 62.7%, because it left out the ring's start
from standstill, the divider's power-up state and the bias kick that the precharge's turn-off leaves on
the VCO (doc/failures/model-aided_lock_phase.md, doc/fast_lock.md). At slow the up current falls to
39.8 uA at 0.75 V, because VDDA at 1.08 V leaves the PMOS source, switch and cascode about 0.33 V. That
is where the 7.0% comes from.

### Sweeps

The same bench moves Icp and Kvco by 5% either way around the extracted values (DR-3). Kvco is scaled
about 125 MHz, so the lock voltage stays where it is. With the precharge the lock at the pll bench's
instant did not move by more than 0.01 ns in any of the four runs at any corner (lock_gain_spread_pct
0.003% or less): the edge that enters the band stays the same output edge. Version 1's loop had moved
by 5.2 to 7.3% for the same change.

The bench also moves EN over one reference period (eight instants) and V_PRE by 20 mV either way, at
every corner (FL-1, FL-4):

| Model, FASTLOCK high | typ | slow | fast |
|---|---|---|---|
| Lock at the pll bench's instant | 378 ns | 730 ns | 490 ns |
| Worst over the 24 runs | 654 ns | 798 ns | 554 ns |
| Spread of the 24 runs against the lock at the bench's instant | 89% | 63% | 49% |
| Share of the 24 whose tie_pp passes 150 ps | 12.5% | 4.2% | 8.3% |

The worst at slow comes 2 ns under the project's 800 ns row, at V_PRE - 20 mV; at the block's own V_PRE
the worst is 792 ns. The row holds at the pll bench's instant with margin, but not over the EN instants,
and the share over 150 ps misses the 10% aim at typ.

Reference steps are applied at 3 us, well after lock, and settling is timed with the lock criterion
against the new reference.

| Step, model | typ | slow | fast |
|---|---|---|---|
| Phase +1 ns / -1 ns, settling | 125 / 131 ns | 149 / 147 ns | 149 / 155 ns |
| Frequency +0.5% / -0.5%, largest phase excursion | 119 / 121 ps | 142 / 144 ps | 129 / 129 ps |

A 0.5% frequency step never takes the phase outside the 150 ps band, so its settling time is the first
output edge after the step (4 ns).

### Without the doubler

`make compare-doubler` runs the pll bench and the same circuit without the doubler (REF buffered
straight into the PFD, two div2 in series, the same pump and filter; signoff/runs/compare_doubler.toml)
at typ in both modes, beside the model bench. Transistor runs on the files of commit 1486f9b, the model
run on those of commit 160fbd3; the circuit is the same in both. Core extracted (the PFD and pump
without the doubler), other blocks on their schematics.

| Loop at typ | Lock, transistors | TIE p-p | v | Lock, model |
|---|---|---|---|---|
| doubler, FASTLOCK high | 341 ns | 131.6 ps | 21.1 ps | 378 ns |
| doubler, FASTLOCK low | 1069 ns | 143.7 ps | 23.4 ps | 1018 ns |
| no doubler, FASTLOCK high | 588 ns | 192.5 ps | 75.0 ps | 586 ns |
| no doubler, FASTLOCK low | 1004 ns | 179.6 ps | 61.1 ps | 1002 ns |

In version 1 the doubler does not shorten the lock (1069 against 1004 ns): the slew of VCTL from a
discharged filter sets most of it. With the precharge the slew is gone, and the doubled comparison
rate shows: 341 against 588 ns, 42% less. Without the doubler tie_pp passes 150 ps in both modes at
typ. In the model at slow and fast, and over the EN instants, the picture is less even (doc/fast_lock.md,
"The aids compared"): at slow the aided loop without the doubler locks sooner (626 against 690 ns at
the fraction 0.85).

## Mode change

`make mode-change` (signoff/runs/mode_change.toml, benches/mode_change.sp) runs the whole circuit at typ
with the core extracted and the logic through d_cosim: lock from EN at 50 ns with FASTLOCK high, TM_EN
high from 1.6 to 4.0 us with TM_HI high and 0.75 V forced through 50 Ohm, then TM_EN low and the
relock, which runs with the precharge off. On the files of commit 1486f9b it ended in SIGNOFF PASS
(both of its own rows met) in 52 minutes on one thread, on a machine shared with other runs.

| Figure | Value |
|---|---|
| Lock time from EN, FASTLOCK high (no ripple) | 341 ns |
| DONE after TM_EN's rise | 2260 ns |
| COUNT, expected from the DIV period | 153, 153.10 |
| PASS | 1 |
| Relock time after TM_EN's fall, from 0.75 V, precharge off | 846 ns |
| Residue at relock, TIE p-p after relock | -142.5 ps, 145.3 ps |

The relock comes from above, so the residue is negative, and it takes less time than version 1's first
lock (1069 ns) because VCTL starts 0.24 V from its lock voltage instead of 0.51 V.

## Logic

rtl/thistle_logic.sv holds the test sequencer (rtl/tm_seq.sv) and the fast-lock controller
(rtl/fast_lock.sv); OPEN is high while either holds the PFD. Figures from the CI run under Runs.

| Check | Result | Source |
|---|---|---|
| Self-checking benches (tb/tm_seq_tb.sv, tb/fast_lock_tb.sv), row logic_bench | 0 failures in 576 checks (294 and 282) | Icarus, RTL with the model's VCO and divider |
| Reset test (tb/thistle_logic_reset_tb.sv), row logic_reset | 0 output bits unknown after reset | Icarus, RTL |
| Routing and antenna violations | 0 | stock OpenROAD flow (flow/run.py) on thistle_logic |
| Setup / hold slack, slow Liberty (1.08 V, 125 C), 5% derate | 1.252 / 0.273 ns | OpenSTA on the routed block |
| Setup / hold slack, fast Liberty (1.32 V, -40 C), 5% derate | 2.279 / 0.116 ns | OpenSTA on the routed block |

The controller's bench drives pre_done from a stand-in for the precharge block and checks the aid at
every rise of EN with FASTLOCK high: PRE and the PFD hold until pre_done, hold dropping on pre_done at
once, PRE ending within three reference cycles of pre_done, the time-out at the 14th REFBUF edge when
pre_done never comes, EN low and TM_EN high during the precharge, FASTLOCK low (no aid), precharges of
20 to 330 ns at several EN phases, and OPEN high whenever PRE is high and pre_done low.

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
| precharge | PMOS current source of twelve diode units, switched at VDDA, into the C1 node; a pseudo-differential comparator of VZ against V_PRE (IBVCO into 44 kOhm of rppd, the same resistor as the VCO's reference); a latch cleared by PRE low; every NMOS that is off while idle doubled in series against leakage |

## Runs

| Run | What it gave |
|---|---|
| `bash .ci/run` in a fresh clone of commit e454e0d, empty HOME, 8 cores | exit 0 in 88.1 minutes and 533 core-minutes: the block configurations SIGNOFF PASS, the project's SIGNOFF OPEN on the pending rows only, six planted faults caught, 176 pytest tests passed; every row's figure as in the run of commit d226593, and the testmode counts of the electrical table |
| `bash .ci/run` in a fresh clone of commit cf85a67, empty HOME, 8 cores, its planted faults beside other simulations | exit 0 in 105.6 minutes: the same verdicts and figures, 175 pytest tests passed |
| `bash .ci/run` in a fresh clone of commit d226593, empty HOME, 8 cores | exit 2 after 89.1 minutes: the testmode bench gave no value at any corner within its 30-minute time-out; every other row as in the run of commit 5804447 |
| `bash .ci/run` in a fresh clone of commit 5804447, empty HOME, 8 cores | exit 0 in 48.4 minutes and 292 core-minutes: the block configurations SIGNOFF PASS, the project's SIGNOFF OPEN on the pending rows only, six planted faults caught, 175 pytest tests passed; the same figures as the run of commit c4ad6af for every row it shares, and the trim rows |
| `bash .ci/run` in a fresh clone of commit b2bb4de, empty HOME, 8 cores, beside other simulations | exit 0 in 56.5 minutes: the same verdicts, the trim rows added (missed at slow, pending) |
| `bash .ci/run` in a fresh clone of commit 19ed562 (the held-bias ring merged), empty HOME, 8 cores | stopped during its planted faults, once the project's rows had missed model_tie_worst with 151.0 ps at fast, so the ring was taken back out (commit 5804447, doc/failures/vco-held_bias_charge.md) |
| `signoff sim signoff/thistle_lock.toml trim --corner CORNER` on the files of the landing, typ, slow and fast | the trim table |
| `make crossings` on the files of commit b97f254 | SIGNOFF FAIL: tie_pp 198.3 ps at ff_cold_bcs, the release bench void at ff_wcs (doc/crossings.md) |
| `bash .ci/run` in a fresh clone of commit c4ad6af, empty HOME, 8 cores | exit 0 in 42.6 minutes: the block configurations SIGNOFF PASS, the project's SIGNOFF OPEN on the pending rows only, six planted faults caught, 174 pytest tests passed. Source of the electrical table (but its Crossings column), the fast-lock table's pll, model and precharge rows, and the README's results |
| `bash .ci/run` in a fresh clone of commit 160fbd3, empty HOME, 8 cores | exit 0 in 41.4 minutes: the four configurations SIGNOFF PASS, every row and the goal met, five planted faults caught, 140 pytest tests passed. the circuit before the precharge's new current and the VCO's run gate; source of the two curve plots and of the lock plot's model trace |
| `signoff sim signoff/thistle_lock.toml model --corner CORNER` on the files of commit 160fbd3, typ, slow and fast | the loop model tables and sweeps (the same figures as the CI run's model bench) |
| `bash .ci/run` in a fresh clone of commit 9ac5b90, empty HOME, 8 cores | exit 0 in 39.6 minutes, the same verdicts and the same figures as the run above |
| `bash .ci/run` in a fresh clone of commit 52496b1, empty HOME, 8 cores | exit 0 in 36.7 minutes, the same verdicts and the same figures |
| `make sim CORNER=typ FASTLOCK=0` on the files of commit c4ad6af | version 1's lock time at typ (1052.6 ns, tie_pp 139.8 ps) |
| `make sim CORNER=typ FASTLOCK=0` on the files of commit 1486f9b | version 1's lock time at typ before the VCO's run gate (1069 ns) |
| `make compare-doubler` on the files of commit 1486f9b (transistors), model run on commit 160fbd3 | the comparison without the doubler and the lock plot |
| `make mode-change` on the files of commit 1486f9b | SIGNOFF PASS, the mode-change table |
| `make crossings` on the files of commit 1486f9b | SIGNOFF PASS, the Crossings column (doc/crossings.md, the earlier run) |
| `make layout` on the files of commit f15edf0 | the three block configurations SIGNOFF PASS, the layout table; the layout is unchanged since, and the CI run gave the same block figures |

Commits 1486f9b and 160fbd3 hold the same circuit, benches and logic; 160fbd3 changed the loop model,
its bench and the make targets' printing.
