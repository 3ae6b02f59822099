# vco: first lap after a hold short by the bias charge and the start kick

The release bench gave a first DIV period off the steady one by -405 ps (typ), +47 ps (slow) and
-688 ps (fast), where the loop model needs it within about 50 ps. An earlier pass found two causes
of about equal size. The starving sources stand in triode with no current in the hold, and once the
ring runs they take charge from X and NB, so the first half lap runs fast. The start kick then takes
R7 past the CK buffer's level at once, while the running ring's CK switches on the slow end of R7's
rise, and stage 7 answers a full-rail edge early.

We worked in a scratch deck of the VCO and divider on their schematics, with the extracted pump
idle, VCTL held at the lock voltage and RUN from an inverter, at the three corners.

## Held bias

A PMOS with its gate on X and an NMOS with its gate on NB, both at the sources' length, now carry
current while RUN is low and stand idle, as an off stage's sources do, while it is high. In the
hold they give X and NB the charge that the running ring's sources take on average, and at the
release they hand it over as the ring's sources take it up. Their width sets how much is handed
over:

| held copies (PMOS / NMOS) | typ | slow | fast |
|---|---|---|---|
| none, start kick kept | -384 ps | +53 ps | -669 ps |
| 2 / 1 um, start kick kept | -120 ps | not run | -424 ps |
| 4 / 2 um, start kick kept | +147 ps | +467 ps | -180 ps |
| 4 / 2 um, no kick | +52 ps | +66 ps | -15 ps |
| 3.8 / 1.9 um, no kick, PG6 cleared | +27 ps | +47 ps | -41 ps |

With the kick kept the copies move every corner by about the same amount, as the injectors of the
earlier pass did, and the 650 ps between slow and fast stays. That spread belongs to the kick.
Without it R7's first rise runs on the starving current as every later one does, the CK buffer and
stage 7 see the running edge, and the corners close to within 90 ps.

## Switch node

Without the kick the first CK rise came 1377 ps after RUN at the first start and 1339 ps at the
second (typ). Stage 6's switch node PG6 floats in the hold and leaks toward R7, so it is left at a
level that follows the hold, as the kick had been brought in to hide. A minimum NMOS now clears PG6
while RUN is low, and both starts then gave 1440 ps.

## Ring load

Taking the kick's two PMOS out of stage 6 also took a 2 um drain off R7, and the vco bench moved to
v_lock 0.4977 V and f_high 304.0 MHz at typ (0.5027 V and 295.8 MHz before). R7 keeps an off 2 um
PMOS drain, and the vco bench is back within 0.2 mV and 0.11%.

## Retimer

The first CK now waits 1.1 ns (fast) to 1.7 ns (slow) for the starving current, which a chain of
gates cannot copy. The retimer takes VCTL and IBVCO as inputs and builds its own copy of the VCO's
bias, device for device but without the filter capacitors, and its replica of stage 6 runs on it
with the same switch, switch-node clear, load and held copy.

## Result

Release bench, working files with the netlists of the commit that adds this note, doubler, PFD and
pump extracted, the rest on schematics:

| | typ | slow | fast |
|---|---|---|---|
| e0_ps | 10.5 | 29.2 | 8.46 |
| e0_second_ps | 10.4 | 28.3 | 8.3 |
| first_period_error_ps | +16.75 | +41.25 | -43.28 |
| vco_held_ua / vco_running_ua | 87.8 / 99.6 | 75.1 / 80.8 | 112.4 / 134.9 |

The vco bench on the same files gives v_lock 0.50252, 0.51755 and 0.53352 V, f_low 17.645, 31.706
and 20.114 MHz and f_high 295.79, 240.44 and 283.22 MHz (typ, slow, fast). The div2 bench reads 0%
at the three corners.

The pll bench, the product's top level with RUN tied high, gives at typ a lock time of 444.56 ns
at both enable instants, as at the merge base, and tie_pp of 135.0 and 133.5 ps where the merge base
gives 141.4 and 140.8 ps (working files, schematic VCO). There the ring starts by itself as VCTL
climbs through the offset, and its first CLKOUT rise moved from 145.53 to 146.18 ns. Which of the
added devices moves it was not separated.

At slow the same bench gives 684.62 ns and tie_pp of 136.6 and 134.1 ps, and at fast 412.54 and
428.52 ns with tie_pp of 149.3 and 127.2 ps. The merge base was not run at those corners. Against
the datasheet's figures (684.6 ns, 136.9 and 135.4 ps at slow; 428.5 ns, 132.4 and 129.2 ps at
fast), the first enable instant at fast now locks 16 ns earlier on another path and keeps only
0.7 ps of tie_pp margin. This needs a run of the merge base at fast before the change is relied on.

Note that REF2X_PFD's delay now follows VCTL, where the old replica's did not. With the release
bench's VCTL moved by +10 and -10 mV at typ (first start only), replica_delay_ps went from 1881 to
1809 and 1960 ps, and e0 stayed at 14.0 and 6.9 ps. At lock VCTL is steady and this is a fixed
offset. The first period error moved to -56 and +129 ps in the same runs. Read between the points,
it holds 50 ps only for VCTL from about 3 mV below to 9 mV above the lock voltage at the release.

## Not kept

The change is not in the cells. In the top level as wired the ring is not held: it starts by itself
as VCTL climbs through its offset, and the added devices moved that start. A clean-clone CI run of the
merged change (commit 19ed562) gave the pll bench at fast 412.5 ns of lock and 149.3 ps of tie_pp at
the bench's own instant, and the model bench's sweep of 16 enable instants 151.0 ps at fast, over its
150 ps row (model_tie_worst, 149.5 ps before). The held bias joins with the aligned start, where the
ring is held and released by the retimer and no longer starts by itself.

