# trim: sink 7% below the source at slow

With an 8 um NMOS VZ switch, DN's current on the trim bench at slow (schematic, working files) was
240 uA against UP's 257 uA, a mismatch of 7.1% against 5% allowed. At VDDA 1.08 V and -20 C the
switch's gate had only 0.76 V over its source, it dropped 0.2 V at 250 uA, and the sink ran at 0.32 V
drain voltage against its diode's 0.54 V. The switch is now 24 um and its dump switch 8 um, which
keeps the two levels of XN alike. The mismatch is now 3.5% at slow, -0.5% at typ and -3.8% at fast
(commit ce33c48).
