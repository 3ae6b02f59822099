# vco: first lap after a hold, bias and kick measured apart

At commit 03db2f7 the release bench gives first_period_error_ps of -405 (typ), +47 (slow) and -688
(fast). We took the first lap apart in a scratch deck of the VCO and divider on their schematics,
with the extracted pump idle, VCTL held at the lock voltage and RUN driven from an inverter. That
deck gives -384, +53 and -669 ps, and every figure below comes from it unless a bench is named.

## Two causes

The first lap is short for two reasons of about the same size.

The first is the bias. In the hold the starving sources carry no current and sit in triode. Once
the ring runs they pass through saturation on every edge and give up channel charge to X and NB.
At typ X fell by 5 to 7 mV and NB rose by up to 12 mV in the first 3 ns after RUN, and every stage
of the first half lap ran 6 to 51 ps fast. If X and NB are driven from sources at their held
values, this part goes away. We measured it that way, with R7 set to 0.75 V by an ideal switch,
and it is worth -402 ps (typ), -219 ps (slow) and -454 ps (fast).

The second is the kick. In the running ring the CK buffer switches on the slow part of R7's rise,
with R7 at 0.74 to 0.78 V at every corner. That is 315 ps (typ), 519 ps (slow) and 243 ps (fast)
after R7's mid-rail crossing. The kick takes R7 past that level within 0.1 ns, so the first CK
comes early against the ring. Stage 7 then sees a full-rail input and answers in 356 ps at fast,
where the running ring takes 836 ps.

With X and NB held and R7 set by the ideal switch, the first period error is:

| R7 set to | typ | slow | fast |
|---|---|---|---|
| 0.75 V | +85 ps | +144 ps | +72 ps |
| 0.85 V | +77 ps | +330 ps | +12 ps |

So once the bias is put right, the kick must end near the CK buffer's switching level. At slow the
first CK then waits for the starving current just as the running one does (361 ps after RUN at
0.75 V, where the present kick gives 380 ps).

## What was tried

| change | typ | slow | fast |
|---|---|---|---|
| none | -384 ps | +53 ps | -669 ps |
| 2 um x 0.5 um PMOS, gate on X, source and drain on RUN | +23 ps | +358 ps | -268 ps |
| 2.32 um x 0.5 um NMOS, gate on NB, source and drain on KD2 | -23 ps | +379 ps | -395 ps |
| that PMOS, CK buffer input inverter 0.3/1.2 um, 1 um kick ended by CK | +68 ps | +159 ps | -139 ps |

The PMOS on X puts the charge back. With it, X and NB stay within 0.6 mV of their running values
over the first DIV period at all three corners. But it moves slow and fast by about as much as typ,
so the 720 ps between slow and fast remains. A 0.5 um x 5 um PMOS, whose channel charge should
follow the sources' overdrive more closely, still moved slow by +363 ps and fast by +511 ps.

The last row comes closest. In the release bench (working files, with the retimer's replica given
the same kick stack and CK buffer) it gave first_period_error_ps of +61, +156 and -144 ps. However,
e0 rose to 130 ps at slow (54 ps at the second start). At slow the weaker kick leaves R7 under the
CK buffer's trip point, and the first CK then waits for the starving current. The replica cannot
copy that wait, and it also moves with the length of the hold. A 9.6 um rppd (about 5 kOhm) in
series with the kick gave +36 ps at fast, but the first CK at slow came 885 ps after RUN. With a
kick window built from long-channel gates as well, it gave +96 ps at slow and -377 ps at fast.
Keeping the 1 um kick and lengthening its window (gates 0.3 um long) brought slow to +99 ps with
the first CK inside the kick, but typ and fast fell to -239 and -480 ps. The longer window lets
the kick carry R7 to 0.9 to 1.0 V there before CK can end it.

## Where this leaves it

At slow the running ring's CK is timed by the starving current. Once the bias is put right, a
first CK that the replica can copy comes 150 to 350 ps early at that corner. Even with the input
inverter at 0.3/1.2 um, the running CK at slow still came about 350 ps after R7's mid-rail
crossing, because R7's rise flattens out near 0.6 V there, below where the input inverter
switches at ss and -20 C.
Meeting 100 ps at every corner therefore needs one of two things. Either the replica sees the
ring's current, or the CK buffer switches on the fast part of R7's rise at slow as well. The cells
are unchanged.
