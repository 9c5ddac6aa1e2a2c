# ds_fine_array: the first drawn array failed LVS and four DRC rules

The first GDS of the drawn fine array failed LVS because the schematic still carried its four estimated wire loads (cparasitic on SUMP, SUMN, VBP and VBPC), which a layout cannot hold. They were removed from ds_fine_array and ds_dither_array, as they were from ds_msb_array when it was drawn, because the extraction now brings its own.

The kit's KLayout deck then found four faults:

| rule | where | cause | fix |
|---|---|---|---|
| M2.d (Metal2 area 0.144 um2) | 192 via stacks | the Metal2 pads of the stacks from Metal1 to the SUMP, SUMN and VBPC lines were 0.3 x 0.3 um | pads of 0.3 x 0.5 um |
| LU.a (P+ in the well within 20 um of a tie) | 70 elements | a 40 um element lies more than 20 um from the vertical tie at its switch end | a contacted n-tap strip above each element row |
| M1.b (Metal1 space 0.18 um) | every inverter NMOS | the via pad on the drain reached within 0.14 um of the gate contact below it | a shorter, wider pad, 0.18 um from the gate contact |
| M2.b (Metal2 space 0.21 um) | centre row | the VBP line ran 0.17 um from the SUMP via of the row below | the VBP line moved up by 0.1 um |

The row under the feed pair has no n-tap strip, because the VBP contact takes its place; its elements are 1.5 um from the strip of the row below. Both checks were run with `signoff run signoff/ds_fine_array.toml --only drc,lvs`, and the dither array passed both on its first run.
