# Fine array divider: gate leakage, junction leakage and mixed geometries

The first divider of the fine array had every gate at VSS, so that the ladder ran in strong inversion with little sensitivity to threshold mismatch. On the carry bench at tt the fine total came out 15 nA (3%) short of the feed current. The kit's PSP model carries gate tunnelling, and with 0.6 V across roughly 3700 um2 of thin oxide the channel leaked that much into VSS, unevenly between the legs. We moved the ladder gates to VBPC, so that the ladder is also the feed's cascode and sees at most about 0.45 V across its oxide.

The second version kept the plan's halving of the area per bit by scaling each level's device (18.4/36.8 um down to 3.25/6.5 um, all W/L 0.5). In moderate inversion the few millivolts of threshold difference between those geometries moved the top split by 1.2%, and the carry bench at tt read an error of -0.70 fine step with no mismatch at all. We then built every divider element from one 6.5/13 um device, in 3 x 3 and 2 x 2 series-parallel groups for the upper bits, and the same bench read 0.044 fine step at tt without mismatch.

That ladder failed at the fast corner. Without mismatch the carry bench read a span error of +0.76% at tt, +1.24% at slow and +6.4% at fast, and a carry error of -1.22 fine step at fast. Fed by an ideal 500 nA at ff, 1.32 V and 125 C, the ladder delivered 527 nA to the summing nodes. Its fifty 6.5 um wide devices took about 35 nA of junction leakage from the n-well at VDD, and 7.6 nA of gate current left through VBPC (2.9 nA at tt). The ladder nodes leak alike whatever the weight of the bits below them, so the leakage bent the carry as well as the span. The feed of 6 x 3 unit devices added about 1.4% at every corner, because the kit's models give a string of three devices more current than one device at the same V_SD.

The feed is now two single 2/16 um devices, as in ds_unit. The ladder is replaced by 64 equal 0.5/40 um elements whose sources all sit on the feed and whose gates sit at VBPC. Bit k takes 2^k elements and the 64th always goes to SUMN. The elements are the feed's cascode and hold it within 5 mV of a unit's source drain voltage at tt, slow and fast (0.889, 0.777 and 0.999 V against 0.888, 0.772 and 1.003 V). The switches are scaled with their bit current down to 0.15 um. Every element has the same diffusions and the same oxide, so leakage and gate current now divide in proportion to the bit weights. They change the span a little and the carry not at all.

With the same ideal 500 nA feed (an `op` deck with `show all`, schematic) the new array delivers:

| corner | delivered | element junctions | switch junctions | gate current to VBPC |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 499.2 nA | 0.0 nA | 0.0 nA | 0.8 nA |
| ff, 1.32 V, 125 C | 502.5 nA | 3.6 nA | 0.7 nA | 1.8 nA |
| ff, 1.08 V, 125 C | 501.4 nA | 2.8 nA | 0.5 nA | 1.9 nA |

That is more than the 1 nA in all that the old ladder could afford, because each element needs about 20 um2 of thin oxide for the carry mismatch and the W/L that puts the feed at a unit's drain voltage. A unit cell gains 0.28% from its own junctions at ff and 125 C, and the array gains 0.50%, so the span moves by about +0.2% there. The carry bench without mismatch now reads:

| corner | span_error_pct | error_lsb |
|---|---|---|
| tt | -0.159 | -0.0001 |
| slow | -0.090 | +0.013 |
| fast | +0.160 | -0.003 |
| fast at 1.08 V | +0.047 | -0.009 |
| ff, 1.32 V, 27 C | -0.228 | -0.0002 |
| ss, 1.08 V, 125 C | +0.228 | -0.004 |

The figures come from `signoff sim signoff/dryspan.toml carry --corner tt,slow,fast --samples 0`, with `--at vdd=1.08` for the fast crossing and `--at temp=27` and `--at temp=125` for the last two rows. Over 30 mismatch samples at tt the carry error has a sigma of 0.059 fine step.
