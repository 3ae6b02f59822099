# precharge: charge current short of its aim

The charge source was a PMOS mirror of a 20 uA diode, with the charge switch between its source and
VDDA. The switch's drop came off the source's gate-source voltage only, so the block charged C1 at 117
to 158 uA over the corners against the 200 to 250 uA it was drawn for, and DONE came 152 to 242 ns
after EN (CI run, datasheet). At 300 uA the charge takes about half that.

The diode now sits behind a replica of the switch, so both see the same drop. The first version of
this, a 0.27 um replica and a 1.6 um diode at 10 uA against an 8 um switch and a 48 um source in 12 um
fingers, copied the diode only 25 times instead of 30: 242 uA at typ and 205 uA at slow (precharge
bench, schematic). The narrow replica drops less than the wide switch for its current, and the single
1.6 um diode did not match the wide fingers. The diode is now 3.2 um at 20 uA and the source fifteen
fingers of that width, with the replica at 0.53 um. Splitting the switch into fifteen 0.53 um fingers
as well matched it exactly (323 uA at typ in a scratch copy of the bench), but it leaked 1.3 nA more at
fast, so the switch stays one 8 um device (see the note "precharge: idle current over its row after the
bias gate").

The bench now prints the source's mean drain current while the switch is on (i_charge_ua): 287 uA at
typ, 220 uA at slow and 317 uA at fast, and 215 to 320 uA over the crossings run, and DONE comes 93,
131 and 77 ns after EN. Slow stays low because the diode's NMOS copy is left with about 0.1 V of drain
voltage behind the three switches of the diode branch (16.8 uA instead of about 19). The narrow one has
its gate high while idle, where a wider gate leaks, and widening the other two costs idle current.
