v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -60 -10 60 -10 {}
L 4 60 -10 60 1390 {}
L 4 60 1390 -60 1390 {}
L 4 -60 1390 -60 -10 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VBP dir=in}
L 4 -80 40 -60 40 {}
T {VBP} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VBPC dir=in}
L 4 -80 60 -60 60 {}
T {VBPC} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=T0 dir=in}
L 4 -80 80 -60 80 {}
T {T0} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=T1 dir=in}
L 4 -80 100 -60 100 {}
T {T1} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=T2 dir=in}
L 4 -80 120 -60 120 {}
T {T2} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=T3 dir=in}
L 4 -80 140 -60 140 {}
T {T3} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=T4 dir=in}
L 4 -80 160 -60 160 {}
T {T4} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=T5 dir=in}
L 4 -80 180 -60 180 {}
T {T5} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=T6 dir=in}
L 4 -80 200 -60 200 {}
T {T6} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=T7 dir=in}
L 4 -80 220 -60 220 {}
T {T7} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=T8 dir=in}
L 4 -80 240 -60 240 {}
T {T8} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=T9 dir=in}
L 4 -80 260 -60 260 {}
T {T9} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=T10 dir=in}
L 4 -80 280 -60 280 {}
T {T10} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=T11 dir=in}
L 4 -80 300 -60 300 {}
T {T11} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=T12 dir=in}
L 4 -80 320 -60 320 {}
T {T12} -55 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=T13 dir=in}
L 4 -80 340 -60 340 {}
T {T13} -55 334 0 0 0.2 0.2 {}
B 5 -82.5 357.5 -77.5 362.5 {name=T14 dir=in}
L 4 -80 360 -60 360 {}
T {T14} -55 354 0 0 0.2 0.2 {}
B 5 -82.5 377.5 -77.5 382.5 {name=T15 dir=in}
L 4 -80 380 -60 380 {}
T {T15} -55 374 0 0 0.2 0.2 {}
B 5 -82.5 397.5 -77.5 402.5 {name=T16 dir=in}
L 4 -80 400 -60 400 {}
T {T16} -55 394 0 0 0.2 0.2 {}
B 5 -82.5 417.5 -77.5 422.5 {name=T17 dir=in}
L 4 -80 420 -60 420 {}
T {T17} -55 414 0 0 0.2 0.2 {}
B 5 -82.5 437.5 -77.5 442.5 {name=T18 dir=in}
L 4 -80 440 -60 440 {}
T {T18} -55 434 0 0 0.2 0.2 {}
B 5 -82.5 457.5 -77.5 462.5 {name=T19 dir=in}
L 4 -80 460 -60 460 {}
T {T19} -55 454 0 0 0.2 0.2 {}
B 5 -82.5 477.5 -77.5 482.5 {name=T20 dir=in}
L 4 -80 480 -60 480 {}
T {T20} -55 474 0 0 0.2 0.2 {}
B 5 -82.5 497.5 -77.5 502.5 {name=T21 dir=in}
L 4 -80 500 -60 500 {}
T {T21} -55 494 0 0 0.2 0.2 {}
B 5 -82.5 517.5 -77.5 522.5 {name=T22 dir=in}
L 4 -80 520 -60 520 {}
T {T22} -55 514 0 0 0.2 0.2 {}
B 5 -82.5 537.5 -77.5 542.5 {name=T23 dir=in}
L 4 -80 540 -60 540 {}
T {T23} -55 534 0 0 0.2 0.2 {}
B 5 -82.5 557.5 -77.5 562.5 {name=T24 dir=in}
L 4 -80 560 -60 560 {}
T {T24} -55 554 0 0 0.2 0.2 {}
B 5 -82.5 577.5 -77.5 582.5 {name=T25 dir=in}
L 4 -80 580 -60 580 {}
T {T25} -55 574 0 0 0.2 0.2 {}
B 5 -82.5 597.5 -77.5 602.5 {name=T26 dir=in}
L 4 -80 600 -60 600 {}
T {T26} -55 594 0 0 0.2 0.2 {}
B 5 -82.5 617.5 -77.5 622.5 {name=T27 dir=in}
L 4 -80 620 -60 620 {}
T {T27} -55 614 0 0 0.2 0.2 {}
B 5 -82.5 637.5 -77.5 642.5 {name=T28 dir=in}
L 4 -80 640 -60 640 {}
T {T28} -55 634 0 0 0.2 0.2 {}
B 5 -82.5 657.5 -77.5 662.5 {name=T29 dir=in}
L 4 -80 660 -60 660 {}
T {T29} -55 654 0 0 0.2 0.2 {}
B 5 -82.5 677.5 -77.5 682.5 {name=T30 dir=in}
L 4 -80 680 -60 680 {}
T {T30} -55 674 0 0 0.2 0.2 {}
B 5 -82.5 697.5 -77.5 702.5 {name=T31 dir=in}
L 4 -80 700 -60 700 {}
T {T31} -55 694 0 0 0.2 0.2 {}
B 5 -82.5 717.5 -77.5 722.5 {name=T32 dir=in}
L 4 -80 720 -60 720 {}
T {T32} -55 714 0 0 0.2 0.2 {}
B 5 -82.5 737.5 -77.5 742.5 {name=T33 dir=in}
L 4 -80 740 -60 740 {}
T {T33} -55 734 0 0 0.2 0.2 {}
B 5 -82.5 757.5 -77.5 762.5 {name=T34 dir=in}
L 4 -80 760 -60 760 {}
T {T34} -55 754 0 0 0.2 0.2 {}
B 5 -82.5 777.5 -77.5 782.5 {name=T35 dir=in}
L 4 -80 780 -60 780 {}
T {T35} -55 774 0 0 0.2 0.2 {}
B 5 -82.5 797.5 -77.5 802.5 {name=T36 dir=in}
L 4 -80 800 -60 800 {}
T {T36} -55 794 0 0 0.2 0.2 {}
B 5 -82.5 817.5 -77.5 822.5 {name=T37 dir=in}
L 4 -80 820 -60 820 {}
T {T37} -55 814 0 0 0.2 0.2 {}
B 5 -82.5 837.5 -77.5 842.5 {name=T38 dir=in}
L 4 -80 840 -60 840 {}
T {T38} -55 834 0 0 0.2 0.2 {}
B 5 -82.5 857.5 -77.5 862.5 {name=T39 dir=in}
L 4 -80 860 -60 860 {}
T {T39} -55 854 0 0 0.2 0.2 {}
B 5 -82.5 877.5 -77.5 882.5 {name=T40 dir=in}
L 4 -80 880 -60 880 {}
T {T40} -55 874 0 0 0.2 0.2 {}
B 5 -82.5 897.5 -77.5 902.5 {name=T41 dir=in}
L 4 -80 900 -60 900 {}
T {T41} -55 894 0 0 0.2 0.2 {}
B 5 -82.5 917.5 -77.5 922.5 {name=T42 dir=in}
L 4 -80 920 -60 920 {}
T {T42} -55 914 0 0 0.2 0.2 {}
B 5 -82.5 937.5 -77.5 942.5 {name=T43 dir=in}
L 4 -80 940 -60 940 {}
T {T43} -55 934 0 0 0.2 0.2 {}
B 5 -82.5 957.5 -77.5 962.5 {name=T44 dir=in}
L 4 -80 960 -60 960 {}
T {T44} -55 954 0 0 0.2 0.2 {}
B 5 -82.5 977.5 -77.5 982.5 {name=T45 dir=in}
L 4 -80 980 -60 980 {}
T {T45} -55 974 0 0 0.2 0.2 {}
B 5 -82.5 997.5 -77.5 1002.5 {name=T46 dir=in}
L 4 -80 1000 -60 1000 {}
T {T46} -55 994 0 0 0.2 0.2 {}
B 5 -82.5 1017.5 -77.5 1022.5 {name=T47 dir=in}
L 4 -80 1020 -60 1020 {}
T {T47} -55 1014 0 0 0.2 0.2 {}
B 5 -82.5 1037.5 -77.5 1042.5 {name=T48 dir=in}
L 4 -80 1040 -60 1040 {}
T {T48} -55 1034 0 0 0.2 0.2 {}
B 5 -82.5 1057.5 -77.5 1062.5 {name=T49 dir=in}
L 4 -80 1060 -60 1060 {}
T {T49} -55 1054 0 0 0.2 0.2 {}
B 5 -82.5 1077.5 -77.5 1082.5 {name=T50 dir=in}
L 4 -80 1080 -60 1080 {}
T {T50} -55 1074 0 0 0.2 0.2 {}
B 5 -82.5 1097.5 -77.5 1102.5 {name=T51 dir=in}
L 4 -80 1100 -60 1100 {}
T {T51} -55 1094 0 0 0.2 0.2 {}
B 5 -82.5 1117.5 -77.5 1122.5 {name=T52 dir=in}
L 4 -80 1120 -60 1120 {}
T {T52} -55 1114 0 0 0.2 0.2 {}
B 5 -82.5 1137.5 -77.5 1142.5 {name=T53 dir=in}
L 4 -80 1140 -60 1140 {}
T {T53} -55 1134 0 0 0.2 0.2 {}
B 5 -82.5 1157.5 -77.5 1162.5 {name=T54 dir=in}
L 4 -80 1160 -60 1160 {}
T {T54} -55 1154 0 0 0.2 0.2 {}
B 5 -82.5 1177.5 -77.5 1182.5 {name=T55 dir=in}
L 4 -80 1180 -60 1180 {}
T {T55} -55 1174 0 0 0.2 0.2 {}
B 5 -82.5 1197.5 -77.5 1202.5 {name=T56 dir=in}
L 4 -80 1200 -60 1200 {}
T {T56} -55 1194 0 0 0.2 0.2 {}
B 5 -82.5 1217.5 -77.5 1222.5 {name=T57 dir=in}
L 4 -80 1220 -60 1220 {}
T {T57} -55 1214 0 0 0.2 0.2 {}
B 5 -82.5 1237.5 -77.5 1242.5 {name=T58 dir=in}
L 4 -80 1240 -60 1240 {}
T {T58} -55 1234 0 0 0.2 0.2 {}
B 5 -82.5 1257.5 -77.5 1262.5 {name=T59 dir=in}
L 4 -80 1260 -60 1260 {}
T {T59} -55 1254 0 0 0.2 0.2 {}
B 5 -82.5 1277.5 -77.5 1282.5 {name=T60 dir=in}
L 4 -80 1280 -60 1280 {}
T {T60} -55 1274 0 0 0.2 0.2 {}
B 5 -82.5 1297.5 -77.5 1302.5 {name=T61 dir=in}
L 4 -80 1300 -60 1300 {}
T {T61} -55 1294 0 0 0.2 0.2 {}
B 5 -82.5 1317.5 -77.5 1322.5 {name=T62 dir=in}
L 4 -80 1320 -60 1320 {}
T {T62} -55 1314 0 0 0.2 0.2 {}
B 5 -82.5 1337.5 -77.5 1342.5 {name=T63 dir=in}
L 4 -80 1340 -60 1340 {}
T {T63} -55 1334 0 0 0.2 0.2 {}
B 5 -82.5 1357.5 -77.5 1362.5 {name=SUMP dir=inout}
L 4 -80 1360 -60 1360 {}
T {SUMP} -55 1354 0 0 0.2 0.2 {}
B 5 -82.5 1377.5 -77.5 1382.5 {name=SUMN dir=inout}
L 4 -80 1380 -60 1380 {}
T {SUMN} -55 1374 0 0 0.2 0.2 {}
T {@symname} -50 1400 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
