# doubler: extracted wiring on a and ab opened the rise and fall skew

The first layout put the delay chain between the matched pair and the AOI, so a and ab ran side by side
on Metal3 for about 30 um and carried 12 fF of wiring each, 4 fF of it between the two. In the
doubler_skew bench on the extracted layout the REF fall path came 31 ps later than the REF rise path at
typical and 73 ps later at slow, against 4 ps and 12 ps on the schematic. The complement is driven
through the pass gate in series with the input buffer, so a femtofarad on ab costs about 13 ps at slow
while one on a costs about 7 ps. Equal wiring on both nets therefore opens the skew, and keeping a near
twice the load of ab holds it close to the schematic at every corner. In the layout now the chain sits
at the far end with its input beside the true inverter, the AOI follows the loads, and its halves are
placed so that ab's gates are the two middle ones. a and ab no longer lie on neighbouring tracks, and ab
runs between the two delayed copies, which are quiet during the edges. a carries 8.6 fF and ab 6.5 fF,
and the nominal skew is 3.4 ps at typical, 7.1 ps at slow and 11.1 ps at fast (worst of 20 mismatch
samples at each corner, from `signoff sim`: 11.9, 28.6 and 15.9 ps).
