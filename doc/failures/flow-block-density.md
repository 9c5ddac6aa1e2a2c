# Flow: the KLayout deck's density rules fail on the controller alone

The first routed controller (CORE_UTILIZATION = 35, a 252.7 um square) passed the detailed router with no DRC error, and the flow's KLayout DRC of the final GDS (sg13g2_minimal) then reported 15 items. Every one was a density rule, one item each: the global densities of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 (AFil.g/g1, GFil.g, M1.j/k to M5.j/k, TM1.c/d, TM2.c/d) and the coverage of any 800 x 800 um window (AFil.g2/g3, M1Fil.h/k to M5Fil.h/k). A block with no top metal and a quarter of the window's side cannot meet them, and the flow's metal fill would still leave Activ, GatPoly and the top metals short.

These rules hold over the die, which gets its own fill, so the flow bench counts every other item of the deck in `violations` and prints the density items apart as `drc_density_items` (15 in every run so far, at 35% and at 55% core utilization). A rule is taken as a density rule when its description in the report names a density or a coverage ratio.
