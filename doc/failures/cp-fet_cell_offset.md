# cp: PMOS source fingers off the VDDA rail

The first draw of layout/cp.tcl placed each transistor by centring its generated cell on the planned gate, less a fixed 0.095 um for the contact head on one side. That holds for an NMOS, whose far side is bare poly 0.18 um past the diffusion, but the PMOS generator also draws its well 0.31 um past the diffusion, so every PMOS landed 0.065 um low. The source strips drawn up to the rail then stopped short of the devices' own Metal1, and `signoff extract signoff/cp.toml cp` reported 26 PMOS in the layout against 19 in the schematic, with each up-source finger on a net of its own. place_fet now offsets a PMOS by 0.03 um and an NMOS by 0.095 um, and the same extraction matches.
