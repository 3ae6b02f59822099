# measure: reference-step settling refused once lock printed its step into the band

When the pll figures gained lock_step_ps (the phase moved over the output period that ends on the lock
edge), they began to refuse a run whose first edge is already inside the 150 ps band, because that step
is then unknown. The model bench measured its reference-step settling through the same figures, and a
0.5% frequency step never leaves the band, so every model bench run failed at all three corners after
the block simulations had finished. The step settling now takes the lock instant alone from the lock
code, and a step that stays in the band settles on its first edge (4.1 ns at typ), as before.
