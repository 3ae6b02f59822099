# model: the trim read the held ring's short first lap as frequency

The held ring's first DIV period is shorter than its steady one, 388 ps at typ on the release bench
(the failure note "vco: first lap after a hold is short" gives the cause). To the loop this is a phase
step at every aligned start, more than twice the 150 ps band.

In the loop model it showed twice. The trim's difference form compared the first two PFD pulses, whose
span holds the short lap, read the step as 2.4% of frequency and left the VCO 1.2 to 2.5% slow. With
the first comparison passed over, the trim brought the release within 0.13% at every corner, but the
step was still there at the final release, and every one of the 144 instants of the sweep had tie_pp
over 150 ps (161 to 226 ps). With the same trim and a first period equal to the steady one the phase
stays in the band from the first edge, with tie_pp at most 34 ps. With the first period 50 ps short it
is at most 70 ps, and 100 ps short at most 124 ps.

The model's trim now can pass over the first comparisons after each release (trim_skip), and the model
bench takes the shortfall from its own release deck (release_short_ps). The circuit still needs the
first period within about 100 ps of the steady one at every corner.
