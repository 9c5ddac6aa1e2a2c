# ds_msb_array: tap contacts and channel vias failed the first DRC

The first GDS of the drawn array matched its schematic but failed the kit's KLayout deck twice. Cnt.c (Activ enclosure of Cont, 0.07 um) failed along every substrate tap, because the tap diffusion was drawn 0.06 um beyond its contact row and Magic fills a contact area with cuts to its edge. The tap diffusion now reaches 0.07 um past the contact area on every side.

M3.b (Metal3 space, 0.21 um) failed at every via from a control stub to its track. The Metal3 pad of the via was 0.5 um wide, which left 0.2 um to the next track at a 0.6 um track pitch. The pad is now as wide as the track (0.3 um), and the stub's Metal2 runs 0.25 um past the via to give its end enclosure. Both checks were run with `signoff run signoff/ds_msb_array.toml --only drc,lvs`.
