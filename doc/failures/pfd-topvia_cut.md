# pfd: TopVia1 painted at its cut size

The MIM's top plate reaches the both_dly wiring through a TopVia1 onto a Metal5 island. Painted
as a 0.42 um square (via5), the TopVia1 came out of Magic's `gds write` with no cut and the
warning "1 problems occurred", because Magic's via5 carries the 0.1 um Metal5 and TopMetal1
borders inside it. It is now painted 0.62 um wide, which gives one 0.42 um cut, and the layout
script ends with no feedback from Magic.
