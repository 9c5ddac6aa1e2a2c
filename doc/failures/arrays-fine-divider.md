# Fine array divider: gate leakage and mixed geometries

The first divider of the fine array had every gate at VSS, so that the ladder ran in strong inversion with little sensitivity to threshold mismatch. On the carry bench at tt the fine total came out 15 nA (3%) short of the feed current. The kit's PSP model carries gate tunnelling, and with 0.6 V across roughly 3700 um2 of thin oxide the channel leaked that much into VSS, unevenly between the legs. We moved the ladder gates to VBPC, so that the ladder is also the feed's cascode and sees at most about 0.45 V across its oxide.

The second version kept the plan's halving of the area per bit by scaling each level's device (18.4/36.8 um down to 3.25/6.5 um, all W/L 0.5). In moderate inversion the few millivolts of threshold difference between those geometries moved the top split by 1.2%, and the carry bench at tt read an error of -0.70 fine step with no mismatch at all. Every divider element is now built from one 6.5/13 um device, in 3 x 3 and 2 x 2 series-parallel groups for the upper bits, so that geometry effects cancel. The same bench then read 0.044 fine step at tt without mismatch.
