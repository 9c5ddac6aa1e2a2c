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
B 5 -82.5 77.5 -77.5 82.5 {name=E0 dir=in}
L 4 -80 80 -60 80 {}
T {E0} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=E1 dir=in}
L 4 -80 100 -60 100 {}
T {E1} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=E2 dir=in}
L 4 -80 120 -60 120 {}
T {E2} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=E3 dir=in}
L 4 -80 140 -60 140 {}
T {E3} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=E4 dir=in}
L 4 -80 160 -60 160 {}
T {E4} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=E5 dir=in}
L 4 -80 180 -60 180 {}
T {E5} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=E6 dir=in}
L 4 -80 200 -60 200 {}
T {E6} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=E7 dir=in}
L 4 -80 220 -60 220 {}
T {E7} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=E8 dir=in}
L 4 -80 240 -60 240 {}
T {E8} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=E9 dir=in}
L 4 -80 260 -60 260 {}
T {E9} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=E10 dir=in}
L 4 -80 280 -60 280 {}
T {E10} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=E11 dir=in}
L 4 -80 300 -60 300 {}
T {E11} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=E12 dir=in}
L 4 -80 320 -60 320 {}
T {E12} -55 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=E13 dir=in}
L 4 -80 340 -60 340 {}
T {E13} -55 334 0 0 0.2 0.2 {}
B 5 -82.5 357.5 -77.5 362.5 {name=E14 dir=in}
L 4 -80 360 -60 360 {}
T {E14} -55 354 0 0 0.2 0.2 {}
B 5 -82.5 377.5 -77.5 382.5 {name=E15 dir=in}
L 4 -80 380 -60 380 {}
T {E15} -55 374 0 0 0.2 0.2 {}
B 5 -82.5 397.5 -77.5 402.5 {name=E16 dir=in}
L 4 -80 400 -60 400 {}
T {E16} -55 394 0 0 0.2 0.2 {}
B 5 -82.5 417.5 -77.5 422.5 {name=E17 dir=in}
L 4 -80 420 -60 420 {}
T {E17} -55 414 0 0 0.2 0.2 {}
B 5 -82.5 437.5 -77.5 442.5 {name=E18 dir=in}
L 4 -80 440 -60 440 {}
T {E18} -55 434 0 0 0.2 0.2 {}
B 5 -82.5 457.5 -77.5 462.5 {name=E19 dir=in}
L 4 -80 460 -60 460 {}
T {E19} -55 454 0 0 0.2 0.2 {}
B 5 -82.5 477.5 -77.5 482.5 {name=E20 dir=in}
L 4 -80 480 -60 480 {}
T {E20} -55 474 0 0 0.2 0.2 {}
B 5 -82.5 497.5 -77.5 502.5 {name=E21 dir=in}
L 4 -80 500 -60 500 {}
T {E21} -55 494 0 0 0.2 0.2 {}
B 5 -82.5 517.5 -77.5 522.5 {name=E22 dir=in}
L 4 -80 520 -60 520 {}
T {E22} -55 514 0 0 0.2 0.2 {}
B 5 -82.5 537.5 -77.5 542.5 {name=E23 dir=in}
L 4 -80 540 -60 540 {}
T {E23} -55 534 0 0 0.2 0.2 {}
B 5 -82.5 557.5 -77.5 562.5 {name=E24 dir=in}
L 4 -80 560 -60 560 {}
T {E24} -55 554 0 0 0.2 0.2 {}
B 5 -82.5 577.5 -77.5 582.5 {name=E25 dir=in}
L 4 -80 580 -60 580 {}
T {E25} -55 574 0 0 0.2 0.2 {}
B 5 -82.5 597.5 -77.5 602.5 {name=E26 dir=in}
L 4 -80 600 -60 600 {}
T {E26} -55 594 0 0 0.2 0.2 {}
B 5 -82.5 617.5 -77.5 622.5 {name=E27 dir=in}
L 4 -80 620 -60 620 {}
T {E27} -55 614 0 0 0.2 0.2 {}
B 5 -82.5 637.5 -77.5 642.5 {name=E28 dir=in}
L 4 -80 640 -60 640 {}
T {E28} -55 634 0 0 0.2 0.2 {}
B 5 -82.5 657.5 -77.5 662.5 {name=E29 dir=in}
L 4 -80 660 -60 660 {}
T {E29} -55 654 0 0 0.2 0.2 {}
B 5 -82.5 677.5 -77.5 682.5 {name=E30 dir=in}
L 4 -80 680 -60 680 {}
T {E30} -55 674 0 0 0.2 0.2 {}
B 5 -82.5 697.5 -77.5 702.5 {name=E31 dir=in}
L 4 -80 700 -60 700 {}
T {E31} -55 694 0 0 0.2 0.2 {}
B 5 -82.5 717.5 -77.5 722.5 {name=E32 dir=in}
L 4 -80 720 -60 720 {}
T {E32} -55 714 0 0 0.2 0.2 {}
B 5 -82.5 737.5 -77.5 742.5 {name=E33 dir=in}
L 4 -80 740 -60 740 {}
T {E33} -55 734 0 0 0.2 0.2 {}
B 5 -82.5 757.5 -77.5 762.5 {name=E34 dir=in}
L 4 -80 760 -60 760 {}
T {E34} -55 754 0 0 0.2 0.2 {}
B 5 -82.5 777.5 -77.5 782.5 {name=E35 dir=in}
L 4 -80 780 -60 780 {}
T {E35} -55 774 0 0 0.2 0.2 {}
B 5 -82.5 797.5 -77.5 802.5 {name=E36 dir=in}
L 4 -80 800 -60 800 {}
T {E36} -55 794 0 0 0.2 0.2 {}
B 5 -82.5 817.5 -77.5 822.5 {name=E37 dir=in}
L 4 -80 820 -60 820 {}
T {E37} -55 814 0 0 0.2 0.2 {}
B 5 -82.5 837.5 -77.5 842.5 {name=E38 dir=in}
L 4 -80 840 -60 840 {}
T {E38} -55 834 0 0 0.2 0.2 {}
B 5 -82.5 857.5 -77.5 862.5 {name=E39 dir=in}
L 4 -80 860 -60 860 {}
T {E39} -55 854 0 0 0.2 0.2 {}
B 5 -82.5 877.5 -77.5 882.5 {name=E40 dir=in}
L 4 -80 880 -60 880 {}
T {E40} -55 874 0 0 0.2 0.2 {}
B 5 -82.5 897.5 -77.5 902.5 {name=E41 dir=in}
L 4 -80 900 -60 900 {}
T {E41} -55 894 0 0 0.2 0.2 {}
B 5 -82.5 917.5 -77.5 922.5 {name=E42 dir=in}
L 4 -80 920 -60 920 {}
T {E42} -55 914 0 0 0.2 0.2 {}
B 5 -82.5 937.5 -77.5 942.5 {name=E43 dir=in}
L 4 -80 940 -60 940 {}
T {E43} -55 934 0 0 0.2 0.2 {}
B 5 -82.5 957.5 -77.5 962.5 {name=E44 dir=in}
L 4 -80 960 -60 960 {}
T {E44} -55 954 0 0 0.2 0.2 {}
B 5 -82.5 977.5 -77.5 982.5 {name=E45 dir=in}
L 4 -80 980 -60 980 {}
T {E45} -55 974 0 0 0.2 0.2 {}
B 5 -82.5 997.5 -77.5 1002.5 {name=E46 dir=in}
L 4 -80 1000 -60 1000 {}
T {E46} -55 994 0 0 0.2 0.2 {}
B 5 -82.5 1017.5 -77.5 1022.5 {name=E47 dir=in}
L 4 -80 1020 -60 1020 {}
T {E47} -55 1014 0 0 0.2 0.2 {}
B 5 -82.5 1037.5 -77.5 1042.5 {name=E48 dir=in}
L 4 -80 1040 -60 1040 {}
T {E48} -55 1034 0 0 0.2 0.2 {}
B 5 -82.5 1057.5 -77.5 1062.5 {name=E49 dir=in}
L 4 -80 1060 -60 1060 {}
T {E49} -55 1054 0 0 0.2 0.2 {}
B 5 -82.5 1077.5 -77.5 1082.5 {name=E50 dir=in}
L 4 -80 1080 -60 1080 {}
T {E50} -55 1074 0 0 0.2 0.2 {}
B 5 -82.5 1097.5 -77.5 1102.5 {name=E51 dir=in}
L 4 -80 1100 -60 1100 {}
T {E51} -55 1094 0 0 0.2 0.2 {}
B 5 -82.5 1117.5 -77.5 1122.5 {name=E52 dir=in}
L 4 -80 1120 -60 1120 {}
T {E52} -55 1114 0 0 0.2 0.2 {}
B 5 -82.5 1137.5 -77.5 1142.5 {name=E53 dir=in}
L 4 -80 1140 -60 1140 {}
T {E53} -55 1134 0 0 0.2 0.2 {}
B 5 -82.5 1157.5 -77.5 1162.5 {name=E54 dir=in}
L 4 -80 1160 -60 1160 {}
T {E54} -55 1154 0 0 0.2 0.2 {}
B 5 -82.5 1177.5 -77.5 1182.5 {name=E55 dir=in}
L 4 -80 1180 -60 1180 {}
T {E55} -55 1174 0 0 0.2 0.2 {}
B 5 -82.5 1197.5 -77.5 1202.5 {name=E56 dir=in}
L 4 -80 1200 -60 1200 {}
T {E56} -55 1194 0 0 0.2 0.2 {}
B 5 -82.5 1217.5 -77.5 1222.5 {name=E57 dir=in}
L 4 -80 1220 -60 1220 {}
T {E57} -55 1214 0 0 0.2 0.2 {}
B 5 -82.5 1237.5 -77.5 1242.5 {name=E58 dir=in}
L 4 -80 1240 -60 1240 {}
T {E58} -55 1234 0 0 0.2 0.2 {}
B 5 -82.5 1257.5 -77.5 1262.5 {name=E59 dir=in}
L 4 -80 1260 -60 1260 {}
T {E59} -55 1254 0 0 0.2 0.2 {}
B 5 -82.5 1277.5 -77.5 1282.5 {name=E60 dir=in}
L 4 -80 1280 -60 1280 {}
T {E60} -55 1274 0 0 0.2 0.2 {}
B 5 -82.5 1297.5 -77.5 1302.5 {name=E61 dir=in}
L 4 -80 1300 -60 1300 {}
T {E61} -55 1294 0 0 0.2 0.2 {}
B 5 -82.5 1317.5 -77.5 1322.5 {name=E62 dir=in}
L 4 -80 1320 -60 1320 {}
T {E62} -55 1314 0 0 0.2 0.2 {}
B 5 -82.5 1337.5 -77.5 1342.5 {name=E63 dir=in}
L 4 -80 1340 -60 1340 {}
T {E63} -55 1334 0 0 0.2 0.2 {}
B 5 -82.5 1357.5 -77.5 1362.5 {name=SUMP dir=inout}
L 4 -80 1360 -60 1360 {}
T {SUMP} -55 1354 0 0 0.2 0.2 {}
B 5 -82.5 1377.5 -77.5 1382.5 {name=SUMN dir=inout}
L 4 -80 1380 -60 1380 {}
T {SUMN} -55 1374 0 0 0.2 0.2 {}
T {@symname} -50 1400 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
