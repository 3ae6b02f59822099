# cp: Metal2 landings under the minimum area

The first run of the kit's DRC deck on the pump (`signoff run signoff/cp.toml --only drc`) found 26 Metal2 shapes under 0.144 um2 and four Metal2 notches. The small shapes were the 0.3 by 0.2 um landings where a via from Metal1 meets a Metal3 column with no track between them, and tracks of zero length where a column starts right above a drain. The notches came from the last driver stage, whose output track ran 0.07 um beside its own drain via. Stacked vias now get a 0.4 um square landing, short tracks are stretched to 0.74 um, and the output track runs through the drain via. Two of the new landings then came within 0.2 um of a neighbour (the xp3w gate tie under the upb track and the EN input beside the enb tie), so both were moved, and the deck found no error.
