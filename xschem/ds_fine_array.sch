v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -1600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -1580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -1560 0 0 {name=p3 lab=VBP}
C {ipin.sym} -800 -1540 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -800 -1520 0 0 {name=p5 lab=E0}
C {ipin.sym} -800 -1500 0 0 {name=p6 lab=E1}
C {ipin.sym} -800 -1480 0 0 {name=p7 lab=E2}
C {ipin.sym} -800 -1460 0 0 {name=p8 lab=E3}
C {ipin.sym} -800 -1440 0 0 {name=p9 lab=E4}
C {ipin.sym} -800 -1420 0 0 {name=p10 lab=E5}
C {ipin.sym} -800 -1400 0 0 {name=p11 lab=E6}
C {ipin.sym} -800 -1380 0 0 {name=p12 lab=E7}
C {ipin.sym} -800 -1360 0 0 {name=p13 lab=E8}
C {ipin.sym} -800 -1340 0 0 {name=p14 lab=E9}
C {ipin.sym} -800 -1320 0 0 {name=p15 lab=E10}
C {ipin.sym} -800 -1300 0 0 {name=p16 lab=E11}
C {ipin.sym} -800 -1280 0 0 {name=p17 lab=E12}
C {ipin.sym} -800 -1260 0 0 {name=p18 lab=E13}
C {ipin.sym} -800 -1240 0 0 {name=p19 lab=E14}
C {ipin.sym} -800 -1220 0 0 {name=p20 lab=E15}
C {ipin.sym} -800 -1200 0 0 {name=p21 lab=E16}
C {ipin.sym} -800 -1180 0 0 {name=p22 lab=E17}
C {ipin.sym} -800 -1160 0 0 {name=p23 lab=E18}
C {ipin.sym} -800 -1140 0 0 {name=p24 lab=E19}
C {ipin.sym} -800 -1120 0 0 {name=p25 lab=E20}
C {ipin.sym} -800 -1100 0 0 {name=p26 lab=E21}
C {ipin.sym} -800 -1080 0 0 {name=p27 lab=E22}
C {ipin.sym} -800 -1060 0 0 {name=p28 lab=E23}
C {ipin.sym} -800 -1040 0 0 {name=p29 lab=E24}
C {ipin.sym} -800 -1020 0 0 {name=p30 lab=E25}
C {ipin.sym} -800 -1000 0 0 {name=p31 lab=E26}
C {ipin.sym} -800 -980 0 0 {name=p32 lab=E27}
C {ipin.sym} -800 -960 0 0 {name=p33 lab=E28}
C {ipin.sym} -800 -940 0 0 {name=p34 lab=E29}
C {ipin.sym} -800 -920 0 0 {name=p35 lab=E30}
C {ipin.sym} -800 -900 0 0 {name=p36 lab=E31}
C {ipin.sym} -800 -880 0 0 {name=p37 lab=E32}
C {ipin.sym} -800 -860 0 0 {name=p38 lab=E33}
C {ipin.sym} -800 -840 0 0 {name=p39 lab=E34}
C {ipin.sym} -800 -820 0 0 {name=p40 lab=E35}
C {ipin.sym} -800 -800 0 0 {name=p41 lab=E36}
C {ipin.sym} -800 -780 0 0 {name=p42 lab=E37}
C {ipin.sym} -800 -760 0 0 {name=p43 lab=E38}
C {ipin.sym} -800 -740 0 0 {name=p44 lab=E39}
C {ipin.sym} -800 -720 0 0 {name=p45 lab=E40}
C {ipin.sym} -800 -700 0 0 {name=p46 lab=E41}
C {ipin.sym} -800 -680 0 0 {name=p47 lab=E42}
C {ipin.sym} -800 -660 0 0 {name=p48 lab=E43}
C {ipin.sym} -800 -640 0 0 {name=p49 lab=E44}
C {ipin.sym} -800 -620 0 0 {name=p50 lab=E45}
C {ipin.sym} -800 -600 0 0 {name=p51 lab=E46}
C {ipin.sym} -800 -580 0 0 {name=p52 lab=E47}
C {ipin.sym} -800 -560 0 0 {name=p53 lab=E48}
C {ipin.sym} -800 -540 0 0 {name=p54 lab=E49}
C {ipin.sym} -800 -520 0 0 {name=p55 lab=E50}
C {ipin.sym} -800 -500 0 0 {name=p56 lab=E51}
C {ipin.sym} -800 -480 0 0 {name=p57 lab=E52}
C {ipin.sym} -800 -460 0 0 {name=p58 lab=E53}
C {ipin.sym} -800 -440 0 0 {name=p59 lab=E54}
C {ipin.sym} -800 -420 0 0 {name=p60 lab=E55}
C {ipin.sym} -800 -400 0 0 {name=p61 lab=E56}
C {ipin.sym} -800 -380 0 0 {name=p62 lab=E57}
C {ipin.sym} -800 -360 0 0 {name=p63 lab=E58}
C {ipin.sym} -800 -340 0 0 {name=p64 lab=E59}
C {ipin.sym} -800 -320 0 0 {name=p65 lab=E60}
C {ipin.sym} -800 -300 0 0 {name=p66 lab=E61}
C {ipin.sym} -800 -280 0 0 {name=p67 lab=E62}
C {ipin.sym} -800 -260 0 0 {name=p68 lab=E63}
C {iopin.sym} -800 -240 0 0 {name=p69 lab=SUMP}
C {iopin.sym} -800 -220 0 0 {name=p70 lab=SUMN}
T {feed: two unit sources, 2/16 um as in ds_unit, so no systematic ratio to the units} -300 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=p71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 30 0 0 {name=p72 sig_type=std_logic lab=feed}
C {lab_pin.sym} -320 0 0 0 {name=p73 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 0 0 0 {name=p74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 0 0 0 {name=M2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 0 {name=p75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 30 0 0 {name=p76 sig_type=std_logic lab=feed}
C {lab_pin.sym} -170 0 0 0 {name=p77 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -130 0 0 0 {name=p78 sig_type=std_logic lab=VDD}
T {64 equal elements, each with its own steering pair, so that E[63:0] can rotate their places in the bit order} -300 100 0 0 0.25 0.25 {}
T {the elements are the feed's cascode and hold it within 5 mV of a unit's source drain at every corner} -300 130 0 0 0.25 0.25 {}
T {in the static order bit k takes 2^k elements, and the element in place 63 stays low, in SUMN} -300 160 0 0 0.25 0.25 {}
C {ds_fine_element.sym} -200 300 0 0 {name=xe0}
C {lab_pin.sym} -280 300 0 0 {name=p79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 320 0 0 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 340 0 0 {name=p81 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 360 0 0 {name=p82 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 380 0 0 {name=p83 sig_type=std_logic lab=E0}
C {lab_pin.sym} -280 400 0 0 {name=p84 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -280 420 0 0 {name=p85 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 100 300 0 0 {name=xe1}
C {lab_pin.sym} 20 300 0 0 {name=p86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=p87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 340 0 0 {name=p88 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 360 0 0 {name=p89 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 380 0 0 {name=p90 sig_type=std_logic lab=E1}
C {lab_pin.sym} 20 400 0 0 {name=p91 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 20 420 0 0 {name=p92 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 400 300 0 0 {name=xe2}
C {lab_pin.sym} 320 300 0 0 {name=p93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 320 0 0 {name=p94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 340 0 0 {name=p95 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 360 0 0 {name=p96 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 380 0 0 {name=p97 sig_type=std_logic lab=E2}
C {lab_pin.sym} 320 400 0 0 {name=p98 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 420 0 0 {name=p99 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 700 300 0 0 {name=xe3}
C {lab_pin.sym} 620 300 0 0 {name=p100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 320 0 0 {name=p101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 340 0 0 {name=p102 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 360 0 0 {name=p103 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 380 0 0 {name=p104 sig_type=std_logic lab=E3}
C {lab_pin.sym} 620 400 0 0 {name=p105 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 420 0 0 {name=p106 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1000 300 0 0 {name=xe4}
C {lab_pin.sym} 920 300 0 0 {name=p107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 320 0 0 {name=p108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 340 0 0 {name=p109 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 360 0 0 {name=p110 sig_type=std_logic lab=feed}
C {lab_pin.sym} 920 380 0 0 {name=p111 sig_type=std_logic lab=E4}
C {lab_pin.sym} 920 400 0 0 {name=p112 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 420 0 0 {name=p113 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1300 300 0 0 {name=xe5}
C {lab_pin.sym} 1220 300 0 0 {name=p114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 320 0 0 {name=p115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 340 0 0 {name=p116 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 360 0 0 {name=p117 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 380 0 0 {name=p118 sig_type=std_logic lab=E5}
C {lab_pin.sym} 1220 400 0 0 {name=p119 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1220 420 0 0 {name=p120 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1600 300 0 0 {name=xe6}
C {lab_pin.sym} 1520 300 0 0 {name=p121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 320 0 0 {name=p122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 340 0 0 {name=p123 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 360 0 0 {name=p124 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1520 380 0 0 {name=p125 sig_type=std_logic lab=E6}
C {lab_pin.sym} 1520 400 0 0 {name=p126 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1520 420 0 0 {name=p127 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1900 300 0 0 {name=xe7}
C {lab_pin.sym} 1820 300 0 0 {name=p128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 320 0 0 {name=p129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 340 0 0 {name=p130 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1820 360 0 0 {name=p131 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1820 380 0 0 {name=p132 sig_type=std_logic lab=E7}
C {lab_pin.sym} 1820 400 0 0 {name=p133 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1820 420 0 0 {name=p134 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} -200 550 0 0 {name=xe8}
C {lab_pin.sym} -280 550 0 0 {name=p135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 570 0 0 {name=p136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 590 0 0 {name=p137 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 610 0 0 {name=p138 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 630 0 0 {name=p139 sig_type=std_logic lab=E8}
C {lab_pin.sym} -280 650 0 0 {name=p140 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -280 670 0 0 {name=p141 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 100 550 0 0 {name=xe9}
C {lab_pin.sym} 20 550 0 0 {name=p142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 570 0 0 {name=p143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 590 0 0 {name=p144 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 610 0 0 {name=p145 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 630 0 0 {name=p146 sig_type=std_logic lab=E9}
C {lab_pin.sym} 20 650 0 0 {name=p147 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 20 670 0 0 {name=p148 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 400 550 0 0 {name=xe10}
C {lab_pin.sym} 320 550 0 0 {name=p149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 570 0 0 {name=p150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 590 0 0 {name=p151 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 610 0 0 {name=p152 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 630 0 0 {name=p153 sig_type=std_logic lab=E10}
C {lab_pin.sym} 320 650 0 0 {name=p154 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 670 0 0 {name=p155 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 700 550 0 0 {name=xe11}
C {lab_pin.sym} 620 550 0 0 {name=p156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 570 0 0 {name=p157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 590 0 0 {name=p158 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 610 0 0 {name=p159 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 630 0 0 {name=p160 sig_type=std_logic lab=E11}
C {lab_pin.sym} 620 650 0 0 {name=p161 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 670 0 0 {name=p162 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1000 550 0 0 {name=xe12}
C {lab_pin.sym} 920 550 0 0 {name=p163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 570 0 0 {name=p164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 590 0 0 {name=p165 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 610 0 0 {name=p166 sig_type=std_logic lab=feed}
C {lab_pin.sym} 920 630 0 0 {name=p167 sig_type=std_logic lab=E12}
C {lab_pin.sym} 920 650 0 0 {name=p168 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 670 0 0 {name=p169 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1300 550 0 0 {name=xe13}
C {lab_pin.sym} 1220 550 0 0 {name=p170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 570 0 0 {name=p171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 590 0 0 {name=p172 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 610 0 0 {name=p173 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 630 0 0 {name=p174 sig_type=std_logic lab=E13}
C {lab_pin.sym} 1220 650 0 0 {name=p175 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1220 670 0 0 {name=p176 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1600 550 0 0 {name=xe14}
C {lab_pin.sym} 1520 550 0 0 {name=p177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 570 0 0 {name=p178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 590 0 0 {name=p179 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 610 0 0 {name=p180 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1520 630 0 0 {name=p181 sig_type=std_logic lab=E14}
C {lab_pin.sym} 1520 650 0 0 {name=p182 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1520 670 0 0 {name=p183 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1900 550 0 0 {name=xe15}
C {lab_pin.sym} 1820 550 0 0 {name=p184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 570 0 0 {name=p185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 590 0 0 {name=p186 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1820 610 0 0 {name=p187 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1820 630 0 0 {name=p188 sig_type=std_logic lab=E15}
C {lab_pin.sym} 1820 650 0 0 {name=p189 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1820 670 0 0 {name=p190 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} -200 800 0 0 {name=xe16}
C {lab_pin.sym} -280 800 0 0 {name=p191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 820 0 0 {name=p192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 840 0 0 {name=p193 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 860 0 0 {name=p194 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 880 0 0 {name=p195 sig_type=std_logic lab=E16}
C {lab_pin.sym} -280 900 0 0 {name=p196 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -280 920 0 0 {name=p197 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 100 800 0 0 {name=xe17}
C {lab_pin.sym} 20 800 0 0 {name=p198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 820 0 0 {name=p199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 840 0 0 {name=p200 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 860 0 0 {name=p201 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 880 0 0 {name=p202 sig_type=std_logic lab=E17}
C {lab_pin.sym} 20 900 0 0 {name=p203 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 20 920 0 0 {name=p204 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 400 800 0 0 {name=xe18}
C {lab_pin.sym} 320 800 0 0 {name=p205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 820 0 0 {name=p206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 840 0 0 {name=p207 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 860 0 0 {name=p208 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 880 0 0 {name=p209 sig_type=std_logic lab=E18}
C {lab_pin.sym} 320 900 0 0 {name=p210 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 920 0 0 {name=p211 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 700 800 0 0 {name=xe19}
C {lab_pin.sym} 620 800 0 0 {name=p212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 820 0 0 {name=p213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 840 0 0 {name=p214 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 860 0 0 {name=p215 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 880 0 0 {name=p216 sig_type=std_logic lab=E19}
C {lab_pin.sym} 620 900 0 0 {name=p217 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 920 0 0 {name=p218 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1000 800 0 0 {name=xe20}
C {lab_pin.sym} 920 800 0 0 {name=p219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 820 0 0 {name=p220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 840 0 0 {name=p221 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 860 0 0 {name=p222 sig_type=std_logic lab=feed}
C {lab_pin.sym} 920 880 0 0 {name=p223 sig_type=std_logic lab=E20}
C {lab_pin.sym} 920 900 0 0 {name=p224 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 920 0 0 {name=p225 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1300 800 0 0 {name=xe21}
C {lab_pin.sym} 1220 800 0 0 {name=p226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 820 0 0 {name=p227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 840 0 0 {name=p228 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 860 0 0 {name=p229 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 880 0 0 {name=p230 sig_type=std_logic lab=E21}
C {lab_pin.sym} 1220 900 0 0 {name=p231 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1220 920 0 0 {name=p232 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1600 800 0 0 {name=xe22}
C {lab_pin.sym} 1520 800 0 0 {name=p233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 820 0 0 {name=p234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 840 0 0 {name=p235 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 860 0 0 {name=p236 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1520 880 0 0 {name=p237 sig_type=std_logic lab=E22}
C {lab_pin.sym} 1520 900 0 0 {name=p238 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1520 920 0 0 {name=p239 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1900 800 0 0 {name=xe23}
C {lab_pin.sym} 1820 800 0 0 {name=p240 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 820 0 0 {name=p241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 840 0 0 {name=p242 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1820 860 0 0 {name=p243 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1820 880 0 0 {name=p244 sig_type=std_logic lab=E23}
C {lab_pin.sym} 1820 900 0 0 {name=p245 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1820 920 0 0 {name=p246 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} -200 1050 0 0 {name=xe24}
C {lab_pin.sym} -280 1050 0 0 {name=p247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 1070 0 0 {name=p248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 1090 0 0 {name=p249 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 1110 0 0 {name=p250 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 1130 0 0 {name=p251 sig_type=std_logic lab=E24}
C {lab_pin.sym} -280 1150 0 0 {name=p252 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -280 1170 0 0 {name=p253 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 100 1050 0 0 {name=xe25}
C {lab_pin.sym} 20 1050 0 0 {name=p254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=p255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1090 0 0 {name=p256 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1110 0 0 {name=p257 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 1130 0 0 {name=p258 sig_type=std_logic lab=E25}
C {lab_pin.sym} 20 1150 0 0 {name=p259 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 20 1170 0 0 {name=p260 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 400 1050 0 0 {name=xe26}
C {lab_pin.sym} 320 1050 0 0 {name=p261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1070 0 0 {name=p262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1090 0 0 {name=p263 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1110 0 0 {name=p264 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 1130 0 0 {name=p265 sig_type=std_logic lab=E26}
C {lab_pin.sym} 320 1150 0 0 {name=p266 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 1170 0 0 {name=p267 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 700 1050 0 0 {name=xe27}
C {lab_pin.sym} 620 1050 0 0 {name=p268 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1070 0 0 {name=p269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1090 0 0 {name=p270 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 1110 0 0 {name=p271 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 1130 0 0 {name=p272 sig_type=std_logic lab=E27}
C {lab_pin.sym} 620 1150 0 0 {name=p273 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 1170 0 0 {name=p274 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1000 1050 0 0 {name=xe28}
C {lab_pin.sym} 920 1050 0 0 {name=p275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1070 0 0 {name=p276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1090 0 0 {name=p277 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1110 0 0 {name=p278 sig_type=std_logic lab=feed}
C {lab_pin.sym} 920 1130 0 0 {name=p279 sig_type=std_logic lab=E28}
C {lab_pin.sym} 920 1150 0 0 {name=p280 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 1170 0 0 {name=p281 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1300 1050 0 0 {name=xe29}
C {lab_pin.sym} 1220 1050 0 0 {name=p282 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1070 0 0 {name=p283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1090 0 0 {name=p284 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 1110 0 0 {name=p285 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 1130 0 0 {name=p286 sig_type=std_logic lab=E29}
C {lab_pin.sym} 1220 1150 0 0 {name=p287 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1220 1170 0 0 {name=p288 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1600 1050 0 0 {name=xe30}
C {lab_pin.sym} 1520 1050 0 0 {name=p289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1070 0 0 {name=p290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1090 0 0 {name=p291 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 1110 0 0 {name=p292 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1520 1130 0 0 {name=p293 sig_type=std_logic lab=E30}
C {lab_pin.sym} 1520 1150 0 0 {name=p294 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1520 1170 0 0 {name=p295 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1900 1050 0 0 {name=xe31}
C {lab_pin.sym} 1820 1050 0 0 {name=p296 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1070 0 0 {name=p297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1090 0 0 {name=p298 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1820 1110 0 0 {name=p299 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1820 1130 0 0 {name=p300 sig_type=std_logic lab=E31}
C {lab_pin.sym} 1820 1150 0 0 {name=p301 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1820 1170 0 0 {name=p302 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} -200 1300 0 0 {name=xe32}
C {lab_pin.sym} -280 1300 0 0 {name=p303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 1320 0 0 {name=p304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 1340 0 0 {name=p305 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 1360 0 0 {name=p306 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 1380 0 0 {name=p307 sig_type=std_logic lab=E32}
C {lab_pin.sym} -280 1400 0 0 {name=p308 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -280 1420 0 0 {name=p309 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 100 1300 0 0 {name=xe33}
C {lab_pin.sym} 20 1300 0 0 {name=p310 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1320 0 0 {name=p311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1340 0 0 {name=p312 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1360 0 0 {name=p313 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 1380 0 0 {name=p314 sig_type=std_logic lab=E33}
C {lab_pin.sym} 20 1400 0 0 {name=p315 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 20 1420 0 0 {name=p316 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 400 1300 0 0 {name=xe34}
C {lab_pin.sym} 320 1300 0 0 {name=p317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1320 0 0 {name=p318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1340 0 0 {name=p319 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1360 0 0 {name=p320 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 1380 0 0 {name=p321 sig_type=std_logic lab=E34}
C {lab_pin.sym} 320 1400 0 0 {name=p322 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 1420 0 0 {name=p323 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 700 1300 0 0 {name=xe35}
C {lab_pin.sym} 620 1300 0 0 {name=p324 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1320 0 0 {name=p325 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1340 0 0 {name=p326 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 1360 0 0 {name=p327 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 1380 0 0 {name=p328 sig_type=std_logic lab=E35}
C {lab_pin.sym} 620 1400 0 0 {name=p329 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 1420 0 0 {name=p330 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1000 1300 0 0 {name=xe36}
C {lab_pin.sym} 920 1300 0 0 {name=p331 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1320 0 0 {name=p332 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1340 0 0 {name=p333 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1360 0 0 {name=p334 sig_type=std_logic lab=feed}
C {lab_pin.sym} 920 1380 0 0 {name=p335 sig_type=std_logic lab=E36}
C {lab_pin.sym} 920 1400 0 0 {name=p336 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 1420 0 0 {name=p337 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1300 1300 0 0 {name=xe37}
C {lab_pin.sym} 1220 1300 0 0 {name=p338 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1320 0 0 {name=p339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1340 0 0 {name=p340 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 1360 0 0 {name=p341 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 1380 0 0 {name=p342 sig_type=std_logic lab=E37}
C {lab_pin.sym} 1220 1400 0 0 {name=p343 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1220 1420 0 0 {name=p344 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1600 1300 0 0 {name=xe38}
C {lab_pin.sym} 1520 1300 0 0 {name=p345 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1320 0 0 {name=p346 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1340 0 0 {name=p347 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 1360 0 0 {name=p348 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1520 1380 0 0 {name=p349 sig_type=std_logic lab=E38}
C {lab_pin.sym} 1520 1400 0 0 {name=p350 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1520 1420 0 0 {name=p351 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1900 1300 0 0 {name=xe39}
C {lab_pin.sym} 1820 1300 0 0 {name=p352 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1320 0 0 {name=p353 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1340 0 0 {name=p354 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1820 1360 0 0 {name=p355 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1820 1380 0 0 {name=p356 sig_type=std_logic lab=E39}
C {lab_pin.sym} 1820 1400 0 0 {name=p357 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1820 1420 0 0 {name=p358 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} -200 1550 0 0 {name=xe40}
C {lab_pin.sym} -280 1550 0 0 {name=p359 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 1570 0 0 {name=p360 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 1590 0 0 {name=p361 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 1610 0 0 {name=p362 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 1630 0 0 {name=p363 sig_type=std_logic lab=E40}
C {lab_pin.sym} -280 1650 0 0 {name=p364 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -280 1670 0 0 {name=p365 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 100 1550 0 0 {name=xe41}
C {lab_pin.sym} 20 1550 0 0 {name=p366 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1570 0 0 {name=p367 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1590 0 0 {name=p368 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1610 0 0 {name=p369 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 1630 0 0 {name=p370 sig_type=std_logic lab=E41}
C {lab_pin.sym} 20 1650 0 0 {name=p371 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 20 1670 0 0 {name=p372 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 400 1550 0 0 {name=xe42}
C {lab_pin.sym} 320 1550 0 0 {name=p373 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1570 0 0 {name=p374 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1590 0 0 {name=p375 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1610 0 0 {name=p376 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 1630 0 0 {name=p377 sig_type=std_logic lab=E42}
C {lab_pin.sym} 320 1650 0 0 {name=p378 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 1670 0 0 {name=p379 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 700 1550 0 0 {name=xe43}
C {lab_pin.sym} 620 1550 0 0 {name=p380 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1570 0 0 {name=p381 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1590 0 0 {name=p382 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 1610 0 0 {name=p383 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 1630 0 0 {name=p384 sig_type=std_logic lab=E43}
C {lab_pin.sym} 620 1650 0 0 {name=p385 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 1670 0 0 {name=p386 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1000 1550 0 0 {name=xe44}
C {lab_pin.sym} 920 1550 0 0 {name=p387 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1570 0 0 {name=p388 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1590 0 0 {name=p389 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1610 0 0 {name=p390 sig_type=std_logic lab=feed}
C {lab_pin.sym} 920 1630 0 0 {name=p391 sig_type=std_logic lab=E44}
C {lab_pin.sym} 920 1650 0 0 {name=p392 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 1670 0 0 {name=p393 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1300 1550 0 0 {name=xe45}
C {lab_pin.sym} 1220 1550 0 0 {name=p394 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1570 0 0 {name=p395 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1590 0 0 {name=p396 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 1610 0 0 {name=p397 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 1630 0 0 {name=p398 sig_type=std_logic lab=E45}
C {lab_pin.sym} 1220 1650 0 0 {name=p399 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1220 1670 0 0 {name=p400 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1600 1550 0 0 {name=xe46}
C {lab_pin.sym} 1520 1550 0 0 {name=p401 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1570 0 0 {name=p402 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1590 0 0 {name=p403 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 1610 0 0 {name=p404 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1520 1630 0 0 {name=p405 sig_type=std_logic lab=E46}
C {lab_pin.sym} 1520 1650 0 0 {name=p406 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1520 1670 0 0 {name=p407 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1900 1550 0 0 {name=xe47}
C {lab_pin.sym} 1820 1550 0 0 {name=p408 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1570 0 0 {name=p409 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1590 0 0 {name=p410 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1820 1610 0 0 {name=p411 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1820 1630 0 0 {name=p412 sig_type=std_logic lab=E47}
C {lab_pin.sym} 1820 1650 0 0 {name=p413 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1820 1670 0 0 {name=p414 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} -200 1800 0 0 {name=xe48}
C {lab_pin.sym} -280 1800 0 0 {name=p415 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 1820 0 0 {name=p416 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 1840 0 0 {name=p417 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 1860 0 0 {name=p418 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 1880 0 0 {name=p419 sig_type=std_logic lab=E48}
C {lab_pin.sym} -280 1900 0 0 {name=p420 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -280 1920 0 0 {name=p421 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 100 1800 0 0 {name=xe49}
C {lab_pin.sym} 20 1800 0 0 {name=p422 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1820 0 0 {name=p423 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1840 0 0 {name=p424 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1860 0 0 {name=p425 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 1880 0 0 {name=p426 sig_type=std_logic lab=E49}
C {lab_pin.sym} 20 1900 0 0 {name=p427 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 20 1920 0 0 {name=p428 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 400 1800 0 0 {name=xe50}
C {lab_pin.sym} 320 1800 0 0 {name=p429 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1820 0 0 {name=p430 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1840 0 0 {name=p431 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1860 0 0 {name=p432 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 1880 0 0 {name=p433 sig_type=std_logic lab=E50}
C {lab_pin.sym} 320 1900 0 0 {name=p434 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 1920 0 0 {name=p435 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 700 1800 0 0 {name=xe51}
C {lab_pin.sym} 620 1800 0 0 {name=p436 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1820 0 0 {name=p437 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1840 0 0 {name=p438 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 1860 0 0 {name=p439 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 1880 0 0 {name=p440 sig_type=std_logic lab=E51}
C {lab_pin.sym} 620 1900 0 0 {name=p441 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 1920 0 0 {name=p442 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1000 1800 0 0 {name=xe52}
C {lab_pin.sym} 920 1800 0 0 {name=p443 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1820 0 0 {name=p444 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1840 0 0 {name=p445 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1860 0 0 {name=p446 sig_type=std_logic lab=feed}
C {lab_pin.sym} 920 1880 0 0 {name=p447 sig_type=std_logic lab=E52}
C {lab_pin.sym} 920 1900 0 0 {name=p448 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 1920 0 0 {name=p449 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1300 1800 0 0 {name=xe53}
C {lab_pin.sym} 1220 1800 0 0 {name=p450 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1820 0 0 {name=p451 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1840 0 0 {name=p452 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 1860 0 0 {name=p453 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 1880 0 0 {name=p454 sig_type=std_logic lab=E53}
C {lab_pin.sym} 1220 1900 0 0 {name=p455 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1220 1920 0 0 {name=p456 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1600 1800 0 0 {name=xe54}
C {lab_pin.sym} 1520 1800 0 0 {name=p457 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1820 0 0 {name=p458 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1840 0 0 {name=p459 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 1860 0 0 {name=p460 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1520 1880 0 0 {name=p461 sig_type=std_logic lab=E54}
C {lab_pin.sym} 1520 1900 0 0 {name=p462 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1520 1920 0 0 {name=p463 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1900 1800 0 0 {name=xe55}
C {lab_pin.sym} 1820 1800 0 0 {name=p464 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1820 0 0 {name=p465 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1840 0 0 {name=p466 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1820 1860 0 0 {name=p467 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1820 1880 0 0 {name=p468 sig_type=std_logic lab=E55}
C {lab_pin.sym} 1820 1900 0 0 {name=p469 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1820 1920 0 0 {name=p470 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} -200 2050 0 0 {name=xe56}
C {lab_pin.sym} -280 2050 0 0 {name=p471 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 2070 0 0 {name=p472 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 2090 0 0 {name=p473 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 2110 0 0 {name=p474 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 2130 0 0 {name=p475 sig_type=std_logic lab=E56}
C {lab_pin.sym} -280 2150 0 0 {name=p476 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -280 2170 0 0 {name=p477 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 100 2050 0 0 {name=xe57}
C {lab_pin.sym} 20 2050 0 0 {name=p478 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2070 0 0 {name=p479 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2090 0 0 {name=p480 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 2110 0 0 {name=p481 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 2130 0 0 {name=p482 sig_type=std_logic lab=E57}
C {lab_pin.sym} 20 2150 0 0 {name=p483 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 20 2170 0 0 {name=p484 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 400 2050 0 0 {name=xe58}
C {lab_pin.sym} 320 2050 0 0 {name=p485 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 2070 0 0 {name=p486 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2090 0 0 {name=p487 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 2110 0 0 {name=p488 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 2130 0 0 {name=p489 sig_type=std_logic lab=E58}
C {lab_pin.sym} 320 2150 0 0 {name=p490 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 2170 0 0 {name=p491 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 700 2050 0 0 {name=xe59}
C {lab_pin.sym} 620 2050 0 0 {name=p492 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2070 0 0 {name=p493 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2090 0 0 {name=p494 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 2110 0 0 {name=p495 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 2130 0 0 {name=p496 sig_type=std_logic lab=E59}
C {lab_pin.sym} 620 2150 0 0 {name=p497 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 620 2170 0 0 {name=p498 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1000 2050 0 0 {name=xe60}
C {lab_pin.sym} 920 2050 0 0 {name=p499 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2070 0 0 {name=p500 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2090 0 0 {name=p501 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 2110 0 0 {name=p502 sig_type=std_logic lab=feed}
C {lab_pin.sym} 920 2130 0 0 {name=p503 sig_type=std_logic lab=E60}
C {lab_pin.sym} 920 2150 0 0 {name=p504 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 2170 0 0 {name=p505 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1300 2050 0 0 {name=xe61}
C {lab_pin.sym} 1220 2050 0 0 {name=p506 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2070 0 0 {name=p507 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2090 0 0 {name=p508 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 2110 0 0 {name=p509 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 2130 0 0 {name=p510 sig_type=std_logic lab=E61}
C {lab_pin.sym} 1220 2150 0 0 {name=p511 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1220 2170 0 0 {name=p512 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1600 2050 0 0 {name=xe62}
C {lab_pin.sym} 1520 2050 0 0 {name=p513 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2070 0 0 {name=p514 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2090 0 0 {name=p515 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 2110 0 0 {name=p516 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1520 2130 0 0 {name=p517 sig_type=std_logic lab=E62}
C {lab_pin.sym} 1520 2150 0 0 {name=p518 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1520 2170 0 0 {name=p519 sig_type=std_logic lab=SUMN}
C {ds_fine_element.sym} 1900 2050 0 0 {name=xe63}
C {lab_pin.sym} 1820 2050 0 0 {name=p520 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2070 0 0 {name=p521 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2090 0 0 {name=p522 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1820 2110 0 0 {name=p523 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1820 2130 0 0 {name=p524 sig_type=std_logic lab=E63}
C {lab_pin.sym} 1820 2150 0 0 {name=p525 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1820 2170 0 0 {name=p526 sig_type=std_logic lab=SUMN}
