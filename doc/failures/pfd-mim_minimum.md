# pfd: reset delay MIM below the kit's minimum

The reset delay cap was a 1 x 1 um cap_cmim, which the kit's rules do not allow: MIM.a asks for
1.14 um of width and MIM.f for 1.3 um2 of area. Drawn with the Magic generator's defaults
(`w 1 l 1 wmin 1 lmin 1`), the KLayout deck sg13g2_maximal.drc reported MIM.a, MIM.f and MIM.h on
the PFD, the last because the generator left out the Vmim. It shrinks the Vmim area by
cap_surround (0.2 um) on each side before Magic's GDS output takes another 0.36 um border, so
no cut fits in a MIM under about 1.54 um. The cap is now 1.15 x 1.15 um (2.2 fF against 1.7 fF,
perimeter included) in the schematic and the layout, drawn with `cap_surround 0`, which puts one
Vmim in the middle with 0.365 um of MIM around it. In benches/pfd_skew.sp on the schematic,
the reset pulse at slow grew from 306 ps to 313 ps.
