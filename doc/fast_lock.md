# Fast lock

With FASTLOCK high, every rise of EN starts a precharge of the loop filter. The precharge block drives
a current into the C1 node (VZ), and C2 follows through R1, until VZ reaches V_PRE. Meanwhile the
controller holds the PFD reset, so neither pump switch is on. The block raises DONE once its charge
switch is off, and DONE releases the PFD at once. The VCO then starts a little below 125 MHz instead
of from standstill, and the loop only has to close the rest.

We set V_PRE so that the VCO runs at 0.85 x 125 MHz after the precharge, at every corner. We call
that ratio the precharge fraction. The gear shift (pump current times K with R1 over sqrt(K)) was
studied in the loop model only. It would take another 90 to 160 ns off the lock, but no K above 1
keeps 40 degrees of phase margin at the highest-Kvco crossing, so it is not built.

## Operating point

| Corner | V_PRE for 0.85 | VCO lock voltage | Kvco at 125 MHz | Lock, pll bench's EN instant | Worst over EN | Worst over EN and V_PRE +-20 mV | TIE over 150 ps (24 runs) |
|---|---|---|---|---|---|---|---|
| typ | 0.485 V | 0.510 V | 745 MHz/V | 554 ns | 612 ns | 622 ns | 4% |
| slow | 0.483 V | 0.515 V | 581 MHz/V | 730 ns | 750 ns | 756 ns | 4% |
| fast | 0.512 V | 0.541 V | 652 MHz/V | 450 ns | 500 ns | 502 ns | 12% |

These are loop-model figures with the parameters of the model bench at each corner, including the
precharge block's own charge current and delays (138, 117 and 158 uA at typ, slow and fast), and with
V_PRE placed at the fraction 0.85 on that corner's VCO table. V_PRE is VZ where the charge stops,
and VCTL settles about 2 mV below it once R1 has equalised the two capacitors.

The charge time is dead time for the lock: 52 pF to 0.49 V at 138 uA takes about 185 ns, a third of
the lock at typ, and the 500 ns budget at typ is missed. With 300 uA the same operating point locks in
434, 574 and 364 ns at worst over the EN instants at typ, slow and fast (see "Choosing the fraction"),
but the loop then catches the frequency within a few comparisons from about 0.825 up, and entering the
band that fast fails tie_pp at fast in a quarter to a half of the EN instants. A larger current
therefore needs a lower fraction (0.80 keeps every corner at 0% there, with a worst lock of 528, 614
and 396 ns), and the fraction has to be chosen again for whatever current the block ends up with.

## How the aided lock goes

When the PFD is released, the VCO runs about 19 MHz slow at typ. The first comparisons give long UP
pulses, and the voltage they drop across R1 carries the VCO past 125 MHz, to about 130 MHz at typ.
The frequency then comes back on the closed loop's slow pole (about 100 ns) as C1 takes the last of
its charge. That return takes most of the 300 to 370 ns between release and lock at typ. The edge
that enters the 150 ps band still comes in on that tail, so v, the phase moved over the period before
the lock edge, is 10 to 26 ps against 3 to 15 ps without the aid. That is not yet the large v that
would take tie_pp clear of 150 ps.

The lock after release does not depend much on the fraction between about 0.75 and 0.9, because the
overshoot and the return are set by the pump and the filter more than by the start. Above about 0.925
the loop can catch the frequency within a few comparisons, and the lock then drops by 100 to 300 ns
depending on where the first reference edge falls after the release, which is set by the EN instant.

## Choosing the fraction

Each cell gives V_PRE, the lock at the pll bench's EN instant (50.05 ns), the best and worst lock over
eight EN instants across one reference period, and the share of those eight whose tie_pp passes
150 ps. The doubled loop repeats every 16 ns, so the eight instants are 0, 4, 8, 12, 18, 22, 26 and
30 ns after the pll bench's, which gives eight distinct phases of the comparison.

With the block's charge currents:

| Fraction | typ | slow | fast |
|---|---|---|---|
| 0.650 | 0.450 V, 586 ns, 586 to 632 ns, 0% | 0.440 V, 770 ns, 770 to 808 ns, 0% | 0.471 V, 458 ns, 458 to 504 ns, 12% |
| 0.700 | 0.459 V, 626 ns, 590 to 636 ns, 0% | 0.451 V, 794 ns, 768 to 814 ns, 0% | 0.482 V, 506 ns, 462 to 508 ns, 12% |
| 0.750 | 0.468 V, 602 ns, 560 to 622 ns, 0% | 0.462 V, 714 ns, 686 to 756 ns, 0% | 0.492 V, 490 ns, 450 to 512 ns, 0% |
| 0.775 | 0.472 V, 602 ns, 562 to 624 ns, 0% | 0.467 V, 690 ns, 680 to 758 ns, 0% | 0.497 V, 482 ns, 442 to 504 ns, 12% |
| 0.800 | 0.476 V, 586 ns, 556 to 626 ns, 0% | 0.472 V, 666 ns, 666 to 752 ns, 0% | 0.502 V, 474 ns, 436 to 498 ns, 0% |
| 0.825 | 0.480 V, 570 ns, 550 to 612 ns, 0% | 0.478 V, 746 ns, 652 to 746 ns, 0% | 0.507 V, 458 ns, 438 to 500 ns, 12% |
| 0.850 | 0.485 V, 554 ns, 534 to 612 ns, 0% | 0.483 V, 730 ns, 656 to 750 ns, 0% | 0.512 V, 450 ns, 422 to 500 ns, 12% |
| 0.875 | 0.489 V, 538 ns, 520 to 606 ns, 0% | 0.488 V, 714 ns, 642 to 752 ns, 0% | 0.517 V, 442 ns, 424 to 502 ns, 0% |
| 0.900 | 0.493 V, 506 ns, 506 to 600 ns, 0% | 0.494 V, 682 ns, 628 to 738 ns, 0% | 0.522 V, 426 ns, 426 to 504 ns, 0% |
| 0.925 | 0.497 V, 474 ns, 268 to 484 ns, 12% | 0.499 V, 658 ns, 632 to 742 ns, 0% | 0.526 V, 394 ns, 278 to 444 ns, 0% |
| 0.950 | 0.502 V, 426 ns, 294 to 494 ns, 0% | 0.504 V, 634 ns, 346 to 634 ns, 12% | 0.531 V, 362 ns, 280 to 460 ns, 0% |

With 300 uA of charge current at every corner (the block's own delays):

| Fraction | typ | slow | fast |
|---|---|---|---|
| 0.650 | 0.450 V, 554 ns, 526 to 556 ns, 0% | 0.440 V, 650 ns, 648 to 686 ns, 0% | 0.471 V, 426 ns, 424 to 454 ns, 12% |
| 0.700 | 0.459 V, 538 ns, 512 to 558 ns, 0% | 0.451 V, 634 ns, 634 to 680 ns, 0% | 0.482 V, 426 ns, 350 to 436 ns, 0% |
| 0.750 | 0.468 V, 522 ns, 498 to 544 ns, 0% | 0.462 V, 618 ns, 560 to 638 ns, 0% | 0.492 V, 402 ns, 302 to 428 ns, 0% |
| 0.775 | 0.472 V, 522 ns, 482 to 544 ns, 0% | 0.467 V, 602 ns, 536 to 622 ns, 0% | 0.497 V, 394 ns, 254 to 420 ns, 12% |
| 0.800 | 0.476 V, 506 ns, 474 to 528 ns, 0% | 0.472 V, 586 ns, 504 to 614 ns, 0% | 0.502 V, 378 ns, 206 to 396 ns, 0% |
| 0.825 | 0.480 V, 378 ns, 310 to 484 ns, 0% | 0.478 V, 562 ns, 464 to 606 ns, 0% | 0.507 V, 362 ns, 200 to 380 ns, 25% |
| 0.850 | 0.485 V, 330 ns, 198 to 434 ns, 12% | 0.483 V, 538 ns, 400 to 574 ns, 0% | 0.512 V, 346 ns, 194 to 364 ns, 50% |
| 0.875 | 0.489 V, 250 ns, 216 to 418 ns, 0% | 0.488 V, 506 ns, 208 to 542 ns, 0% | 0.517 V, 330 ns, 196 to 366 ns, 25% |
| 0.900 | 0.493 V, 226 ns, 172 to 404 ns, 12% | 0.494 V, 474 ns, 194 to 544 ns, 12% | 0.522 V, 298 ns, 190 to 358 ns, 12% |
| 0.925 | 0.497 V, 314 ns, 190 to 390 ns, 12% | 0.499 V, 410 ns, 206 to 512 ns, 0% | 0.526 V, 242 ns, 184 to 360 ns, 25% |
| 0.950 | 0.502 V, 378 ns, 186 to 422 ns, 0% | 0.504 V, 266 ns, 192 to 498 ns, 12% | 0.531 V, 178 ns, 178 to 370 ns, 12% |

and against V_PRE 20 mV either way at 0.85 with 300 uA:

| Corner | Aid | V_PRE | Lock, V_PRE - 20 mV | Lock | Lock, V_PRE + 20 mV | Worst of the 24 | TIE over 150 ps |
|---|---|---|---|---|---|---|---|
| typ | precharge | 0.485 V | 496 to 542 ns | 198 to 434 ns | 194 to 424 ns | 542 ns | 4% |
| slow | precharge | 0.483 V | 560 to 638 ns | 400 to 574 ns | 200 to 506 ns | 638 ns | 0% |
| fast | precharge | 0.512 V | 302 to 428 ns | 194 to 364 ns | 178 to 370 ns | 428 ns | 25% |

With the block's currents the worst lock over the EN instants is flat from 0.75 to 0.9 at every
corner: it moves by under 30 ns there. Below 0.75 it grows, and at slow it passes 800 ns. A 20 mV step
of V_PRE is about 0.12 of the fraction at typ and 0.10 at slow and fast, so the whole +-20 mV range
spans most of the plateau. We took 0.85 for three reasons:

- Its -20 mV side (about 0.73 at typ, 0.76 at slow and fast) stays on the plateau at every corner, so
  the worst lock over the EN instants and V_PRE +-20 mV is within 10 ns of the worst at nominal V_PRE.
- Its +20 mV side (0.97, 0.95 and 0.95) stays below 125 MHz at every corner. That side leaves the
  plateau, but only towards a shorter lock, which is why lock_spread_pct is large at typ (61%) while
  the worst lock hardly moves.
- At the pll bench's EN instant the lock moves smoothly with V_PRE, by about 4 ns a mV at typ
  (554 ns at 0.85, 538 ns at 0.875), so a few mV between the block and the model cost a few percent
  of the model agreement, not a cycle slip.

The replica's V_PRE has to stay within the +-20 mV about these values. A V_PRE that comes out low
only costs lock time, slowly, until the fraction falls under 0.75. One that comes out high could
start the VCO above 125 MHz.

The same operating point against V_PRE 20 mV either way, each over the eight EN instants:

| Corner | Aid | V_PRE | Lock, V_PRE - 20 mV | Lock | Lock, V_PRE + 20 mV | Worst of the 24 | TIE over 150 ps |
|---|---|---|---|---|---|---|---|
| typ | precharge | 0.485 V | 576 to 622 ns | 534 to 612 ns | 264 to 518 ns | 622 ns | 4% |
| slow | precharge | 0.483 V | 678 to 756 ns | 656 to 750 ns | 346 to 618 ns | 756 ns | 4% |
| fast | precharge | 0.512 V | 448 to 502 ns | 422 to 500 ns | 264 to 460 ns | 502 ns | 12% |
| typ | precharge and gear K = 2 | 0.485 V | 432 to 478 ns | 406 to 484 ns | 256 to 414 ns | 484 ns | 0% |
| slow | precharge and gear K = 2 | 0.483 V | 502 to 580 ns | 512 to 590 ns | 322 to 506 ns | 590 ns | 0% |
| fast | precharge and gear K = 2 | 0.512 V | 354 to 400 ns | 344 to 406 ns | 248 to 364 ns | 406 ns | 8% |

The share of EN instants whose tie_pp passes 150 ps stays under 10% at typ and slow, and is 12% at
fast (3 of 24). At fast the precharge alone enters the band with v of about 10 ps and tie_pp at the
pll bench's instant is 149.6 ps, so tie_pp remains a figure at risk, as the plan says.

## The aids compared

Each aid at fraction 0.85 and K = 2, with the doubler and without it (PFD on REF, divide by four,
same filter). Lock, tie_pp and v are at the pll bench's EN instant, the worst lock and the share over
150 ps over the eight EN instants.

| Corner | Loop | Aid | Lock | Worst over EN | TIE p-p | v | TIE over 150 ps |
|---|---|---|---|---|---|---|---|
| typ | doubled | none (version 1) | 1042 ns | 1054 ns | 146.8 ps | 2.8 ps | 0% |
| typ | doubled | precharge | 554 ns | 612 ns | 142.8 ps | 21.3 ps | 0% |
| typ | doubled | gear K = 2 | 602 ns | 614 ns | 129.0 ps | 35.5 ps | 0% |
| typ | doubled | both | 442 ns | 484 ns | 119.9 ps | 33.0 ps | 0% |
| typ | no doubler | none (version 1) | 1010 ns | 1038 ns | 136.1 ps | 29.0 ps | 0% |
| typ | no doubler | precharge | 562 ns | 590 ns | 143.2 ps | 37.0 ps | 12% |
| typ | no doubler | gear K = 2 | 554 ns | 582 ns | 130.4 ps | 58.4 ps | 0% |
| typ | no doubler | both | 434 ns | 486 ns | 115.7 ps | 49.5 ps | 0% |
| slow | doubled | none (version 1) | 1242 ns | 1254 ns | 139.4 ps | 15.2 ps | 0% |
| slow | doubled | precharge | 730 ns | 750 ns | 140.3 ps | 15.3 ps | 0% |
| slow | doubled | gear K = 2 | 730 ns | 742 ns | 134.1 ps | 24.9 ps | 0% |
| slow | doubled | both | 570 ns | 590 ns | 144.0 ps | 26.9 ps | 0% |
| slow | no doubler | none (version 1) | 1225 ns | 1253 ns | 137.9 ps | 21.1 ps | 0% |
| slow | no doubler | precharge | 682 ns | 742 ns | 185.8 ps | 41.2 ps | 100% |
| slow | no doubler | gear K = 2 | 713 ns | 741 ns | 121.5 ps | 33.7 ps | 0% |
| slow | no doubler | both | 554 ns | 582 ns | 146.4 ps | 55.7 ps | 0% |
| fast | doubled | none (version 1) | 882 ns | 894 ns | 149.8 ps | 7.6 ps | 0% |
| fast | doubled | precharge | 450 ns | 500 ns | 149.6 ps | 10.0 ps | 12% |
| fast | doubled | gear K = 2 | 506 ns | 518 ns | 114.6 ps | 42.6 ps | 0% |
| fast | doubled | both | 362 ns | 406 ns | 124.2 ps | 39.4 ps | 12% |
| fast | no doubler | none (version 1) | 1082 ns | 1110 ns | 204.2 ps | 20.6 ps | 100% |
| fast | no doubler | precharge | 554 ns | 686 ns | 229.7 ps | 61.9 ps | 50% |
| fast | no doubler | gear K = 2 | 562 ns | 590 ns | 199.4 ps | 97.9 ps | 100% |
| fast | no doubler | both | 402 ns | 494 ns | 205.3 ps | 99.3 ps | 38% |

The precharge halves the lock at every corner. The gear alone does about as well, and the two
together take another 90 to 160 ns off the precharge and raise v to 27 to 39 ps. Without the doubler
the aided lock is about the same, because it is set by the charge time and the filter's slow return,
not by the comparison rate. What the doubler buys is TIE: without it the fast corner fails 150 ps
even in version 1, and the slow corner fails with the precharge at every EN instant.

## Gear and phase margin

The margins count the PFD's half-period sampling delay (8 ns doubled, 16 ns without the doubler).
They come from the open-loop gain Icp Kvco Z(s) / (N s), with Icp the mean of the pump table's up and
down currents at the lock voltage, Kvco the VCO table's slope at 125 MHz, and R1, C1 and C2 fitted to
the filter deck at the corner. In the gear Icp is times K and R1 over sqrt(K).

| Corner | Icp | Kvco | R1, C1, C2 | Version 1 | Gear K = 1.5 | Gear K = 2 | K = 1 at 839 MHz/V | K = 1.5 at 839 MHz/V | K = 2 at 839 MHz/V | K = 1.5, C2 / K, at 839 MHz/V | K = 2, C2 / K, at 839 MHz/V | No doubler, version 1 | Version 1, VCO lag counted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 44.3 uA | 745 MHz/V | 2.58 kOhm, 49.1 pF, 3.12 pF | 44.2 deg at 6.2 MHz | 40.1 deg at 7.6 MHz | 36.7 deg at 8.8 MHz | 41.6 deg | 37.1 deg | 33.3 deg | 41.5 deg | 40.1 deg | 41.1 deg at 3.4 MHz | 37.1 deg |
| slow | 42.4 uA | 581 MHz/V | 2.83 kOhm, 54.0 pF, 3.42 pF | 47.4 deg at 5.1 MHz | 44.1 deg at 6.3 MHz | 41.3 deg at 7.2 MHz | 39.2 deg | 34.7 deg | 30.8 deg | 39.5 deg | 38.4 deg | 44.5 deg at 2.8 MHz | 41.8 deg |
| fast | 45.8 uA | 652 MHz/V | 2.36 kOhm, 44.2 pF, 2.84 pF | 46.7 deg at 5.4 MHz | 43.2 deg at 6.6 MHz | 40.3 deg at 7.6 MHz | 42.9 deg | 38.6 deg | 34.9 deg | 42.4 deg | 40.7 deg | 39.0 deg at 3.0 MHz | 40.5 deg |

At the highest-Kvco crossing (839 MHz/V) version 1 itself has only 39 to 43 degrees with the pumps
and filters of the three corners, which are 42 to 46 uA against the plan's 40 uA. Every K above 1
then falls below 40 degrees, already at K = 1.5 (35 to 39 degrees). Scaling C2 by 1 / K with R1
keeps the margin about where version 1 has it (40.1 and 40.7 degrees at K = 2 at typ and fast, 38.4
at slow), but a switched part of C2 would come back into the loop at whatever voltage it held, so
it would need its own tracking. A gear therefore needs a different filter before it can be built, and
the K it could then use is set by the slow corner. Note also that these margins leave out the VCO's
V-to-I lag (about 3.2 ns). Counted, it takes 6 to 7 degrees more from version 1 (last column). The
loop model includes that lag, so its lock figures carry it.

The gear's end detector is a tighter test than the lock band. Eight comparisons in a row with UP
and DN within 100 ps of each other come 140 to 170 ns after the lock instant at every corner (times
from EN's rise, at the pll bench's instant):

| Corner | Aid | Lock | PFD released | Gear ended |
|---|---|---|---|---|
| typ | gear K = 2 | 602 ns | at EN | 755 ns |
| typ | precharge and gear K = 2 | 442 ns | 190 ns | 595 ns |
| slow | gear K = 2 | 730 ns | at EN | 899 ns |
| slow | precharge and gear K = 2 | 570 ns | 247 ns | 739 ns |
| fast | gear K = 2 | 506 ns | at EN | 642 ns |
| fast | precharge and gear K = 2 | 362 ns | 158 ns | 498 ns |

So a built gear would switch inside the 0.5 us TIE window. At the pll bench's instant that switch did
not take tie_pp past 150 ps (120 to 144 ps with both aids), because it happens with both pump switches
off and the pulses already short, but the detector's window and count would have to be sized against
the band as well as against the margin.

## The model of the aids

The precharge is a current I_PRE into VZ from T_START after EN's rise until VZ reaches V_PRE, and the
PFD is released T_RELEASE after that. The model bench reads all four from a block simulation of the
precharge cell at the corner, with the pump's IBVCO and EN discharge, the filter and the VCO attached
(V_PRE is VZ where the current into the filter falls below half its peak). A time-out releases the
PFD 480 ns after EN if VZ never gets there. The controller's time-out ends the aid a little
earlier, at the 14th REFBUF edge after EN (416 to 448 ns), which no model run reaches. The filter takes current into either node, and its update is exact for constant
currents, as before.

The gear multiplies the pump's current and reset charge by K and divides R1 by sqrt(K) from EN's
rise. It ends after eight comparisons in a row in which UP and DN rose within 100 ps of each other,
or after 64 comparisons, and it changes state only once the PFD's reset has cleared both pulses.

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

## Where the figures come from

Every figure above is from the loop model, with the parameters that the model bench extracted from
the block simulations at that corner: the run folders build/modelstudy/bench_typ, bench_slow and
bench_fast, each with the precharge cell in its netlist. The tables were made with

    python3 -m measure.fast_lock_study build/modelstudy/bench_typ build/modelstudy/bench_slow \
        build/modelstudy/bench_fast --work build/modelstudy/study2 \
        --tables margins,offsets,offsets_gear,plateau,aids,gear_end

and the 300 uA tables with `--current 300 --tables plateau,offsets`. The script takes pump.table, vco.table,
loop_params.svh and precharge.txt from each run folder, and runs at most two simulations at a time.
