# retimer: replica's first stages slower than the run flip-flop

Once the VCO's start kick passed R7 through the CK buffer's trip point, the release bench showed
the replica's copy of the run flip-flop 45 ps (typ), 70 ps (slow) and 33 ps (fast) behind the
flip-flop's slave output. The pulse latch's output PQ, which stands in for the flip-flop's CK, rose
through a 1 um PMOS into 3 um of gates (the latch's own feedback gate and the replica's pass gate),
where CK rises through 2 um into 1.8 um. The replica's pass gate also held its PMOS off, while the
slave's pass gate turns its PMOS on with CKB.

PQ's pull-up is now 2 um, the latch's feedback gates are 0.5 um, and the replica's pass gate takes
CKB on its PMOS as the slave does. Every stage of the replica then followed its stage of the
release path within 10 ps at the three corners, and e0 lay between -9.4 and +2.8 ps before the
designed offset was added. The largest remaining difference was the REF2X_PFD output, which
carries the arm clock and the latch's reset besides the PFD, where DIV carries the PFD and the
sequencer's input.
