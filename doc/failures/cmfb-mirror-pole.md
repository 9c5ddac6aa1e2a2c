# Common-mode loop margin lost to a long CMFB mirror

While the stage was resized for flicker noise, the CMFB mirror (MG1 to MG4) went from 2 um to 8 um long at the same W/L, and the fold sources' current noise fell as 1/L2. The loop bench at tt then read 26 deg of common-mode margin against the 50 deg row, with the common-mode loop crossing at 518 kHz. With the mirror at 4 um the bench read 57 deg at tt and 52.7 deg at fast, still close to the row.

The mirror's gate capacitance sits on VCF, which only the 1 uA diode MG3 drives. At 8 um the three gates hold about 900 um2 of oxide, which puts a pole near 300 kHz inside the common-mode loop. The common-mode loop crosses where the CMFB pair's gm, tripled by the 1:3 mirror, meets the Miller capacitor, so it crosses about as high as the differential loop.

The mirror is back at 4 um (flicker noise of the mirror twice that at 8 um, in amplitude) and each CMFB pair device has 60 kOhm of rppd in its source, which cuts the pair's gm to about 40% and moves the common-mode crossing down, below the mirror pole. The loop bench then read 76 deg at tt and 71 deg at fast of common-mode margin, with the differential margin unchanged at 86 and 80 deg (schematics, loop bench run once at each corner). Halving the loop gain by a 1:1 mirror with a larger fixed fold source was tried first and dropped: a fixed fold larger than the folded branch's sink brings back a latch with both outputs near 0 V, which the operating point at tt fell into.
