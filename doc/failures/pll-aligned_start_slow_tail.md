# pll: the aligned start left tie_pp on the slow tail

With the retimer, the gated ring and the divider reset wired into the top level (`make aligned`, commit
c4ad6af), the release was the same at every enable instant but the VCO started 5 to 10% slow after
the precharge. The phase fell up to 4.4 ns behind and crept back on the R1 C1 tail, so the first edge
inside the band carried almost 150 ps and tie_pp read 129.2 to 150.03 ps (150.03 ps at typ, EN at 50
ns). On earlier working files, ending a typ run 0.3 us sooner moved the settled phase by 3 ps and
tie_pp from 125.7 to 152.9 ps. The top level keeps version 2's start until the trim and a held ring
whose first period matches its steady one are built (doc/fast_lock.md, "Aligned start").
