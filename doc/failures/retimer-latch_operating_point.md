# retimer: no operating point at slow

The retimer's pulse latch and its replica chain form a loop with three inversions. Its only rest
state has the latch output PQ low, but a run of the doubler and retimer alone at slow failed its
operating point in gmin and source stepping and then in the transient start. PQ now starts low by an
.ic in the cell, and the operating point converges at every corner.
