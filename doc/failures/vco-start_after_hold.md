# vco: first CK rise after a hold followed the hold's length

The release bench (retimer, VCO and divider on their schematics, doubler, PFD and pump extracted)
gave e0 of -17.2 ps at slow for the first start and -95.2 ps for the second, which follows a hold
in which EN fell and rose again. The second start's edge N comes from a REF fall, but with ARM
moved by 16 ns (arm_second = 397 ns), so that edge N came from a REF rise as at the first start,
e0 was still -94.1 ps, so the doubler's pulse was not the cause. Stage by stage, every delay of the
retimer and its replica agreed within 1 ps between the two starts except RUNB to R7 in the VCO,
249 ps at the first start and 167 ps at the second.

The start kick took R7 only to 0.51 to 0.56 V, about the CK buffer's trip point at 1.08 V, and R7
crossed it on the starving current. The switch node of stage 6 (PG6) floats while the ring is
held and leaks down through the input device, and it gives R7 its charge when the switch closes.
In a scratch deck of the VCO and divider at slow it stood at 0.20 V after the operating point and
at 0.38 V after a 200 ns hold, and the first CK rise came 892 and 815 ps after RUN.

The kick stack is now 2 um wide and stays on for five gate delays, so R7 passes the trip point
within the kick. In the same deck the first CK rise then came 379 and 372 ps after RUN. The
retimer's replica carries the same stack and delay. The release bench at slow now gives e0 of 40.2
ps at the first start and 32.7 ps at the second (33.0 ps with edge N from a REF rise).
