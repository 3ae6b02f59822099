# Fast lock

With FASTLOCK high, every rise of EN starts a precharge of the loop filter. The precharge block drives
a current into the C1 node (VZ), and C2 follows through R1, until VZ reaches V_PRE. Meanwhile the
controller holds the PFD reset, so neither pump switch is on. The block raises DONE once its charge
switch is off, and DONE releases the PFD at once. The VCO then starts a little below 125 MHz instead
of from standstill, and the loop only has to close the rest.

We aimed V_PRE at the voltage where the VCO runs at 0.85 x 125 MHz, and call that ratio the precharge
fraction. The block sets V_PRE with a replica of the VCO's offset, and lands at 0.86 at typ, 0.80 at
slow and 0.75 at fast (model bench, precharge_fraction), and between 87 and 116 MHz over the crossings
(doc/crossings.md). The gear shift (pump current times K with R1 over sqrt(K)) was studied in the loop
model only. With the precharge it would take another 50 to 170 ns off the lock, but no K above 1 keeps
40 degrees of phase margin at the highest-Kvco crossing, so it is not built.

All figures in this document are from the loop model, with the ring's start from standstill, the
divider's power-up state and the precharge's bias kick on the VCO in it (see "Model against
transistors"), except where a table says transistors. An earlier version of this study ran the model
without those three, and chose the fraction and kept the block's charge current on its figures; the
tables below are from the corrected model, and where they change that choice it is said.

## Operating point

| Corner | V_PRE for 0.85 | VCO lock voltage | Kvco at 125 MHz | Lock, pll bench's EN instant | Worst over EN | Worst over EN and V_PRE +-20 mV | TIE over 150 ps (24 runs) |
|---|---|---|---|---|---|---|---|
| typ | 0.485 V | 0.510 V | 743 MHz/V | 442 ns | 596 ns | 662 ns | 17% |
| slow | 0.483 V | 0.515 V | 583 MHz/V | 690 ns | 718 ns | 788 ns | 4% |
| fast | 0.512 V | 0.541 V | 663 MHz/V | 330 ns | 500 ns | 520 ns | 21% |

These are at the fraction 0.85 on each corner's VCO table, with the precharge block's own charge
current and delays (138, 117 and 158 uA at typ, slow and fast). With the V_PRE that the block itself
gives (0.486, 0.473 and 0.492 V), the model bench locks in 378, 730 and 490 ns at the pll bench's
instant, 654, 798 and 554 ns at worst over the EN instants and V_PRE +-20 mV, and 12.5, 4.2 and 8.3%
of those 24 runs pass 150 ps of TIE. The 800 ns row therefore has almost no margin at slow over the
EN instants: 798 ns at V_PRE - 20 mV and 792 ns at the block's own V_PRE.

The charge time is dead time for the lock: 52 pF to 0.49 V at 138 uA takes about 185 ns, about half of
the lock at typ, and the 500 ns aim at typ is met at the pll bench's instant (378 ns in the model, 341
ns on transistors) but not at every EN instant (598 ns in the model bench at the block's V_PRE). With
300 uA the same operating point locks in 530, 638 and 460 ns at worst over the EN instants at typ, slow
and fast, and 4, 0 and 12% of the 24 runs with V_PRE +-20 mV pass 150 ps (tables under "Choosing the
fraction"). The earlier model had shown a quarter to a half of the EN instants failing tie_pp at fast
with 300 uA, which is why the block kept its current. The corrected model does not show that, so a
larger charge current is the next step for margin on the 800 ns row; it has not been built or run on
transistors.

## How the aided lock goes

On the pll bench at typ (transistors, FASTLOCK high) the PFD is released 191 ns after EN with the VCO
at about 106 MHz. The first comparisons give UP pulses of 10.7, 7.7, 4.6 and 2.3 ns, and the voltage
they drop across R1 takes the VCO to about 155 MHz within 30 ns. It is back at 125 MHz about 80 ns
after the release, and the phase enters the 150 ps band 150 ns after the release (lock 341 ns after
EN). The edge that enters the band comes in on the loop's tail, so v, the phase moved over the period
before the lock edge, is 21 ps, against 23 ps in version 1 on the same bench.

At the pll bench's EN instant the model's lock moves by tens of ns from one fraction to the next
(554, 522, 442 and 330 ns at 0.80, 0.825, 0.85 and 0.875 at typ), because whether the loop catches the
phase in the first few comparisons depends on where DIV stands at the release. The worst over the EN
instants moves much less (610 to 582 ns over the same fractions).

## Choosing the fraction

Each cell gives V_PRE, the lock at the pll bench's EN instant (50.05 ns), the best and worst lock over
eight EN instants across one reference period, and the share of those eight whose tie_pp passes
150 ps. The doubled loop repeats every 16 ns, so the eight instants are 0, 4, 8, 12, 18, 22, 26 and
30 ns after the pll bench's, which gives eight distinct phases of the comparison.

With the block's charge currents:

| Fraction | typ: V_PRE, lock, best to worst, TIE fail | slow: V_PRE, lock, best to worst, TIE fail | fast: V_PRE, lock, best to worst, TIE fail |
|---|---|---|---|
| 0.650 | 0.450 V, 634 ns, 634 to 664 ns, 0% | 0.440 V, 810 ns, 756 to 810 ns, 0% | 0.472 V, 554 ns, 524 to 554 ns, 12% |
| 0.700 | 0.459 V, 658 ns, 622 to 668 ns, 0% | 0.451 V, 778 ns, 752 to 798 ns, 0% | 0.482 V, 506 ns, 432 to 526 ns, 12% |
| 0.750 | 0.468 V, 650 ns, 624 to 654 ns, 0% | 0.462 V, 762 ns, 742 to 796 ns, 0% | 0.492 V, 490 ns, 354 to 520 ns, 0% |
| 0.775 | 0.472 V, 570 ns, 516 to 626 ns, 0% | 0.467 V, 746 ns, 736 to 790 ns, 0% | 0.497 V, 474 ns, 306 to 512 ns, 0% |
| 0.800 | 0.476 V, 554 ns, 404 to 610 ns, 0% | 0.472 V, 730 ns, 730 to 792 ns, 0% | 0.502 V, 458 ns, 308 to 514 ns, 12% |
| 0.825 | 0.481 V, 522 ns, 374 to 604 ns, 0% | 0.478 V, 786 ns, 732 to 786 ns, 0% | 0.507 V, 410 ns, 302 to 516 ns, 0% |
| 0.850 | 0.485 V, 442 ns, 342 to 596 ns, 12% | 0.483 V, 690 ns, 416 to 718 ns, 0% | 0.512 V, 330 ns, 312 to 500 ns, 12% |
| 0.875 | 0.489 V, 330 ns, 264 to 582 ns, 12% | 0.488 V, 658 ns, 354 to 712 ns, 0% | 0.517 V, 298 ns, 298 to 502 ns, 25% |
| 0.900 | 0.493 V, 290 ns, 290 to 584 ns, 12% | 0.494 V, 586 ns, 340 to 706 ns, 12% | 0.522 V, 362 ns, 300 to 504 ns, 12% |
| 0.925 | 0.497 V, 570 ns, 318 to 570 ns, 25% | 0.499 V, 418 ns, 344 to 710 ns, 12% | 0.527 V, 506 ns, 310 to 506 ns, 25% |
| 0.950 | 0.502 V, 554 ns, 264 to 572 ns, 25% | 0.504 V, 458 ns, 372 to 704 ns, 12% | 0.531 V, 506 ns, 296 to 506 ns, 38% |

With 300 uA of charge current at every corner (the block's own delays):

| Fraction | typ: V_PRE, lock, best to worst, TIE fail | slow: V_PRE, lock, best to worst, TIE fail | fast: V_PRE, lock, best to worst, TIE fail |
|---|---|---|---|
| 0.650 | 0.450 V, 554 ns, 526 to 556 ns, 0% | 0.440 V, 650 ns, 648 to 678 ns, 0% | 0.472 V, 450 ns, 440 to 478 ns, 0% |
| 0.700 | 0.459 V, 546 ns, 512 to 558 ns, 0% | 0.451 V, 634 ns, 634 to 672 ns, 0% | 0.482 V, 442 ns, 442 to 472 ns, 0% |
| 0.750 | 0.468 V, 530 ns, 498 to 544 ns, 0% | 0.462 V, 666 ns, 612 to 666 ns, 0% | 0.492 V, 474 ns, 428 to 474 ns, 12% |
| 0.775 | 0.472 V, 522 ns, 482 to 544 ns, 0% | 0.467 V, 650 ns, 596 to 650 ns, 0% | 0.497 V, 474 ns, 412 to 474 ns, 12% |
| 0.800 | 0.476 V, 506 ns, 466 to 528 ns, 0% | 0.472 V, 642 ns, 590 to 652 ns, 0% | 0.502 V, 458 ns, 414 to 476 ns, 25% |
| 0.825 | 0.481 V, 506 ns, 468 to 530 ns, 0% | 0.478 V, 634 ns, 574 to 636 ns, 0% | 0.507 V, 458 ns, 398 to 460 ns, 0% |
| 0.850 | 0.485 V, 490 ns, 436 to 530 ns, 0% | 0.483 V, 618 ns, 560 to 638 ns, 0% | 0.512 V, 450 ns, 294 to 460 ns, 12% |
| 0.875 | 0.489 V, 458 ns, 356 to 514 ns, 0% | 0.488 V, 602 ns, 544 to 622 ns, 0% | 0.517 V, 442 ns, 304 to 462 ns, 0% |
| 0.900 | 0.493 V, 442 ns, 342 to 516 ns, 0% | 0.494 V, 586 ns, 530 to 624 ns, 0% | 0.522 V, 442 ns, 264 to 462 ns, 12% |
| 0.925 | 0.497 V, 394 ns, 230 to 500 ns, 0% | 0.499 V, 570 ns, 482 to 608 ns, 0% | 0.527 V, 426 ns, 266 to 456 ns, 0% |
| 0.950 | 0.502 V, 250 ns, 158 to 484 ns, 25% | 0.504 V, 546 ns, 452 to 594 ns, 0% | 0.531 V, 410 ns, 226 to 448 ns, 12% |

and against V_PRE 20 mV either way at 0.85 with 300 uA:

| Corner | Aid | V_PRE | Lock, V_PRE - 20 mV | Lock | Lock, V_PRE + 20 mV | Worst of the 24 | TIE over 150 ps |
|---|---|---|---|---|---|---|---|
| typ | precharge | 0.485 V | 496 to 550 ns | 436 to 530 ns | 160 to 486 ns | 550 ns | 4% |
| slow | precharge | 0.483 V | 604 to 658 ns | 560 to 638 ns | 476 to 602 ns | 658 ns | 0% |
| fast | precharge | 0.512 V | 428 to 474 ns | 294 to 460 ns | 226 to 448 ns | 474 ns | 12% |

With the block's currents the worst lock over the EN instants is flat within 30 ns from 0.80 to 0.90
at typ and at fast. At slow it steps down by about 70 ns between 0.825 and 0.85, and is flat within
25 ns on either side of the step. A 20 mV step of V_PRE is about 0.12 of the fraction at typ and 0.10 at
slow and fast. 0.85 was taken with the earlier model, and the corrected one still supports it at typ
and fast:

- Its -20 mV side (about 0.73 at typ, 0.76 at slow and fast) costs 66 ns of worst lock at typ and 20 ns
  at fast. At slow it falls below the step and costs 70 ns, to 788 ns.
- Its +20 mV side (0.97, 0.95 and 0.95) stays below 125 MHz at every corner, and its worst lock is at
  most 6 ns over nominal.
- It does not have the lowest TIE share: 0.75, 0.775 and 0.825 keep all three corners at 0% over the
  eight EN instants at nominal V_PRE, where 0.85 has 12%, 0% and 12%. 0.825 would trade that for
  about 70 ns more worst lock at slow (786 against 718 ns).

The block itself lands at 0.80 at slow, on the long side of the step, which is why the model bench's
worst at slow is 798 ns. A V_PRE that comes out low costs lock time, and at slow it can cost the 800 ns
row. One that comes out high could start the VCO above 125 MHz.

The same operating point against V_PRE 20 mV either way, each over the eight EN instants:

| Corner | Aid | V_PRE | Lock, V_PRE - 20 mV | Lock | Lock, V_PRE + 20 mV | Worst of the 24 | TIE over 150 ps |
|---|---|---|---|---|---|---|---|
| typ | precharge | 0.485 V | 624 to 662 ns | 342 to 596 ns | 266 to 556 ns | 662 ns | 17% |
| slow | precharge | 0.483 V | 742 to 788 ns | 416 to 718 ns | 338 to 712 ns | 788 ns | 4% |
| fast | precharge | 0.512 V | 354 to 520 ns | 312 to 500 ns | 288 to 506 ns | 520 ns | 21% |
| typ | precharge and gear K = 2 | 0.485 V | 464 to 510 ns | 312 to 438 ns | 272 to 412 ns | 510 ns | 17% |
| slow | precharge and gear K = 2 | 0.483 V | 566 to 612 ns | 352 to 558 ns | 306 to 568 ns | 612 ns | 4% |
| fast | precharge and gear K = 2 | 0.512 V | 266 to 368 ns | 272 to 358 ns | 222 to 364 ns | 368 ns | 17% |

The share of runs whose tie_pp passes 150 ps is 17% at typ and 21% at fast, over the 10% aim, and 4% at
slow. tie_pp remains a figure at risk, as the plan says.

## The aids compared

Each aid at fraction 0.85 and K = 2, with the doubler and without it (PFD on REF, divide by four,
same filter). Lock, tie_pp and v are at the pll bench's EN instant, the worst lock and the share over
150 ps over the eight EN instants.

| Corner | Loop | Aid | Lock | Worst over EN | TIE p-p | v | TIE over 150 ps |
|---|---|---|---|---|---|---|---|
| typ | doubled | none (version 1) | 1018 ns | 1030 ns | 144.3 ps | 22.2 ps | 0% |
| typ | doubled | precharge | 442 ns | 596 ns | 146.1 ps | 12.9 ps | 12% |
| typ | doubled | gear K = 2 | 586 ns | 598 ns | 134.5 ps | 35.4 ps | 0% |
| typ | doubled | both | 314 ns | 438 ns | 126.7 ps | 83.9 ps | 12% |
| typ | no doubler | none (version 1) | 1002 ns | 1030 ns | 126.6 ps | 26.7 ps | 0% |
| typ | no doubler | precharge | 586 ns | 588 ns | 176.3 ps | 55.2 ps | 75% |
| typ | no doubler | gear K = 2 | 522 ns | 550 ns | 136.6 ps | 53.8 ps | 0% |
| typ | no doubler | both | 466 ns | 468 ns | 158.9 ps | 82.4 ps | 62% |
| slow | doubled | none (version 1) | 1226 ns | 1238 ns | 140.2 ps | 16.0 ps | 0% |
| slow | doubled | precharge | 690 ns | 718 ns | 144.8 ps | 4.7 ps | 0% |
| slow | doubled | gear K = 2 | 698 ns | 710 ns | 134.1 ps | 25.0 ps | 0% |
| slow | doubled | both | 522 ns | 558 ns | 131.1 ps | 22.6 ps | 0% |
| slow | no doubler | none (version 1) | 1233 ns | 1261 ns | 151.0 ps | 21.9 ps | 100% |
| slow | no doubler | precharge | 626 ns | 742 ns | 138.4 ps | 34.0 ps | 50% |
| slow | no doubler | gear K = 2 | 681 ns | 709 ns | 128.0 ps | 29.8 ps | 0% |
| slow | no doubler | both | 498 ns | 582 ns | 108.1 ps | 45.9 ps | 25% |
| fast | doubled | none (version 1) | 898 ns | 910 ns | 145.5 ps | 9.3 ps | 0% |
| fast | doubled | precharge | 330 ns | 500 ns | 136.0 ps | 44.5 ps | 12% |
| fast | doubled | gear K = 2 | 490 ns | 502 ns | 121.8 ps | 38.6 ps | 0% |
| fast | doubled | both | 282 ns | 358 ns | 139.6 ps | 96.2 ps | 12% |
| fast | no doubler | none (version 1) | 1002 ns | 1030 ns | 190.0 ps | 53.0 ps | 100% |
| fast | no doubler | precharge | 690 ns | 690 ns | 151.8 ps | 24.5 ps | 75% |
| fast | no doubler | gear K = 2 | 554 ns | 582 ns | 195.3 ps | 107.4 ps | 100% |
| fast | no doubler | both | 522 ns | 528 ns | 141.5 ps | 66.8 ps | 50% |

The precharge cuts the lock at the pll bench's instant by 44 to 63% at every corner. The gear alone
does less at typ and fast, and the two together take another 50 to 170 ns off the precharge. With the
precharge the doubled loop locks sooner than the loop without the doubler at typ and fast (442 against
586 ns, 330 against 690 ns), and later at slow (690 against 626 ns); on transistors at typ the doubler
takes the aided lock from 588 to 341 ns (make compare-doubler). The doubler also buys TIE: without it
the precharged loop fails 150 ps at 50 to 75% of the EN instants, and version 1 fails at every instant
at slow and fast.

## Gear and phase margin

The margins count the PFD's half-period sampling delay (8 ns doubled, 16 ns without the doubler).
They come from the open-loop gain Icp Kvco Z(s) / (N s), with Icp the mean of the pump table's up and
down currents at the lock voltage, Kvco the VCO table's slope at 125 MHz, and R1, C1 and C2 fitted to
the filter deck at the corner. In the gear Icp is times K and R1 over sqrt(K).

| Corner | Icp | Kvco | R1, C1, C2 | Version 1 | Gear K = 1.5 | Gear K = 2 | K = 1 at 839 MHz/V | K = 1.5 at 839 MHz/V | K = 2 at 839 MHz/V | K = 1.5, C2 / K, at 839 MHz/V | K = 2, C2 / K, at 839 MHz/V | No doubler, version 1 | Version 1, VCO lag counted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 44.3 uA | 743 MHz/V | 2.58 kOhm, 49.1 pF, 3.12 pF | 44.2 deg at 6.2 MHz | 40.2 deg at 7.6 MHz | 36.8 deg at 8.8 MHz | 41.6 deg | 37.1 deg | 33.3 deg | 41.5 deg | 40.1 deg | 41.1 deg at 3.3 MHz | 37.2 deg |
| slow | 42.4 uA | 583 MHz/V | 2.83 kOhm, 54.0 pF, 3.42 pF | 47.4 deg at 5.1 MHz | 44.0 deg at 6.3 MHz | 41.2 deg at 7.3 MHz | 39.2 deg | 34.7 deg | 30.8 deg | 39.5 deg | 38.4 deg | 44.4 deg at 2.8 MHz | 41.8 deg |
| fast | 45.8 uA | 663 MHz/V | 2.36 kOhm, 44.2 pF, 2.84 pF | 46.5 deg at 5.4 MHz | 43.0 deg at 6.7 MHz | 40.0 deg at 7.7 MHz | 42.9 deg | 38.6 deg | 34.9 deg | 42.4 deg | 40.7 deg | 39.0 deg at 3.0 MHz | 40.2 deg |

At the highest-Kvco crossing (839 MHz/V) version 1 itself has only 39 to 43 degrees with the pumps
and filters of the three corners, which are 42 to 46 uA against the plan's 40 uA. Every K above 1
then falls below 40 degrees, already at K = 1.5 (35 to 39 degrees). Scaling C2 by 1 / K with R1
keeps the margin about where version 1 has it (40.1 and 40.7 degrees at K = 2 at typ and fast, 38.4
at slow), but a switched part of C2 would come back into the loop at whatever voltage it held, so
it would need its own tracking. A gear therefore needs a different filter before it can be built, and
the K it could then use is set by the slow corner. Note also that these margins leave out the VCO's
V-to-I lag (about 3.2 ns). Counted, it takes 5.6 to 7.0 degrees more from version 1 (last column). The
loop model includes that lag, so its lock figures carry it.

The gear's end detector is a tighter test than the lock band. Eight comparisons in a row with UP
and DN within 100 ps of each other come 120 to 185 ns after the lock instant at every corner (times
from EN's rise, at the pll bench's instant):

| Corner | Aid | Lock | PFD released | Gear ended |
|---|---|---|---|---|
| typ | gear K = 2 | 586 ns | at EN | 739 ns |
| typ | precharge and gear K = 2 | 314 ns | 190 ns | 435 ns |
| slow | gear K = 2 | 698 ns | at EN | 867 ns |
| slow | precharge and gear K = 2 | 522 ns | 247 ns | 707 ns |
| fast | gear K = 2 | 490 ns | at EN | 626 ns |
| fast | precharge and gear K = 2 | 282 ns | 158 ns | 403 ns |

So a built gear would switch inside the 0.5 us TIE window. At the pll bench's instant that switch did
not take tie_pp past 150 ps (127 to 140 ps with both aids), because it happens with both pump switches
off and the pulses already short, but the detector's window and count would have to be sized against
the band as well as against the margin.

## The model of the aids

The precharge is a current I_PRE into VZ from T_START after EN's rise until VZ reaches V_PRE, and the
PFD is released T_RELEASE after that. The model bench reads all four from a block simulation of the
precharge cell at the corner, with the pump's IBVCO and EN discharge, the filter and the VCO attached
(V_PRE is VZ where the current into the filter falls below half its peak). A time-out releases the PFD
480 ns after EN if VZ never gets there. The controller's time-out ends the aid a little earlier, at the
14th REFBUF edge after EN (416 to 448 ns), which no model run reaches. The filter takes current into
either node, and its update is exact for constant currents, as before.

The ring stands still until VCTL first reaches V_RING_START, the divider starts in the state DIV_START,
and from the third REF rise after DONE the VCO's input carries the bias kick of kick.table (see "Model
against transistors"). All three come from the same precharge block simulation.

The gear multiplies the pump's current and reset charge by K and divides R1 by sqrt(K) from EN's
rise. It ends after eight comparisons in a row in which UP and DN rose within 100 ps of each other,
or after 64 comparisons, and it changes state only once the PFD's reset has cleared both pulses.

## Model against transistors

The aided lock hangs on the few comparisons after the PFD's release, which depend on where DIV stands
against REF2X there, so the model has to carry the VCO's phase through the precharge. Three parts of
the circuit set it, and the model bench takes each from the precharge block's simulation at the
corner, with the pump, filter, VCO and divider attached (doc/failures/model-aided_lock_phase.md):

| Corner | VCTL of the ring's first CK edge | DIV first rises on CK edge | Largest bias kick, after PRE falls |
|---|---|---|---|
| typ | 0.409 V | second | +0.87 mV at 90 ns |
| slow | 0.370 V | second | +0.59 mV at 105 ns |
| fast | 0.391 V | second | +1.23 mV at 80 ns |

- The ring stands still until VCTL reaches V_RING_START, then gives its first edge. The VCO table, taken
  with the ring running, has a frequency from 0.30 V up, so the old model's DIV ran ahead by most of a
  CK period at the release.
- The divider's cell comes up with DIV high, so DIV first rises on the second CK edge.
- The precharge block's turn-off, when the controller drops PRE three REF edges after DONE, couples a
  few fC into IBVCO. The VCO's 55 ns bias filters (IBG, VREF) turn that into an offset on the ring's
  input that peaks 80 to 105 ns later and has gone after about 300 ns (kick.table, in volts of VCTL).
  It falls in the lock's tail at every corner, and moves the VCO by about 0.6 MHz at typ.

The run that compared them is `make compare-doubler` (transistors on the files of commit 1486f9b, the
model bench on those of commit 160fbd3, the circuit the same in both; core extracted, other blocks on
their schematics):

| Loop at typ | Lock, transistors | Lock, model | Model before the three parts |
|---|---|---|---|
| doubler, FASTLOCK high | 341 ns | 378 ns (11.0%) | 554 ns (62.7%) |
| doubler, FASTLOCK low | 1069 ns | 1018 ns (4.7%) | 1042 ns (2.5%) |
| no doubler, FASTLOCK high | 588 ns | 586 ns (0.4%) | 562 ns (4.4%) |
| no doubler, FASTLOCK low | 1004 ns | 1002 ns (0.3%) | 1010 ns (0.6%) |

With the ring's start and the divider's state alone the model's DIV edges fell within 0.31 ns of the
transistors' over the whole lock, and the UP pulses of the first eight comparisons within 0.32 ns, but
the lock came out at 426 ns (25%): on transistors the phase error then fell from 470 to 100 ps in four
comparisons, and in the model only from 450 to 330 ps. That is the bias kick. The pll bench's VREF
moved by -1.8 mV there, more than the block deck's kick accounts for (at most 0.87 mV of VCTL). The pll
bench also has the pump's UP pulses on IBVCO at that time, which the block deck lacks; the two were not
separated further. With the block's kick the model still locks 37 ns late at typ.

The bias kick is a property of the circuit, not only of the model: for about 100 ns of the lock's tail
the VCO runs up to 0.5 MHz fast (the pll bench at typ). It was measured and modelled here; removing it
would need the precharge's IBVCO loads (its V_PRE mirror and charge-current bias) switched without their
drains swinging, which the idle-current row makes harder.

## Model bench figures

The model bench runs its lock case with the precharge, as the pll bench runs with FASTLOCK high.

| Figure | Meaning |
|---|---|
| lock_ns, tie_pp_ps, lock_step_ps | lock case with the precharge, at the pll bench's EN instant |
| lock_v1_ns | version 1: filter discharged, no aid |
| lock_worst_ns, lock_spread_pct | worst lock, and max less min over lock_ns, over the eight EN instants times V_PRE -20, 0 and +20 mV |
| tie_fail_pct | share of those 24 runs whose tie_pp passes 150 ps |
| lock_gain_spread_pct | spread of lock_ns and the four runs with Icp or Kvco 5% either way |
| lock_no_doubler_ns, lock_no_doubler_fast_ns | the loop without the doubler, version 1 and with the precharge |
| v1_margin_deg, gear_margin_deg | phase margin with the sampling delay, version 1 and K = 2, Kvco of the corner |
| v_pre, precharge_fraction, i_pre_ua, pre_start_ns, pre_release_ns, pre_done_ns | the precharge as the block simulation gives it |
| v_ring_start, div_start | VCTL of the ring's first CK edge, and 1 where DIV first rises on the second CK edge |

The bias kick is written to kick.table in the run folder (ns after PRE falls, volts on the VCO's
input), beside pump.table and vco.table.

## Where the figures come from

Every model figure above comes from the parameters that the model bench extracted from the block
simulations at each corner, with the core extracted: `signoff sim signoff/thistle_lock.toml model
--corner CORNER --out build/model-CORNER` on the files of commit 160fbd3, for typ, slow and fast. The
tables were made with

    python3 -m measure.fast_lock_study build/model-typ build/model-slow build/model-fast \
        --work build/study/w --tables margins,offsets,offsets_gear,plateau,aids,gear_end

(run as four processes, one a group of tables, each with its own --work folder) and the 300 uA tables
with `--current 300 --tables plateau,offsets`. The script takes pump.table, vco.table, kick.table,
loop_params.svh and precharge.txt from each run folder, and runs at most two simulations at a time.
The transistor figures are named with their runs where they appear.
