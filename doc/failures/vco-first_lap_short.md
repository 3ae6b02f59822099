# vco: first lap after a hold is short

After a hold the ring's first DIV period differs from its steady one. The release bench
(retimer, VCO and divider on their schematics, doubler, PFD and pump extracted) gives
first_period_error_ps of -409 (typ), +44 (slow) and -688 (fast). Before the start kick was
strengthened it read -387, -229 and -433, but part of that came from the first CK rise itself,
which the weak kick left late at slow.

We timed the first lap stage by stage in a scratch deck of the VCO and divider (schematic, IBVCO
from the extracted pump). Almost all of the error is in stage 7, the stage after the gated one.
In a running ring R7 rises on the starving current, and stage 7 takes 771 ps (typ), 636 ps (slow)
and 839 ps (fast) from R7's mid-rail crossing to R1's. After a hold the kick drives R7 up at full
strength, and stage 7 answers in 458, 468 and 357 ps. The kick is what makes the first CK rise a
gate delay after RUN, so the retimer can copy it, and this part of the error comes with it.

The rest is bias. In the hold every starving source sits in triode with no current, and once the
ring runs they leave it on every edge, so their channels give up charge to X and NB. At typ X sat
2.8 mV under its running value during the first lap and NB 2.6 mV over it, both of which speed the
ring. A 2.2 fF MIM from RUN to X (the kit's smallest) pushes X up at the release and held X within
0.3 to 1.2 mV of its running value. It moved the first period by +270 to +330 ps at every corner,
from -393, +54 and -675 ps to -65, +318 and -398 ps (typ, slow, fast) in that deck, because it
also works against stage 7's part, which is not the same at every corner.

Neither step is fitted. The cap halves the worst corner but takes the slow one further away, and
it adds 2.2 fF to RUN_A, which the replica would have to copy. Bringing every corner within about
100 ps needs the first edge into stage 7 to look like a running one, for example a kick that ends
at mid-rail and leaves the rest of R7's rise to the starving source, with the replica copying
that end point. The loop model takes the first period at each corner from the release bench.
