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
tables below are from the corrected model, and where they change that choice it is said. The sections
up to "Where the figures come from" describe the block as it was then, at 117 to 158 uA of charge
current. The block now charges at 220 to 317 uA without the turn-off kick, and "Aligned start" gives
its figures.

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

## Aligned start

With the aligned start the ring and the divider wait while the filter charges. RUN low holds stage 6 of
the VCO, so the ring stands with CK low, and it holds the divider's reset. Once the precharge is done
the controller arms the retimer, which releases the PFD in the gap before a REF2X edge (edge N) and
raises RUN on edge N itself. DIV's first rise then lands e0 after edge N at the PFD's inputs, and the
enable instant moves only the start of the charge.

In the loop model, model/aligned_start.sv raises RUN e0 less the divider's delay after edge N, the gated
ring gives its first CK rise on RUN (model/vco.sv) and the divider stays cleared until then
(model/div2.sv). The held ring's first period is shorter than its steady one, and the model takes the
shortfall as a second release value. The trim (model/trim.sv) opens the loop after each aligned start,
compares two PFD pulses, puts a charge sized f C1 / (Kvco 16 ns k) on C1 for their difference, holds the
ring and aligns it again, until the error it reads is within 0.2% or six passes have run. The damping is
a pump-current and R1 scale held from EN for the whole run (model/gear.sv with its end detector off).

### Release values

| Corner | e0, first start | e0, start after a hold | First DIV period | Steady DIV period | Shortfall | Run |
|---|---|---|---|---|---|---|
| typ | 21.0 ps | -5.7 ps | 15600 ps | 15988 ps | 388 ps | release bench, first set; the study's values at every corner |
| typ | 17.9 ps | | | | 398 ps | model bench's release deck, second set |
| slow | 40.2 ps | 32.7 ps | 15966 ps | 15922 ps | -44 ps | release bench, second set |
| slow | 39.4 ps | | | | -53 ps | model bench's release deck, second set |
| fast | 9.1 ps | | | | 687 ps | model bench's release deck, second set |

The model bench's release deck is a first start only, with EN at 10 ns and ARM at 12 ns, and it runs to
DIV's seventh rise (140 ns at a 10 ps step).

### The means compared

We swept the enable instant over one reference period, 16 instants 2 ns apart from the pll bench's 50.05
ns, at typ, slow and fast, each at the precharge block's own fraction (0.94, 0.84 and 0.80) and at 0.70
and 0.93, the ends that the crossings reach. Except in the two rows named for the corner's own
release, every run uses typ's release values (e0 21 ps, or -5.7 ps after a hold, and a first period
388 ps short), because the release bench's slow and fast figures were not available when the study
ran. The error at the release is the VCO's frequency against 125 MHz where the ring is released into
the closed loop. For the version 2 start, whose ring already runs, it is taken at the PFD's release.
e0 is the first DN rise less the first UP rise there. The block's own charge current is 251, 216 and
280 uA at typ, slow and fast, and (a) sets 300 uA. A trim current is sized once on typ's C1 and Kvco
unless its row says otherwise.

| Means | Error at release | e0 | Passes | tie_pp, worst | Margin to 150 ps | Instants over 150 ps | Lock, worst at typ | Lock, worst at slow | Lock, worst at fast |
|---|---|---|---|---|---|---|---|---|---|
| version 2 start | -59.37 to -26.77% | -15220 to 15512 ps | 0 | 150.8 ps | -0.8 ps | 3 of 144 | 560 ns | 704 ns | 464 ns |
| (a) 300 uA | -64.54 to -34.61% | -13643 to 11038 ps | 0 | 151.1 ps | -1.1 ps | 3 of 144 | 536 ns | 672 ns | 460 ns |
| (b) aligned start | -36.04 to -8.09% | 21 ps | 0 | 151.1 ps | -1.1 ps | 7 of 144 | 574 ns | 710 ns | 464 ns |
| (a)+(b) | -36.72 to -8.42% | 21 ps | 0 | 151.1 ps | -1.1 ps | 5 of 144 | 560 ns | 678 ns | 458 ns |
| (a)+(b), start after a hold | -36.73 to -8.43% | -6 ps | 0 | 150.9 ps | -0.9 ps | 7 of 144 | 560 ns | 678 ns | 458 ns |
| (a)+(b)+(c) difference | -2.46 to -1.22% | 21 ps | 2 to 6 | 151.0 ps | -1.0 ps | 25 of 144 | 520 ns | 574 ns | 468 ns |
| (a)+(b)+(c) k = 4 | -0.64 to -0.56% | 21 ps | 3 to 6 | 149.0 ps | 1.0 ps | 0 of 144 | 592 ns | 818 ns | 586 ns |
| (a)+(b)+(c) difference, first skipped | -0.13 to +0.04% | 21 ps | 2 to 6 | 226.1 ps | -76.1 ps | 144 of 144 | 326 ns | 482 ns | 364 ns |
| (a)+(b)+(c) k = 4, from the first | -0.11 to +0.03% | 21 ps | 2 to 6 | 224.5 ps | -74.5 ps | 144 of 144 | 608 ns | 846 ns | 604 ns |
| (a)+(b), first period as the steady one | -36.72 to -8.42% | 21 ps | 0 | 151.1 ps | -1.1 ps | 4 of 144 | 560 ns | 678 ns | 458 ns |
| (b)+(c) difference, first skipped, first period 0 ps short | -0.10 to +0.08% | 21 ps | 2 to 6 | 34.0 ps | 116.0 ps | 0 of 144 | 302 ns | 486 ns | 330 ns |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short | -0.10 to +0.08% | 21 ps | 2 to 6 | 34.0 ps | 116.0 ps | 0 of 144 | 314 ns | 454 ns | 324 ns |
| (a)+(b)+(c) difference, first skipped, first period 50 ps short | -0.11 to +0.08% | 21 ps | 2 to 6 | 70.1 ps | 79.9 ps | 0 of 144 | 314 ns | 454 ns | 324 ns |
| (a)+(b)+(c) difference, first skipped, first period 100 ps short | -0.11 to +0.08% | 21 ps | 2 to 6 | 123.7 ps | 26.3 ps | 0 of 144 | 286 ns | 454 ns | 324 ns |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V | -0.45 to +0.11% | 21 ps | 2 to 6 | 95.2 ps | 54.8 ps | 0 of 144 | 328 ns | 458 ns | 322 ns |
| (a)+(b), the corner's own release | -36.71 to -8.42% | 9 to 39 ps | 0 | 150.4 ps | -0.4 ps | 1 of 144 | 560 ns | 678 ns | 458 ns |
| (a)+(b)+(c) difference, first skipped, the corner's own release | -0.14 to +0.04% | 9 to 39 ps | 2 to 6 | 190.9 ps | -40.9 ps | 81 of 144 | 326 ns | 458 ns | 384 ns |
| (d) Icp 0.5 x, R1 1 x | -59.37 to -26.77% | -15220 to 16915 ps | 0 | 285.3 ps | -135.3 ps | 121 of 144 | 496 ns | 816 ns | 632 ns |
| (d) Icp 0.35 x, R1 1.41 x | -67.66 to -33.65% | -13325 to 15062 ps | 0 | 244.0 ps | -94.0 ps | 51 of 144 | 762 ns | 984 ns | 552 ns |
| (a)+(b)+(d) Icp 0.5 x, R1 1 x | -36.72 to -8.42% | 21 ps | 0 | 261.4 ps | -111.4 ps | 116 of 144 | 480 ns | 782 ns | 634 ns |
| (a)+(b)+(d) Icp 0.35 x, R1 1.41 x | -44.71 to -10.62% | 21 ps | 0 | 230.9 ps | -80.9 ps | 45 of 144 | 750 ns | 956 ns | 546 ns |

Worst lock at each corner's own fraction, and over the three fractions, against the 600 ns budget and
the 300 ns aim at typ:

| Means | typ | slow | fast | Margin to 600 ns, worst corner | typ against 300 ns |
|---|---|---|---|---|---|
| version 2 start | 488 ns (560 ns over the fractions) | 634 ns (704 ns over the fractions) | 452 ns (464 ns over the fractions) | -104 ns | +188 ns |
| (a) 300 uA | 464 ns (536 ns over the fractions) | 628 ns (672 ns over the fractions) | 446 ns (460 ns over the fractions) | -72 ns | +164 ns |
| (b) aligned start | 438 ns (574 ns over the fractions) | 654 ns (710 ns over the fractions) | 450 ns (464 ns over the fractions) | -110 ns | +138 ns |
| (a)+(b) | 422 ns (560 ns over the fractions) | 626 ns (678 ns over the fractions) | 444 ns (458 ns over the fractions) | -78 ns | +122 ns |
| (a)+(b), start after a hold | 422 ns (560 ns over the fractions) | 626 ns (678 ns over the fractions) | 444 ns (458 ns over the fractions) | -78 ns | +122 ns |
| (a)+(b)+(c) difference | 462 ns (520 ns over the fractions) | 546 ns (574 ns over the fractions) | 468 ns (468 ns over the fractions) | 26 ns | +162 ns |
| (a)+(b)+(c) k = 4 | 486 ns (592 ns over the fractions) | 714 ns (818 ns over the fractions) | 556 ns (586 ns over the fractions) | -218 ns | +186 ns |
| (a)+(b)+(c) difference, first skipped | 324 ns (326 ns over the fractions) | 482 ns (482 ns over the fractions) | 364 ns (364 ns over the fractions) | 118 ns | +24 ns |
| (a)+(b)+(c) k = 4, from the first | 456 ns (608 ns over the fractions) | 690 ns (846 ns over the fractions) | 604 ns (604 ns over the fractions) | -246 ns | +156 ns |
| (a)+(b), first period as the steady one | 422 ns (560 ns over the fractions) | 618 ns (678 ns over the fractions) | 444 ns (458 ns over the fractions) | -78 ns | +122 ns |
| (b)+(c) difference, first skipped, first period 0 ps short | 296 ns (302 ns over the fractions) | 476 ns (486 ns over the fractions) | 330 ns (330 ns over the fractions) | 114 ns | -4 ns |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short | 282 ns (314 ns over the fractions) | 438 ns (454 ns over the fractions) | 324 ns (324 ns over the fractions) | 146 ns | -18 ns |
| (a)+(b)+(c) difference, first skipped, first period 50 ps short | 282 ns (314 ns over the fractions) | 442 ns (454 ns over the fractions) | 324 ns (324 ns over the fractions) | 146 ns | -18 ns |
| (a)+(b)+(c) difference, first skipped, first period 100 ps short | 284 ns (286 ns over the fractions) | 442 ns (454 ns over the fractions) | 324 ns (324 ns over the fractions) | 146 ns | -16 ns |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V | 286 ns (328 ns over the fractions) | 458 ns (458 ns over the fractions) | 276 ns (322 ns over the fractions) | 142 ns | -14 ns |
| (a)+(b), the corner's own release | 422 ns (560 ns over the fractions) | 618 ns (678 ns over the fractions) | 444 ns (458 ns over the fractions) | -78 ns | +122 ns |
| (a)+(b)+(c) difference, first skipped, the corner's own release | 324 ns (326 ns over the fractions) | 458 ns (458 ns over the fractions) | 372 ns (384 ns over the fractions) | 142 ns | +24 ns |
| (d) Icp 0.5 x, R1 1 x | 496 ns (496 ns over the fractions) | 684 ns (816 ns over the fractions) | 628 ns (632 ns over the fractions) | -216 ns | +196 ns |
| (d) Icp 0.35 x, R1 1.41 x | 656 ns (762 ns over the fractions) | 888 ns (984 ns over the fractions) | 548 ns (552 ns over the fractions) | -384 ns | +356 ns |
| (a)+(b)+(d) Icp 0.5 x, R1 1 x | 454 ns (480 ns over the fractions) | 562 ns (782 ns over the fractions) | 612 ns (634 ns over the fractions) | -182 ns | +154 ns |
| (a)+(b)+(d) Icp 0.35 x, R1 1.41 x | 614 ns (750 ns over the fractions) | 834 ns (956 ns over the fractions) | 540 ns (546 ns over the fractions) | -356 ns | +314 ns |

Each corner and fraction over the 16 instants:

| Means | Corner | Fraction | Error at release | e0 | Passes | Lock, worst | Lock spread | tie_pp, worst | Margin to 150 ps | v | Instants over 150 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| version 2 start | typ | own 0.94 | -35.94% | -10779 to 3128 ps | 0 | 488 ns | 190 ns | 147.7 ps | 2.3 ps | 3 to 22 ps | 0 of 16 |
| version 2 start | typ | 0.70 | -59.37% | -1983 to 9662 ps | 0 | 560 ns | 46 ns | 147.9 ps | 2.1 ps | 3 to 22 ps | 0 of 16 |
| version 2 start | typ | 0.93 | -36.98% | -10772 to 3134 ps | 0 | 488 ns | 158 ns | 148.9 ps | 1.1 ps | 19 to 22 ps | 0 of 16 |
| version 2 start | slow | own 0.84 | -36.26% | 4851 to 15512 ps | 0 | 634 ns | 158 ns | 145.6 ps | 4.4 ps | 14 to 16 ps | 0 of 16 |
| version 2 start | slow | 0.70 | -50.00% | -9019 to 4733 ps | 0 | 704 ns | 38 ns | 148.0 ps | 2.0 ps | 5 to 16 ps | 0 of 16 |
| version 2 start | slow | 0.93 | -26.77% | -1755 to 10805 ps | 0 | 574 ns | 306 ns | 146.7 ps | 3.3 ps | 4 to 40 ps | 0 of 16 |
| version 2 start | fast | own 0.80 | -47.55% | -11183 to 2748 ps | 0 | 452 ns | 54 ns | 148.9 ps | 1.1 ps | 4 to 29 ps | 0 of 16 |
| version 2 start | fast | 0.70 | -55.90% | -7007 to 6202 ps | 0 | 464 ns | 46 ns | 150.8 ps | -0.8 ps | 5 to 31 ps | 2 of 16 |
| version 2 start | fast | 0.93 | -35.84% | -15220 to -1210 ps | 0 | 440 ns | 110 ns | 150.6 ps | -0.6 ps | 4 to 30 ps | 1 of 16 |
| (a) 300 uA | typ | own 0.94 | -41.75% | -8938 to 4749 ps | 0 | 464 ns | 286 ns | 147.6 ps | 2.4 ps | 3 to 73 ps | 0 of 16 |
| (a) 300 uA | typ | 0.70 | -64.54% | 251 to 11038 ps | 0 | 536 ns | 54 ns | 148.6 ps | 1.4 ps | 3 to 22 ps | 0 of 16 |
| (a) 300 uA | typ | 0.93 | -42.79% | -8919 to 4764 ps | 0 | 472 ns | 190 ns | 148.7 ps | 1.3 ps | 2 to 22 ps | 0 of 16 |
| (a) 300 uA | slow | own 0.84 | -44.09% | -9457 to 4372 ps | 0 | 628 ns | 70 ns | 147.4 ps | 2.6 ps | 5 to 16 ps | 0 of 16 |
| (a) 300 uA | slow | 0.70 | -57.62% | -5068 to 7915 ps | 0 | 672 ns | 46 ns | 146.3 ps | 3.7 ps | 5 to 16 ps | 0 of 16 |
| (a) 300 uA | slow | 0.93 | -34.61% | -13491 to 514 ps | 0 | 600 ns | 134 ns | 147.6 ps | 2.4 ps | 4 to 16 ps | 0 of 16 |
| (a) 300 uA | fast | own 0.80 | -49.30% | -9564 to 4182 ps | 0 | 446 ns | 62 ns | 151.1 ps | -1.1 ps | 7 to 30 ps | 1 of 16 |
| (a) 300 uA | fast | 0.70 | -57.64% | -7320 to 5969 ps | 0 | 460 ns | 46 ns | 150.4 ps | -0.4 ps | 5 to 30 ps | 1 of 16 |
| (a) 300 uA | fast | 0.93 | -37.78% | -13643 to 367 ps | 0 | 426 ns | 118 ns | 150.7 ps | -0.7 ps | 4 to 30 ps | 1 of 16 |
| (b) aligned start | typ | own 0.94 | -12.33 to -8.09% | 21 ps | 0 | 438 ns | 22 ns | 147.4 ps | 2.6 ps | 2 to 20 ps | 0 of 16 |
| (b) aligned start | typ | 0.70 | -36.04 to -32.09% | 21 ps | 0 | 574 ns | 14 ns | 131.7 ps | 18.3 ps | 19 to 20 ps | 0 of 16 |
| (b) aligned start | typ | 0.93 | -13.16 to -9.12% | 21 ps | 0 | 454 ns | 30 ns | 148.8 ps | 1.2 ps | 2 to 22 ps | 0 of 16 |
| (b) aligned start | slow | own 0.84 | -21.79 to -18.27% | 21 ps | 0 | 654 ns | 14 ns | 146.4 ps | 3.6 ps | 5 to 6 ps | 0 of 16 |
| (b) aligned start | slow | 0.70 | -35.53 to -31.96% | 21 ps | 0 | 710 ns | 14 ns | 146.6 ps | 3.4 ps | 5 to 6 ps | 0 of 16 |
| (b) aligned start | slow | 0.93 | -12.16 to -8.87% | 21 ps | 0 | 572 ns | 14 ns | 144.5 ps | 5.5 ps | 14 to 16 ps | 0 of 16 |
| (b) aligned start | fast | own 0.80 | -24.56 to -21.80% | 21 ps | 0 | 450 ns | 22 ns | 151.0 ps | -1.0 ps | 7 to 26 ps | 3 of 16 |
| (b) aligned start | fast | 0.70 | -33.71 to -31.51% | 21 ps | 0 | 464 ns | 14 ns | 147.6 ps | 2.4 ps | 27 to 30 ps | 0 of 16 |
| (b) aligned start | fast | 0.93 | -11.54 to -8.63% | 21 ps | 0 | 382 ns | 22 ns | 151.1 ps | -1.1 ps | 4 to 30 ps | 4 of 16 |
| (a)+(b) | typ | own 0.94 | -12.97 to -8.42% | 21 ps | 0 | 422 ns | 14 ns | 140.4 ps | 9.6 ps | 19 to 21 ps | 0 of 16 |
| (a)+(b) | typ | 0.70 | -36.23 to -32.32% | 21 ps | 0 | 560 ns | 14 ns | 132.7 ps | 17.3 ps | 19 to 20 ps | 0 of 16 |
| (a)+(b) | typ | 0.93 | -13.84 to -9.47% | 21 ps | 0 | 438 ns | 22 ns | 148.7 ps | 1.3 ps | 3 to 20 ps | 0 of 16 |
| (a)+(b) | slow | own 0.84 | -24.07 to -19.06% | 21 ps | 0 | 626 ns | 22 ns | 148.1 ps | 1.9 ps | 5 to 15 ps | 0 of 16 |
| (a)+(b) | slow | 0.70 | -36.72 to -32.53% | 21 ps | 0 | 678 ns | 14 ns | 148.3 ps | 1.7 ps | 5 to 6 ps | 0 of 16 |
| (a)+(b) | slow | 0.93 | -14.62 to -9.71% | 21 ps | 0 | 542 ns | 22 ns | 147.5 ps | 2.5 ps | 5 to 16 ps | 0 of 16 |
| (a)+(b) | fast | own 0.80 | -25.11 to -21.94% | 21 ps | 0 | 444 ns | 22 ns | 151.1 ps | -1.1 ps | 7 to 26 ps | 2 of 16 |
| (a)+(b) | fast | 0.70 | -34.25 to -31.63% | 21 ps | 0 | 458 ns | 14 ns | 147.9 ps | 2.1 ps | 27 to 30 ps | 0 of 16 |
| (a)+(b) | fast | 0.93 | -11.96 to -8.75% | 21 ps | 0 | 376 ns | 22 ns | 150.9 ps | -0.9 ps | 4 to 30 ps | 3 of 16 |
| (a)+(b), start after a hold | typ | own 0.94 | -12.99 to -8.43% | -6 ps | 0 | 422 ns | 14 ns | 140.7 ps | 9.3 ps | 19 to 21 ps | 0 of 16 |
| (a)+(b), start after a hold | typ | 0.70 | -36.25 to -32.32% | -6 ps | 0 | 560 ns | 14 ns | 132.7 ps | 17.3 ps | 19 to 20 ps | 0 of 16 |
| (a)+(b), start after a hold | typ | 0.93 | -13.85 to -9.47% | -6 ps | 0 | 438 ns | 22 ns | 148.9 ps | 1.1 ps | 3 to 20 ps | 0 of 16 |
| (a)+(b), start after a hold | slow | own 0.84 | -24.09 to -19.06% | -6 ps | 0 | 626 ns | 22 ns | 148.2 ps | 1.8 ps | 5 to 15 ps | 0 of 16 |
| (a)+(b), start after a hold | slow | 0.70 | -36.73 to -32.53% | -6 ps | 0 | 678 ns | 14 ns | 148.4 ps | 1.6 ps | 5 to 6 ps | 0 of 16 |
| (a)+(b), start after a hold | slow | 0.93 | -14.64 to -9.71% | -6 ps | 0 | 542 ns | 22 ns | 147.9 ps | 2.1 ps | 5 to 16 ps | 0 of 16 |
| (a)+(b), start after a hold | fast | own 0.80 | -25.12 to -21.94% | -6 ps | 0 | 444 ns | 22 ns | 150.7 ps | -0.7 ps | 7 to 26 ps | 2 of 16 |
| (a)+(b), start after a hold | fast | 0.70 | -34.27 to -31.64% | -6 ps | 0 | 458 ns | 14 ns | 148.0 ps | 2.0 ps | 27 to 30 ps | 0 of 16 |
| (a)+(b), start after a hold | fast | 0.93 | -11.98 to -8.75% | -6 ps | 0 | 376 ns | 22 ns | 150.9 ps | -0.9 ps | 4 to 30 ps | 5 of 16 |
| (a)+(b)+(c) difference | typ | own 0.94 | -2.45 to -1.22% | 21 ps | 2 to 4 | 462 ns | 176 ns | 139.9 ps | 10.1 ps | 19 to 23 ps | 0 of 16 |
| (a)+(b)+(c) difference | typ | 0.70 | -2.35 to -2.33% | 21 ps | 6 | 520 ns | 22 ns | 149.0 ps | 1.0 ps | 3 to 22 ps | 0 of 16 |
| (a)+(b)+(c) difference | typ | 0.93 | -2.45 to -2.36% | 21 ps | 3 to 4 | 470 ns | 32 ns | 149.1 ps | 0.9 ps | 3 to 20 ps | 0 of 16 |
| (a)+(b)+(c) difference | slow | own 0.84 | -2.37 to -2.18% | 21 ps | 3 to 4 | 546 ns | 46 ns | 143.0 ps | 7.0 ps | 14 to 16 ps | 0 of 16 |
| (a)+(b)+(c) difference | slow | 0.70 | -2.39 to -1.23% | 21 ps | 2 to 5 | 574 ns | 174 ns | 144.2 ps | 5.8 ps | 14 to 16 ps | 0 of 16 |
| (a)+(b)+(c) difference | slow | 0.93 | -2.38 to -2.07% | 21 ps | 2 to 5 | 558 ns | 84 ns | 146.3 ps | 3.7 ps | 5 to 16 ps | 0 of 16 |
| (a)+(b)+(c) difference | fast | own 0.80 | -2.40 to -2.27% | 21 ps | 5 | 468 ns | 20 ns | 151.0 ps | -1.0 ps | 5 to 28 ps | 15 of 16 |
| (a)+(b)+(c) difference | fast | 0.70 | -2.40 to -2.28% | 21 ps | 5 | 466 ns | 20 ns | 150.2 ps | -0.2 ps | 5 to 28 ps | 7 of 16 |
| (a)+(b)+(c) difference | fast | 0.93 | -2.46 to -2.27% | 21 ps | 3 | 416 ns | 16 ns | 150.9 ps | -0.9 ps | 5 to 26 ps | 3 of 16 |
| (a)+(b)+(c) k = 4 | typ | own 0.94 | -0.58% | 21 ps | 3 | 486 ns | 14 ns | 131.6 ps | 18.4 ps | 22 to 23 ps | 0 of 16 |
| (a)+(b)+(c) k = 4 | typ | 0.70 | -0.56% | 21 ps | 4 | 592 ns | 22 ns | 149.0 ps | 1.0 ps | 6 to 23 ps | 0 of 16 |
| (a)+(b)+(c) k = 4 | typ | 0.93 | -0.58% | 21 ps | 3 | 486 ns | 14 ns | 131.8 ps | 18.2 ps | 22 to 23 ps | 0 of 16 |
| (a)+(b)+(c) k = 4 | slow | own 0.84 | -0.64 to -0.63% | 21 ps | 5 | 714 ns | 22 ns | 148.1 ps | 1.9 ps | 6 to 16 ps | 0 of 16 |
| (a)+(b)+(c) k = 4 | slow | 0.70 | -0.63% | 21 ps | 6 | 818 ns | 18 ns | 149.0 ps | 1.0 ps | 6 to 17 ps | 0 of 16 |
| (a)+(b)+(c) k = 4 | slow | 0.93 | -0.62 to -0.60% | 21 ps | 5 | 710 ns | 30 ns | 147.8 ps | 2.2 ps | 16 to 17 ps | 0 of 16 |
| (a)+(b)+(c) k = 4 | fast | own 0.80 | -0.59 to -0.58% | 21 ps | 4 | 556 ns | 14 ns | 143.9 ps | 6.1 ps | 22 to 25 ps | 0 of 16 |
| (a)+(b)+(c) k = 4 | fast | 0.70 | -0.58 to -0.57% | 21 ps | 4 | 586 ns | 14 ns | 144.9 ps | 5.1 ps | 22 to 26 ps | 0 of 16 |
| (a)+(b)+(c) k = 4 | fast | 0.93 | -0.59 to -0.58% | 21 ps | 3 | 480 ns | 14 ns | 148.8 ps | 1.2 ps | 22 to 26 ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped | typ | own 0.94 | -0.04 to +0.04% | 21 ps | 2 to 3 | 324 ns | 48 ns | 166.1 ps | -16.1 ps | 97 to 99 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped | typ | 0.70 | -0.09 to -0.04% | 21 ps | 3 | 320 ns | 14 ns | 162.0 ps | -12.0 ps | 97 to 98 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped | typ | 0.93 | -0.04 to -0.02% | 21 ps | 3 | 326 ns | 14 ns | 162.9 ps | -12.9 ps | 97 to 98 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped | slow | own 0.84 | -0.13 to -0.07% | 21 ps | 5 to 6 | 482 ns | 62 ns | 226.1 ps | -76.1 ps | 84 to 85 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped | slow | 0.70 | -0.09 to -0.07% | 21 ps | 6 | 478 ns | 14 ns | 225.3 ps | -75.3 ps | 82 to 84 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped | slow | 0.93 | -0.10 to -0.09% | 21 ps | 5 | 438 ns | 14 ns | 225.4 ps | -75.4 ps | 82 to 84 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped | fast | own 0.80 | +0.00 to +0.03% | 21 ps | 3 to 4 | 364 ns | 62 ns | 175.8 ps | -25.8 ps | 93 to 94 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped | fast | 0.70 | -0.09 to +0.01% | 21 ps | 3 | 314 ns | 14 ns | 175.1 ps | -25.1 ps | 92 to 93 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped | fast | 0.93 | -0.07 to +0.02% | 21 ps | 3 to 4 | 354 ns | 48 ns | 175.7 ps | -25.7 ps | 92 to 94 ps | 16 of 16 |
| (a)+(b)+(c) k = 4, from the first | typ | own 0.94 | -0.02 to +0.03% | 21 ps | 2 to 3 | 456 ns | 96 ns | 163.4 ps | -13.4 ps | 98 to 99 ps | 16 of 16 |
| (a)+(b)+(c) k = 4, from the first | typ | 0.70 | +0.00% | 21 ps | 4 | 608 ns | 14 ns | 160.9 ps | -10.9 ps | 97 to 98 ps | 16 of 16 |
| (a)+(b)+(c) k = 4, from the first | typ | 0.93 | -0.02% | 21 ps | 3 | 470 ns | 14 ns | 160.6 ps | -10.6 ps | 97 to 98 ps | 16 of 16 |
| (a)+(b)+(c) k = 4, from the first | slow | own 0.84 | -0.11% | 21 ps | 5 | 690 ns | 14 ns | 222.5 ps | -72.5 ps | 83 to 84 ps | 16 of 16 |
| (a)+(b)+(c) k = 4, from the first | slow | 0.70 | -0.11% | 21 ps | 6 | 846 ns | 14 ns | 222.5 ps | -72.5 ps | 83 to 84 ps | 16 of 16 |
| (a)+(b)+(c) k = 4, from the first | slow | 0.93 | -0.07% | 21 ps | 5 | 694 ns | 14 ns | 224.5 ps | -74.5 ps | 83 to 84 ps | 16 of 16 |
| (a)+(b)+(c) k = 4, from the first | fast | own 0.80 | +0.00% | 21 ps | 4 | 604 ns | 14 ns | 172.9 ps | -22.9 ps | 92 to 93 ps | 16 of 16 |
| (a)+(b)+(c) k = 4, from the first | fast | 0.70 | -0.00% | 21 ps | 4 | 602 ns | 14 ns | 172.6 ps | -22.6 ps | 92 to 93 ps | 16 of 16 |
| (a)+(b)+(c) k = 4, from the first | fast | 0.93 | -0.02% | 21 ps | 3 | 464 ns | 14 ns | 172.4 ps | -22.4 ps | 92 to 93 ps | 16 of 16 |
| (a)+(b), first period as the steady one | typ | own 0.94 | -12.97 to -8.42% | 21 ps | 0 | 422 ns | 30 ns | 148.5 ps | 1.5 ps | 3 to 22 ps | 0 of 16 |
| (a)+(b), first period as the steady one | typ | 0.70 | -36.23 to -32.32% | 21 ps | 0 | 560 ns | 22 ns | 149.0 ps | 1.0 ps | 4 to 20 ps | 0 of 16 |
| (a)+(b), first period as the steady one | typ | 0.93 | -13.84 to -9.47% | 21 ps | 0 | 438 ns | 30 ns | 149.0 ps | 1.0 ps | 2 to 22 ps | 0 of 16 |
| (a)+(b), first period as the steady one | slow | own 0.84 | -24.07 to -19.06% | 21 ps | 0 | 618 ns | 22 ns | 148.0 ps | 2.0 ps | 5 to 16 ps | 0 of 16 |
| (a)+(b), first period as the steady one | slow | 0.70 | -36.72 to -32.53% | 21 ps | 0 | 678 ns | 14 ns | 147.1 ps | 2.9 ps | 5 to 6 ps | 0 of 16 |
| (a)+(b), first period as the steady one | slow | 0.93 | -14.62 to -9.71% | 21 ps | 0 | 534 ns | 14 ns | 144.8 ps | 5.2 ps | 14 to 16 ps | 0 of 16 |
| (a)+(b), first period as the steady one | fast | own 0.80 | -25.11 to -21.94% | 21 ps | 0 | 444 ns | 22 ns | 151.1 ps | -1.1 ps | 5 to 26 ps | 4 of 16 |
| (a)+(b), first period as the steady one | fast | 0.70 | -34.25 to -31.63% | 21 ps | 0 | 458 ns | 14 ns | 145.9 ps | 4.1 ps | 27 to 30 ps | 0 of 16 |
| (a)+(b), first period as the steady one | fast | 0.93 | -11.96 to -8.75% | 21 ps | 0 | 368 ns | 14 ns | 145.0 ps | 5.0 ps | 24 to 29 ps | 0 of 16 |
| (b)+(c) difference, first skipped, first period 0 ps short | typ | own 0.94 | -0.01 to +0.08% | 21 ps | 2 to 3 | 296 ns | 48 ns | 33.6 ps | 116.4 ps | unknown ps | 0 of 16 |
| (b)+(c) difference, first skipped, first period 0 ps short | typ | 0.70 | -0.07 to -0.02% | 21 ps | 3 | 294 ns | 14 ns | 21.4 ps | 128.6 ps | unknown ps | 0 of 16 |
| (b)+(c) difference, first skipped, first period 0 ps short | typ | 0.93 | -0.01 to +0.01% | 21 ps | 3 | 302 ns | 14 ns | 24.7 ps | 125.3 ps | unknown ps | 0 of 16 |
| (b)+(c) difference, first skipped, first period 0 ps short | slow | own 0.84 | -0.10 to -0.05% | 21 ps | 5 to 6 | 476 ns | 62 ns | 25.5 ps | 124.5 ps | unknown ps | 0 of 16 |
| (b)+(c) difference, first skipped, first period 0 ps short | slow | 0.70 | -0.06 to -0.05% | 21 ps | 6 | 486 ns | 14 ns | 22.8 ps | 127.2 ps | unknown ps | 0 of 16 |
| (b)+(c) difference, first skipped, first period 0 ps short | slow | 0.93 | -0.07 to -0.06% | 21 ps | 5 | 436 ns | 14 ns | 23.5 ps | 126.5 ps | unknown ps | 0 of 16 |
| (b)+(c) difference, first skipped, first period 0 ps short | fast | own 0.80 | +0.03 to +0.06% | 21 ps | 3 to 4 | 330 ns | 62 ns | 33.6 ps | 116.4 ps | unknown ps | 0 of 16 |
| (b)+(c) difference, first skipped, first period 0 ps short | fast | 0.70 | -0.07 to +0.03% | 21 ps | 3 to 4 | 314 ns | 48 ns | 32.6 ps | 117.4 ps | unknown ps | 0 of 16 |
| (b)+(c) difference, first skipped, first period 0 ps short | fast | 0.93 | -0.04 to +0.05% | 21 ps | 3 to 4 | 320 ns | 48 ns | 34.0 ps | 116.0 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short | typ | own 0.94 | -0.01 to +0.08% | 21 ps | 2 to 3 | 282 ns | 48 ns | 34.0 ps | 116.0 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short | typ | 0.70 | -0.08 to -0.02% | 21 ps | 3 to 4 | 314 ns | 48 ns | 21.5 ps | 128.5 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short | typ | 0.93 | -0.01 to +0.02% | 21 ps | 3 | 286 ns | 14 ns | 24.7 ps | 125.3 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short | slow | own 0.84 | -0.10 to -0.05% | 21 ps | 5 to 6 | 438 ns | 62 ns | 25.6 ps | 124.4 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short | slow | 0.70 | -0.06 to -0.05% | 21 ps | 6 | 454 ns | 14 ns | 23.0 ps | 127.0 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short | slow | 0.93 | -0.07 to -0.06% | 21 ps | 5 | 398 ns | 14 ns | 23.7 ps | 126.3 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short | fast | own 0.80 | +0.03 to +0.06% | 21 ps | 3 to 4 | 324 ns | 62 ns | 33.6 ps | 116.4 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short | fast | 0.70 | -0.07 to +0.03% | 21 ps | 3 to 4 | 310 ns | 50 ns | 32.6 ps | 117.4 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short | fast | 0.93 | -0.04 to +0.05% | 21 ps | 3 to 4 | 314 ns | 48 ns | 34.0 ps | 116.0 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 50 ps short | typ | own 0.94 | -0.01 to +0.08% | 21 ps | 2 to 3 | 282 ns | 46 ns | 70.1 ps | 79.9 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 50 ps short | typ | 0.70 | -0.08 to -0.02% | 21 ps | 3 to 4 | 314 ns | 48 ns | 57.2 ps | 92.8 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 50 ps short | typ | 0.93 | -0.01 to +0.01% | 21 ps | 3 | 286 ns | 14 ns | 62.0 ps | 88.0 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 50 ps short | slow | own 0.84 | -0.11 to -0.05% | 21 ps | 5 to 6 | 442 ns | 62 ns | 63.4 ps | 86.6 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 50 ps short | slow | 0.70 | -0.07 to -0.05% | 21 ps | 6 | 454 ns | 14 ns | 58.6 ps | 91.4 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 50 ps short | slow | 0.93 | -0.08 to -0.06% | 21 ps | 5 | 398 ns | 14 ns | 61.0 ps | 89.0 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 50 ps short | fast | own 0.80 | +0.03 to +0.06% | 21 ps | 3 to 4 | 324 ns | 62 ns | 62.0 ps | 88.0 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 50 ps short | fast | 0.70 | -0.07 to +0.03% | 21 ps | 3 to 4 | 308 ns | 48 ns | 63.2 ps | 86.8 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 50 ps short | fast | 0.93 | -0.04 to +0.05% | 21 ps | 3 to 4 | 314 ns | 48 ns | 63.3 ps | 86.7 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 100 ps short | typ | own 0.94 | -0.01 to +0.08% | 21 ps | 2 to 3 | 284 ns | 48 ns | 119.7 ps | 30.3 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 100 ps short | typ | 0.70 | -0.08 to -0.03% | 21 ps | 3 | 280 ns | 14 ns | 110.5 ps | 39.5 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 100 ps short | typ | 0.93 | -0.01 to +0.01% | 21 ps | 3 | 286 ns | 14 ns | 111.9 ps | 38.1 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 100 ps short | slow | own 0.84 | -0.11 to -0.05% | 21 ps | 5 to 6 | 442 ns | 62 ns | 122.9 ps | 27.1 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 100 ps short | slow | 0.70 | -0.07 to -0.05% | 21 ps | 6 | 454 ns | 14 ns | 118.2 ps | 31.8 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 100 ps short | slow | 0.93 | -0.08 to -0.06% | 21 ps | 5 | 398 ns | 14 ns | 120.6 ps | 29.4 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 100 ps short | fast | own 0.80 | +0.03 to +0.05% | 21 ps | 3 to 4 | 324 ns | 62 ns | 111.9 ps | 38.1 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 100 ps short | fast | 0.70 | -0.07 to +0.02% | 21 ps | 3 to 4 | 308 ns | 48 ns | 123.3 ps | 26.7 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 100 ps short | fast | 0.93 | -0.05 to +0.05% | 21 ps | 3 to 4 | 314 ns | 48 ns | 123.7 ps | 26.3 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V | typ | own 0.94 | -0.03 to -0.01% | 21 ps | 3 | 286 ns | 14 ns | 23.7 ps | 126.3 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V | typ | 0.70 | -0.45 to -0.02% | 21 ps | 2 to 4 | 328 ns | 110 ns | 95.2 ps | 54.8 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V | typ | 0.93 | -0.03 to -0.01% | 21 ps | 3 | 286 ns | 14 ns | 23.7 ps | 126.3 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V | slow | own 0.84 | -0.10 to -0.09% | 21 ps | 6 | 458 ns | 14 ns | 28.5 ps | 121.5 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V | slow | 0.70 | -0.15 to -0.13% | 21 ps | 6 | 454 ns | 14 ns | 34.6 ps | 115.4 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V | slow | 0.93 | -0.14 to -0.07% | 21 ps | 5 to 6 | 446 ns | 62 ns | 34.0 ps | 116.0 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V | fast | own 0.80 | -0.03 to +0.11% | 21 ps | 2 to 3 | 276 ns | 62 ns | 52.9 ps | 97.1 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V | fast | 0.70 | -0.10 to -0.05% | 21 ps | 3 to 4 | 322 ns | 62 ns | 26.0 ps | 124.0 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, first period 0 ps short, sized for 839 MHz/V | fast | 0.93 | -0.04 to +0.03% | 21 ps | 3 | 280 ns | 14 ns | 31.9 ps | 118.1 ps | unknown ps | 0 of 16 |
| (a)+(b), the corner's own release | typ | own 0.94 | -12.97 to -8.42% | 18 ps | 0 | 422 ns | 14 ns | 140.6 ps | 9.4 ps | 19 to 21 ps | 0 of 16 |
| (a)+(b), the corner's own release | typ | 0.70 | -36.23 to -32.32% | 18 ps | 0 | 560 ns | 14 ns | 132.7 ps | 17.3 ps | 19 to 20 ps | 0 of 16 |
| (a)+(b), the corner's own release | typ | 0.93 | -13.84 to -9.47% | 18 ps | 0 | 438 ns | 22 ns | 148.8 ps | 1.2 ps | 3 to 20 ps | 0 of 16 |
| (a)+(b), the corner's own release | slow | own 0.84 | -24.06 to -19.05% | 39 ps | 0 | 618 ns | 22 ns | 147.8 ps | 2.2 ps | 5 to 16 ps | 0 of 16 |
| (a)+(b), the corner's own release | slow | 0.70 | -36.71 to -32.53% | 39 ps | 0 | 678 ns | 14 ns | 146.9 ps | 3.1 ps | 5 to 6 ps | 0 of 16 |
| (a)+(b), the corner's own release | slow | 0.93 | -14.61 to -9.70% | 39 ps | 0 | 534 ns | 14 ns | 143.8 ps | 6.2 ps | 14 to 16 ps | 0 of 16 |
| (a)+(b), the corner's own release | fast | own 0.80 | -25.11 to -21.94% | 9 ps | 0 | 444 ns | 14 ns | 131.0 ps | 19.0 ps | 23 to 27 ps | 0 of 16 |
| (a)+(b), the corner's own release | fast | 0.70 | -34.26 to -31.64% | 9 ps | 0 | 458 ns | 14 ns | 149.4 ps | 0.6 ps | 27 to 31 ps | 0 of 16 |
| (a)+(b), the corner's own release | fast | 0.93 | -11.97 to -8.75% | 9 ps | 0 | 384 ns | 22 ns | 150.4 ps | -0.4 ps | 4 to 26 ps | 1 of 16 |
| (a)+(b)+(c) difference, first skipped, the corner's own release | typ | own 0.94 | -0.05 to +0.04% | 18 ps | 2 to 3 | 324 ns | 48 ns | 168.9 ps | -18.9 ps | 99 to 101 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped, the corner's own release | typ | 0.70 | -0.09 to -0.04% | 18 ps | 3 | 320 ns | 14 ns | 164.9 ps | -14.9 ps | 99 to 100 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped, the corner's own release | typ | 0.93 | -0.04 to -0.02% | 18 ps | 3 | 326 ns | 14 ns | 165.8 ps | -15.8 ps | 99 to 100 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped, the corner's own release | slow | own 0.84 | -0.11 to -0.03% | 39 ps | 4 to 6 | 458 ns | 142 ns | 87.8 ps | 62.2 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, the corner's own release | slow | 0.70 | -0.06 to -0.05% | 39 ps | 6 | 454 ns | 14 ns | 103.1 ps | 46.9 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, the corner's own release | slow | 0.93 | -0.07 to -0.05% | 39 ps | 5 | 398 ns | 14 ns | 100.7 ps | 49.3 ps | unknown ps | 0 of 16 |
| (a)+(b)+(c) difference, first skipped, the corner's own release | fast | own 0.80 | -0.05 to -0.03% | 9 ps | 3 to 4 | 372 ns | 62 ns | 190.9 ps | -40.9 ps | 117 ps | 16 of 16 |
| (a)+(b)+(c) difference, first skipped, the corner's own release | fast | 0.70 | -0.14 to -0.04% | 9 ps | 3 | 378 ns | 70 ns | 190.6 ps | -40.6 ps | 20 to 117 ps | 8 of 16 |
| (a)+(b)+(c) difference, first skipped, the corner's own release | fast | 0.93 | -0.13 to -0.03% | 9 ps | 3 to 4 | 384 ns | 70 ns | 190.8 ps | -40.8 ps | 21 to 117 ps | 9 of 16 |
| (d) Icp 0.5 x, R1 1 x | typ | own 0.94 | -35.94% | -10779 to 3173 ps | 0 | 496 ns | 174 ns | 207.5 ps | -57.5 ps | 24 to 46 ps | 11 of 16 |
| (d) Icp 0.5 x, R1 1 x | typ | 0.70 | -59.37% | -1983 to 10582 ps | 0 | 480 ns | 54 ns | 253.5 ps | -103.5 ps | 48 to 64 ps | 16 of 16 |
| (d) Icp 0.5 x, R1 1 x | typ | 0.93 | -36.98% | -10772 to 3180 ps | 0 | 496 ns | 150 ns | 188.1 ps | -38.1 ps | 27 to 47 ps | 12 of 16 |
| (d) Icp 0.5 x, R1 1 x | slow | own 0.84 | -36.26% | 4940 to 16915 ps | 0 | 684 ns | 168 ns | 285.3 ps | -135.3 ps | 4 to 56 ps | 14 of 16 |
| (d) Icp 0.5 x, R1 1 x | slow | 0.70 | -50.00% | -9019 to 4850 ps | 0 | 816 ns | 46 ns | 153.2 ps | -3.2 ps | 7 to 12 ps | 7 of 16 |
| (d) Icp 0.5 x, R1 1 x | slow | 0.93 | -26.77% | -1755 to 11422 ps | 0 | 640 ns | 210 ns | 265.5 ps | -115.5 ps | 8 to 48 ps | 15 of 16 |
| (d) Icp 0.5 x, R1 1 x | fast | own 0.80 | -47.55% | -11183 to 2786 ps | 0 | 628 ns | 54 ns | 175.2 ps | -25.2 ps | 15 to 28 ps | 16 of 16 |
| (d) Icp 0.5 x, R1 1 x | fast | 0.70 | -55.90% | -7007 to 6551 ps | 0 | 632 ns | 38 ns | 183.5 ps | -33.5 ps | 20 to 32 ps | 16 of 16 |
| (d) Icp 0.5 x, R1 1 x | fast | 0.93 | -35.84% | -15220 to -1210 ps | 0 | 616 ns | 126 ns | 164.6 ps | -14.6 ps | 9 to 21 ps | 14 of 16 |
| (d) Icp 0.35 x, R1 1.41 x | typ | own 0.94 | -45.24% | -7593 to 6162 ps | 0 | 656 ns | 302 ns | 148.1 ps | 1.9 ps | 8 to 21 ps | 0 of 16 |
| (d) Icp 0.35 x, R1 1.41 x | typ | 0.70 | -67.66% | 1716 to 13672 ps | 0 | 762 ns | 62 ns | 148.8 ps | 1.2 ps | 8 to 15 ps | 0 of 16 |
| (d) Icp 0.35 x, R1 1.41 x | typ | 0.93 | -46.28% | -7574 to 6179 ps | 0 | 664 ns | 238 ns | 145.0 ps | 5.0 ps | 8 to 16 ps | 0 of 16 |
| (d) Icp 0.35 x, R1 1.41 x | slow | own 0.84 | -43.15% | -13325 to 680 ps | 0 | 888 ns | 78 ns | 148.6 ps | 1.4 ps | 9 to 13 ps | 0 of 16 |
| (d) Icp 0.35 x, R1 1.41 x | slow | 0.70 | -56.70% | -5155 to 8384 ps | 0 | 984 ns | 46 ns | 151.8 ps | -1.8 ps | 9 to 13 ps | 1 of 16 |
| (d) Icp 0.35 x, R1 1.41 x | slow | 0.93 | -33.65% | 2275 to 15062 ps | 0 | 742 ns | 322 ns | 229.6 ps | -79.6 ps | 7 to 50 ps | 2 of 16 |
| (d) Icp 0.35 x, R1 1.41 x | fast | own 0.80 | -54.90% | -8502 to 5316 ps | 0 | 548 ns | 62 ns | 202.4 ps | -52.4 ps | 32 to 41 ps | 16 of 16 |
| (d) Icp 0.35 x, R1 1.41 x | fast | 0.70 | -63.25% | -4194 to 9053 ps | 0 | 544 ns | 54 ns | 244.0 ps | -94.0 ps | 41 to 51 ps | 16 of 16 |
| (d) Icp 0.35 x, R1 1.41 x | fast | 0.93 | -44.01% | -12628 to 1379 ps | 0 | 552 ns | 134 ns | 171.8 ps | -21.8 ps | 21 to 31 ps | 16 of 16 |
| (a)+(b)+(d) Icp 0.5 x, R1 1 x | typ | own 0.94 | -12.97 to -8.42% | 21 ps | 0 | 454 ns | 22 ns | 165.4 ps | -15.4 ps | 21 to 29 ps | 11 of 16 |
| (a)+(b)+(d) Icp 0.5 x, R1 1 x | typ | 0.70 | -36.23 to -32.32% | 21 ps | 0 | 480 ns | 14 ns | 225.5 ps | -75.5 ps | 57 to 59 ps | 16 of 16 |
| (a)+(b)+(d) Icp 0.5 x, R1 1 x | typ | 0.93 | -13.84 to -9.47% | 21 ps | 0 | 454 ns | 14 ns | 156.3 ps | -6.3 ps | 29 to 32 ps | 9 of 16 |
| (a)+(b)+(d) Icp 0.5 x, R1 1 x | slow | own 0.84 | -24.07 to -19.06% | 21 ps | 0 | 562 ns | 14 ns | 261.4 ps | -111.4 ps | 47 to 50 ps | 16 of 16 |
| (a)+(b)+(d) Icp 0.5 x, R1 1 x | slow | 0.70 | -36.72 to -32.53% | 21 ps | 0 | 782 ns | 14 ns | 149.5 ps | 0.5 ps | 12 ps | 0 of 16 |
| (a)+(b)+(d) Icp 0.5 x, R1 1 x | slow | 0.93 | -14.62 to -9.71% | 21 ps | 0 | 550 ns | 22 ns | 205.7 ps | -55.7 ps | 28 to 32 ps | 16 of 16 |
| (a)+(b)+(d) Icp 0.5 x, R1 1 x | fast | own 0.80 | -25.11 to -21.94% | 21 ps | 0 | 612 ns | 14 ns | 170.6 ps | -20.6 ps | 15 to 16 ps | 16 of 16 |
| (a)+(b)+(d) Icp 0.5 x, R1 1 x | fast | 0.70 | -34.25 to -31.63% | 21 ps | 0 | 634 ns | 14 ns | 171.2 ps | -21.2 ps | 29 to 30 ps | 16 of 16 |
| (a)+(b)+(d) Icp 0.5 x, R1 1 x | fast | 0.93 | -11.96 to -8.75% | 21 ps | 0 | 512 ns | 30 ns | 158.3 ps | -8.3 ps | 6 to 9 ps | 16 of 16 |
| (a)+(b)+(d) Icp 0.35 x, R1 1.41 x | typ | own 0.94 | -19.72 to -11.36% | 21 ps | 0 | 614 ns | 22 ns | 148.5 ps | 1.5 ps | 8 to 14 ps | 0 of 16 |
| (a)+(b)+(d) Icp 0.35 x, R1 1.41 x | typ | 0.70 | -44.56 to -35.58% | 21 ps | 0 | 750 ns | 14 ns | 142.0 ps | 8.0 ps | 13 to 14 ps | 0 of 16 |
| (a)+(b)+(d) Icp 0.35 x, R1 1.41 x | typ | 0.93 | -20.47 to -12.35% | 21 ps | 0 | 630 ns | 30 ns | 148.5 ps | 1.5 ps | 8 to 14 ps | 0 of 16 |
| (a)+(b)+(d) Icp 0.35 x, R1 1.41 x | slow | own 0.84 | -30.68 to -22.43% | 21 ps | 0 | 834 ns | 22 ns | 148.5 ps | 1.5 ps | 9 to 12 ps | 0 of 16 |
| (a)+(b)+(d) Icp 0.35 x, R1 1.41 x | slow | 0.70 | -44.71 to -36.23% | 21 ps | 0 | 956 ns | 14 ns | 149.5 ps | 0.5 ps | 13 ps | 0 of 16 |
| (a)+(b)+(d) Icp 0.35 x, R1 1.41 x | slow | 0.93 | -21.16 to -13.01% | 21 ps | 0 | 758 ns | 30 ns | 148.7 ps | 1.3 ps | 8 to 12 ps | 0 of 16 |
| (a)+(b)+(d) Icp 0.35 x, R1 1.41 x | fast | own 0.80 | -30.01 to -23.76% | 21 ps | 0 | 540 ns | 14 ns | 193.5 ps | -43.5 ps | 38 to 41 ps | 16 of 16 |
| (a)+(b)+(d) Icp 0.35 x, R1 1.41 x | fast | 0.70 | -38.61 to -33.23% | 21 ps | 0 | 546 ns | 14 ns | 230.9 ps | -80.9 ps | 42 to 44 ps | 16 of 16 |
| (a)+(b)+(d) Icp 0.35 x, R1 1.41 x | fast | 0.93 | -17.00 to -10.62% | 21 ps | 0 | 512 ns | 22 ns | 168.5 ps | -18.5 ps | 21 to 29 ps | 13 of 16 |

The aligned start alone makes the lock almost independent of the enable instant (a spread of 14 to 30
ns, against 38 to 306 ns for the version 2 start), and 300 uA takes another 6 to 32 ns off. Neither
moves tie_pp. The ring is released with C1 still short of its final charge, so the VCO starts 8 to 37%
slow and the phase enters the band on the loop's slow tail, with v of 2 to 30 ps. tie_pp then lands
between 150 ps - v and about 151 ps at every corner. The circuit being built, (a)+(b), has 5 of its 144
instants over 150 ps (all at fast, worst 151.1 ps), and where it passes it does so by 1 to 17 ps, not by
the 10 ps that the 140 ps budget asks for (1.3 to 17.3 ps). Its worst lock, 678 ns at slow, is over the
600 ns budget. A start after a hold (e0 -5.7 ps) moves tie_pp by less than 0.5 ps, but two more of its
instants then land just over 150 ps (7 of 144).

Held damping (half the pump current, or a third with R1 1.41 times) raises the phase margin from 36 to
42 degrees to 44 to 52 degrees (table below), but it makes tie_pp worse, 231 to 285 ps at worst. With
the weaker pump the loop needs longer to pull in the VCO's large error at the release, the phase runs
out by several ns, and it then swings through the band and undershoots (by 63 ps at typ, version 2
start, own fraction). The lock also grows, to as much as 984 ns at slow. The margins count the sampling
delay and the VCO's lag:

| Pump current, R1 | typ | slow | fast | typ at 839 MHz/V | slow at 839 MHz/V | fast at 839 MHz/V |
|---|---|---|---|---|---|---|
| 1 x, 1 x | 36.4 deg at 6.3 MHz | 42.4 deg at 4.9 MHz | 38.9 deg at 5.8 MHz | 33.5 deg at 6.9 MHz | 31.4 deg at 7.0 MHz | 35.2 deg at 6.7 MHz |
| 0.5 x, 1 x | 46.6 deg at 3.4 MHz | 49.2 deg at 2.7 MHz | 44.3 deg at 3.2 MHz | 46.1 deg at 3.7 MHz | 47.0 deg at 3.8 MHz | 44.3 deg at 3.6 MHz |
| 0.35 x, 1.41 x | 49.1 deg at 3.2 MHz | 52.0 deg at 2.5 MHz | 48.5 deg at 3.0 MHz | 48.0 deg at 3.5 MHz | 47.5 deg at 3.6 MHz | 47.7 deg at 3.4 MHz |

Taken on the first pulses after the release, the trim reads the held ring's short first period as
frequency. The difference of the first two pulses spans the first DIV period, so a 388 ps shortfall
reads as 2.4% and the trim leaves the VCO 1.2 to 2.5% slow. Taken after k = 4 comparisons the shortfall
is a quarter of that, and 0.6% is left. That form has no instant over 150 ps, but with 1.0 ps to spare
and a lock of up to 818 ns. With the first comparison passed over, both forms trim to within 0.13%, but
the shortfall is still there at the final release: DIV's second edge comes 367 ps early, the loop
corrects that phase step, and tie_pp is 161 to 226 ps at every instant. With the first period equal to
the steady one, the trimmed release stays inside the band from its first edge (tie_pp 34 ps at worst,
and v unknown because no edge before the lock edge is out of the band). With the first period 50 ps
short the worst is 70 ps, and with it 100 ps short 124 ps. The difference form also locks far sooner
than the k = 4 form, because each of its passes takes three comparisons instead of six. Sizing the trim
current for the highest Kvco (839 MHz/V) instead of typ's leaves up to 0.45% after six passes at slow
and 95 ps of tie_pp, so it stays sized on typ.

The two rows named for the corner's own release take its release values from the second set of cells (e0
of 18, 39 and 9 ps, and a first period 398 ps short, 53 ps long and 687 ps short at typ, slow and fast).
(a)+(b) then has 1 of 144 instants over 150 ps (150.4 ps at fast, 0.93). The trimmed start stays within
88 to 103 ps at slow, where the first period is nearly right, but it is over 150 ps at every instant at
typ (165 to 169 ps) and at 33 of the 48 at fast (up to 191 ps).

### Choice

We choose (a)+(b)+(c) with the trim's difference form taken on the second and third comparisons after
each aligned start, and with the ring's first period brought within 100 ps of its steady one. The rows
with that trim and a first period at most 100 ps short are the only ones in the table with none of their
instants over 150 ps and a worst tie_pp within the 140 ps budget: 34.0 ps with the first period equal to
the steady one, 70.1 ps with it 50 ps short and 123.7 ps with it 100 ps short (16.3 ps inside the
budget). Its worst lock is 454 ns (slow, 0.70), 146 ns inside the 600 ns budget, and typ's worst is 282
ns at its own fraction and 314 ns over the three. Without (a) the same trim gives the same tie_pp and
locks up to 32 ns later (486 ns at slow).

(a)+(b) alone does not give 0 instants over 150 ps. It needs the trim (c), which must bring the release
within about 0.1% of 125 MHz (it leaves 0.10% at worst here, in two to six passes), and the first
period's shortfall cut from 388 ps to 100 ps or less. The trim without the second change does not help
(161 to 226 ps), and the second change without the trim does not either (151.1 ps, 4 of 144 over). On
the second set of cells the release deck gives 398 ps at typ and 687 ps at fast, so the VCO's gated
start has to change at those two corners, and slow (53 ps long) already meets it. Sized on typ's Kvco
the trim overshoots at slow, whose Kvco is 26% lower, and takes five or six passes there.

### Model bench with the aligned start

While the study ran, the model bench's lock case and its sweeps ran with the aligned start: the
precharge, then the release with e0 and the first period's shortfall from the bench's own release deck
at the corner. The table below is that run. The aligned start has not joined the top level (see "On
transistors" below), so the model bench now runs its lock case and sweeps as the top level is wired,
with the version 2 start. Its release deck now runs only for the study (`make aligned-study` passes
`--at release=1`), and CI's runs leave it out. The loop without the doubler has no retimer and starts
as version 2 did in both. The figures that the aligned runs added or changed:

| Figure | Meaning |
|---|---|
| lock_ns, tie_pp_ps, lock_step_ps | lock case at the pll bench's EN instant |
| lock_worst_ns, tie_worst_ps, tie_over_150 | worst lock and tie_pp over 16 EN instants 2 ns apart, and how many of the 16 pass 150 ps |
| lock_offsets_worst_ns, lock_spread_pct, tie_fail_pct | the same 16 with V_PRE -20 and +20 mV at eight of the instants: worst lock, spread of lock against lock_ns, share of the 32 runs over 150 ps |
| release_e0_ps, release_short_ps, release_pfd_lead_ns | the release deck (with `--at release=1` only): e0, the first DIV period's shortfall against the steady one, and the PFD's release ahead of edge N |
| release_error_pct, release_model_e0_ps | the lock case at the release into the closed loop: the VCO's frequency error, and e0 as the model's PFD sees it |

| Figure | typ | slow | fast |
|---|---|---|---|
| lock_ns | 490.2 ns | 666.3 ns | 442.2 ns |
| tie_pp_ps | 133.5 ps | 138.9 ps | 132.9 ps |
| lock_worst_ns | 500.2 ns | 680.3 ns | 452.2 ns |
| tie_worst_ps | 135.3 ps | 140.7 ps | 133.6 ps |
| tie_over_150 | 0 | 0 | 0 |
| lock_offsets_worst_ns | 544.2 ns | 708.3 ns | 464.2 ns |
| tie_fail_pct | 0% | 0% | 0% |
| release_e0_ps | 17.9 ps | 39.4 ps | 9.1 ps |
| release_short_ps | 397.6 ps | -52.9 ps | 686.5 ps |
| release_error_pct | -19.2% | -29.7% | -29.7% |
| precharge_fraction, i_pre_ua | 0.85, 291 uA | 0.76, 225 uA | 0.73, 321 uA |
| CPU time, version 2 start in the lock case, 8 instants | 698 s | 679 s | 747 s |
| CPU time, aligned start and 16 instants | 814 s | 785 s | 837 s |

In the aligned runs the lock case kept tie_pp within 150 ps at all 16 instants at every corner, by 9.3
ps at slow, which the study's sweep over the fractions does not confirm (5 of 144 over at fast). The CPU
time is that of `signoff sim` for one corner, with the three corners running together on 8 cores beside
other work (load average 25 to 59), so the wall times (19 to 20 minutes, against 5 to 11 minutes before)
say little. The release deck adds about 88 s of CPU at typ, after the VCO deck in the same thread, and
the loop model's runs grow from 35 to 43, three at a time instead of two.

### On transistors

The release bench over 20 mismatch samples at typ (`make release-mismatch` on commit 67a2535, core
extracted, retimer, VCO and divider on their schematics) gave e0 of 5.7 to 34.3 ps at the first start
and 4.0 to 31.9 ps after a hold, none negative. With VCTL held at the nominal lock voltage, the ring's
first DIV period spread from 12.1 to 22.7 ns over the samples, because mismatch moves the VCO's V-to-I
offset, so the run gives no first-period shortfall; e0 does not depend on it. The frequency error that
mismatch leaves at the release, between the precharge's replica and the VCO, was not run.

`make aligned` runs the pll bench with the aligned start in the top level (benches/pll_aligned.sp) at
the three corners, with EN at the bench's 50 ns and 16 ns later. On the files of commit c4ad6af (core
extracted, other blocks on their schematics) it ended in SIGNOFF FAIL, on tie_pp at typ and on the 600
ns budget at slow:

| Corner | EN at | Lock | tie_pp | v | Error at release | e0 |
|---|---|---|---|---|---|---|
| typ | 50 ns | 493.2 ns | 150.03 ps | 28.0 ps | -5.24% | 15.9 ps |
| typ | 66 ns | 509.2 ns | 129.2 ps | 24.7 ps | -5.19% | 16.2 ps |
| slow | 50 ns | 661.6 ns | 149.1 ps | 3.9 ps | -9.50% | 37.9 ps |
| slow | 66 ns | 669.6 ns | 134.4 ps | 22.6 ps | -9.59% | 37.7 ps |
| fast | 50 ns | 445.0 ns | 145.2 ps | 34.2 ps | -9.49% | 7.0 ps |
| fast | 66 ns | 445.0 ns | 147.4 ps | 29.6 ps | -9.55% | 7.1 ps |

The error at release is the VCO's frequency over the four CLKOUT periods after its first. Runs on
earlier working files (retimer before its designed offset, precharge at about 240 uA) gave the same
shape, and one of them is used below because its typ run ended at 1.8 us with the settled phase
resolved finely enough to show the cliff.

The release is the same at both instants, but the VCO starts 5 to 10% slow, the phase falls behind by
up to 4.4 ns at slow and creeps back on the R1 C1 tail with a time constant of about 110 ns at typ and 130 ns
at slow. The first edge inside the band then carries almost 150 ps, and tie_pp is that residue plus the
settled excursion. Such a figure hangs on the settled phase itself: ending the same typ run at 1.3 to
1.5 us instead of 1.8 us moves the settled phase by 1 to 3 ps and takes tie_pp from 125.7 to 152.9 ps,
because one more comparison counts as inside the band (a run on the earlier working files). On commit
c4ad6af the bench's own instant reads 150.03 ps at typ and 149.1 ps at slow. This is AS-1 as the review found it, and the study above says the same (5 of 144 instants
over with the corner's fractions). The aligned start therefore stays out of the top level until the
trim and the ring's first period are built. Its blocks are built and benched: the retimer, stage 6's
run gate with its start kick and the divider's reset (release bench at every corner, rows release_e0
and release_e0_second), and in the top level the gated stage and the reset are tied to run.

The top level as wired, version 2's start with the precharge at its new current, at both instants
(`signoff sim signoff/thistle_lock.toml pll --corner CORNER`, which runs both since the second-instant
rows exist; build/runs/v2-CORNER on the working files of the landing):

| Corner | EN at | Lock | tie_pp | v | Residue at lock | Bias kick after PRE falls |
|---|---|---|---|---|---|---|
| typ | 50 ns | 444.6 ns | 141.4 ps | 25.5 ps | 138.9 ps | 1.19 mV |
| typ | 66 ns | 444.6 ns | 140.8 ps | 23.8 ps | 138.0 ps | 1.23 mV |
| slow | 50 ns | 684.6 ns | 136.9 ps | 20.4 ps | 140.2 ps | 0.48 mV |
| slow | 66 ns | 684.6 ns | 135.4 ps | 21.2 ps | 137.7 ps | 0.68 mV |
| fast | 50 ns | 428.5 ns | 132.4 ps | 23.5 ps | 126.5 ps | 0.58 mV |
| fast | 66 ns | 428.5 ns | 129.2 ps | 28.8 ps | 125.6 ps | 0.60 mV |

Both instants start the precharge on opposite REF edges and give the same lock, because the precharge
ends on its own comparator and the PFD is released at DONE. The figures sit on the same cliff: at fast
the edge before the lock edge lies 150.00 ps from the settled phase, and with the run ended at 1.6 us
it counts as inside, so lock comes at 412.5 ns and tie_pp reads 152.0 ps. tie_pp is met at both
instants at every corner, by a few ps that the measurement's own resolution can take away, and the
600 ns lock budget is missed at slow. The bias kick after PRE falls is the largest change of the VCO's
VREF in the 300 ns after PRE falls, pump pulses included (R7; the precharge bench alone gives 0.21,
0.40 and 0.11 mV).

### Trim block

The trim is built as a block (cells/trim.spice) in the form that needs no memory of a pulse: after
each aligned start it reads the pulse at the second comparison, edge N+2 against DIV's third rise d2,
whose width is e0 plus 32 ns times the VCO's frequency error, and turns it into charge on C1. A counter
on REF2X_PFD's falls opens a window from the second fall after EN_PFD's rise to the third, once per
EN_PFD high, and a second counter on DIV's falls keeps the DIV side shut until d1 has fallen, so that a
VCO a third slow does not put d1 in the window. The block's own small TSPC detector is held reset
outside the window. UP and DN steer a source and a sink of about 275 uA (23 fingers, from a 20 uA copy
of IBVCO) between VZ and a dump path, and both conduct through the detector's reset, so the charge is
linear through zero. With the switches on UP xor DN instead, a 100 ps offset of DIV gave no charge at
all at typ (doc/failures/trim-xor_dead_band.md). The current is sized so that one pass removes the
error at typ's Kvco over C1 and C2 together (52.2 pF, measured).

| Figure (trim bench) | typ | slow | fast | Row |
|---|---|---|---|---|
| Share of the error one pass removes, DIV late / early | 1.000 / 1.005 | 0.635 / 0.613 | 1.035 / 1.074 | trim_gain_up, trim_gain_dn: 0.7 to 1.3 |
| Current on UP / DN | 275.9 / 277.3 uA | 257.3 / 248.4 uA | 286.5 / 297.5 uA | |
| Charge with N+2 and d2 coincident | -0.63 fC | +3.80 fC | -1.49 fC | trim_offset: within 5 fC |
| Charge from a pulse pair at N+1 and N+3 | 0.19 fC | 0.55 fC | 0.11 fC | trim_outside: within 1 fC |
| Current into VZ with TRIM low | 0.013 nA | 0.002 nA | 0.31 nA | trim_idle: within 10 nA |
| VDDA current with TRIM high / low | 608 uA / 8.6 nA | 545 uA / 0.19 nA | 659 uA / 471 nA | |

The rows need 0.7 to 1.3 because four passes bring a release 25% slow within 0.2% only if each leaves
at most 30% of the error. At slow a pass removes 0.61 to 0.64 of it: IBVCO is the pump's copy of the
fixed 10 uA bias, so the current stays within -7% to +8% over the corners, while Kvco is 25% lower at
slow (555.7 against 739.2 MHz/V, vco bench) and the filter 10% larger. The two trim_gain rows are
therefore missed at slow and stand in signoff/pending. A bias that follows 1/Kvco is not in the block.

### Trim passes in the loop model

The passes were modelled with the block's form: the model's trim (model/trim.sv, form 2 with k = 2)
charges C1 at the second comparison after each release, with no band, and the last release closes the
loop. Two release sequences were compared (plusargs arm_edges and pass_falls of
model/aligned_start.sv). The controller as written for the block arms the first release at the fourth
REF rise after DONE (two synchroniser flops, its own, then a cycle with the ring held) and holds ARM
high for two REFBUF cycles and low for one, so the ring stands from REF2X rise N+4 to N+6. The shorter
sequence arms at DONE itself and holds the ring from N+4 to N+5, which needs ARM on both REFBUF
edges. The study's group `passes` gives, over 16 EN instants at the corners' own precharge fractions
and at 0.70 and 0.93, with typ's e0 of 21 ps and a trim current sized on typ:

| Means | Error at release | tie_pp, worst | Instants over 150 ps | Lock, worst at typ / slow / fast |
|---|---|---|---|---|
| Controller as written, four passes, first period as the steady one | -0.11 to +0.08% | 42.8 ps | 0 of 144 | 640 / 684 / 626 ns |
| Controller as written, four passes, first period 50 ps short | -0.26 to -0.08% | 94.3 ps | 0 of 144 | 640 / 684 / 626 ns |
| Controller as written, four passes, first period 100 ps short | -0.41 to -0.23% | 178.6 ps | 48 of 144 | 640 / 684 / 626 ns |
| Controller as written, three passes, first period 50 ps short | -0.57 to -0.00% | 142.6 ps | 0 of 144 | 544 / 668 / 530 ns |
| From DONE, five-period passes, four passes, first period 50 ps short | -0.26 to -0.08% | 93.1 ps | 0 of 144 | 462 / 506 / 448 ns |
| From DONE, five-period passes, three passes, first period 50 ps short | -0.55 to +0.02% | 147.6 ps | 0 of 144 | 382 / 504 / 368 ns |
| From DONE, five-period passes, four passes, first period 100 ps short | -0.41 to -0.24% | 177.6 ps | 48 of 144 | 462 / 506 / 448 ns |

With the first DIV period 50 ps short, four passes keep the trimmed release inside the band from its
first edge at every instant, 57 ps inside the limit. Three passes leave slow 0.4 to 0.57% slow and
reach 147.6 ps. A shortfall of 100 ps puts 48 of the 144 instants over 150 ps, because the short
first period is a phase step of its own size when the loop closes. The controller as written locks in
626 to 684 ns, over the 600 ns budget at every corner; armed at DONE and with five-period passes the
same four passes lock in 448 to 506 ns. The VCO's held start gives 405 ps at typ and 688 ps at fast
(release bench), so the trim cannot join the top level until the first period is within about 50 ps
at every corner. doc/failures/vco-first_lap_bias.md splits that error into the starving bias's
channel charge (-402, -219 and -454 ps at typ, slow and fast) and the start kick (+85, +144 and +72 ps
once the bias is right), and records the changes tried: the closest gave +61, +156 and -144 ps but
moved e0 to 130 ps at slow, past its 50 ps row, because the retimer's gate-only replica cannot copy a
first CK edge that waits for the ring's own current. A later change holds the ring's bias through the
hold with copies on X and NB, drops the kick, and gives the retimer's replica its own copy of the
VCO's bias (doc/failures/vco-held_bias_charge.md). It gave +16.8, +41.3 and -43.3 ps with e0 of 10.5,
29.2 and 8.5 ps, but it also moved the top level's ring, which starts by itself as VCTL climbs: in a
clean-clone CI run of the merge (commit 19ed562) the pll bench at fast read 149.3 ps and the model
bench's sweep 151.0 ps at fast, over model_tie_worst. It is therefore not in the cells, and joins with the aligned start.

The controller's passes as written (four passes after the precharge, TRIM high and the loop held
open through them) passed the logic bench (1490 checks) and the flow, but they are not in rtl/.
In the top level as wired, which starts as version 2 does, they hold the loop open for 13 REFBUF cycles
with no trim to use them: the pll bench at typ then locked in 1004.6 ns at both instants and gave
tie_pp of 151.7 ps at EN 66 ns (working files with the passes in rtl/, core extracted).

The whole chain was run once on transistors: the pll bench with the aligned start in the top level
(benches/pll_aligned.sp), the trim block wired to REF2X_PFD, DIV, EN_PFD, IBVCO and VZ, and the
controller's four passes in the logic (typ, EN at 50 ns, core extracted, the rest on schematics;
working files over commit 03db2f7). The passes took the release from -16% to -1.24%, which is the
first period's 405 ps shortfall read as frequency at the second comparison (405 ps over 32 ns), as the
model predicts. The phase then entered the band on the slow tail again: lock 733.2 ns, tie_pp 135.6
ps, v 28.9 ps, residue 132.9 ps, e0 15.3 ps, and a 2.3 mV excursion of the VCO's bias after the
release. The run took about 31 minutes of CPU, three times the pll bench's.

### Where these figures come from

Two sets of working files over commit 9e5da3b were used, because the VCO, retimer and precharge cells
changed while the study ran. The first set had the VCO's first start kick, and the second the widened
one, with the precharge block's later charge current. The release bench figures are `signoff sim
signoff/thistle_lock.toml release --corner CORNER` (transistors, doubler, PFD and pump extracted,
retimer, VCO and divider on their schematics). The study's block parameters are the model bench's at
typ, slow and fast on the first set (`signoff sim signoff/thistle_lock.toml model --corner CORNER --out
build/model-CORNER`), its rows with the corner's own release values take those from the model bench on
the second set (build/model4-CORNER), and the model bench figures above are that second run. The tables
were made with

    python3 -m measure.fast_lock_study build/model-typ build/model-slow build/model-fast \
        --work build/study/w --tables aligned --means start,aligned,trim,damping,period,own \
        --release build/model4-typ build/model4-slow build/model4-fast

`make aligned-study` runs the model bench at the three corners and then the same study on those
runs, block parameters and own release values alike.

The trim block's figures are `signoff sim signoff/thistle_lock.toml trim --corner CORNER` on the
working files of the landing that added it (trim, filter and VCO on their schematics). The passes
study ran on the model bench's folders of the clean-clone CI run of commit 67a2535, with
`python3 -m measure.fast_lock_study RUN-typ RUN-slow RUN-fast --tables aligned --means passes` on the
same working files. The chain on transistors was `signoff sim signoff/runs/aligned_start.toml
pll_aligned --corner typ --at en_at=50n` on working files that also carried the block in that bench's
top level and the passes in rtl/.

