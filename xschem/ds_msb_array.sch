v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -360 0 0 {name=p3 lab=VBP}
C {ipin.sym} -700 -340 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -700 -320 0 0 {name=p5 lab=T0}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=T1}
C {ipin.sym} -700 -280 0 0 {name=p7 lab=T2}
C {ipin.sym} -700 -260 0 0 {name=p8 lab=T3}
C {ipin.sym} -700 -240 0 0 {name=p9 lab=T4}
C {ipin.sym} -700 -220 0 0 {name=p10 lab=T5}
C {ipin.sym} -700 -200 0 0 {name=p11 lab=T6}
C {ipin.sym} -700 -180 0 0 {name=p12 lab=T7}
C {ipin.sym} -700 -160 0 0 {name=p13 lab=T8}
C {ipin.sym} -700 -140 0 0 {name=p14 lab=T9}
C {ipin.sym} -700 -120 0 0 {name=p15 lab=T10}
C {ipin.sym} -700 -100 0 0 {name=p16 lab=T11}
C {ipin.sym} -700 -80 0 0 {name=p17 lab=T12}
C {ipin.sym} -700 -60 0 0 {name=p18 lab=T13}
C {ipin.sym} -700 -40 0 0 {name=p19 lab=T14}
C {ipin.sym} -700 -20 0 0 {name=p20 lab=T15}
C {ipin.sym} -700 0 0 0 {name=p21 lab=T16}
C {ipin.sym} -700 20 0 0 {name=p22 lab=T17}
C {ipin.sym} -700 40 0 0 {name=p23 lab=T18}
C {ipin.sym} -700 60 0 0 {name=p24 lab=T19}
C {ipin.sym} -700 80 0 0 {name=p25 lab=T20}
C {ipin.sym} -700 100 0 0 {name=p26 lab=T21}
C {ipin.sym} -700 120 0 0 {name=p27 lab=T22}
C {ipin.sym} -700 140 0 0 {name=p28 lab=T23}
C {ipin.sym} -700 160 0 0 {name=p29 lab=T24}
C {ipin.sym} -700 180 0 0 {name=p30 lab=T25}
C {ipin.sym} -700 200 0 0 {name=p31 lab=T26}
C {ipin.sym} -700 220 0 0 {name=p32 lab=T27}
C {ipin.sym} -700 240 0 0 {name=p33 lab=T28}
C {ipin.sym} -700 260 0 0 {name=p34 lab=T29}
C {ipin.sym} -700 280 0 0 {name=p35 lab=T30}
C {ipin.sym} -700 300 0 0 {name=p36 lab=T31}
C {ipin.sym} -700 320 0 0 {name=p37 lab=T32}
C {ipin.sym} -700 340 0 0 {name=p38 lab=T33}
C {ipin.sym} -700 360 0 0 {name=p39 lab=T34}
C {ipin.sym} -700 380 0 0 {name=p40 lab=T35}
C {ipin.sym} -700 400 0 0 {name=p41 lab=T36}
C {ipin.sym} -700 420 0 0 {name=p42 lab=T37}
C {ipin.sym} -700 440 0 0 {name=p43 lab=T38}
C {ipin.sym} -700 460 0 0 {name=p44 lab=T39}
C {ipin.sym} -700 480 0 0 {name=p45 lab=T40}
C {ipin.sym} -700 500 0 0 {name=p46 lab=T41}
C {ipin.sym} -700 520 0 0 {name=p47 lab=T42}
C {ipin.sym} -700 540 0 0 {name=p48 lab=T43}
C {ipin.sym} -700 560 0 0 {name=p49 lab=T44}
C {ipin.sym} -700 580 0 0 {name=p50 lab=T45}
C {ipin.sym} -700 600 0 0 {name=p51 lab=T46}
C {ipin.sym} -700 620 0 0 {name=p52 lab=T47}
C {ipin.sym} -700 640 0 0 {name=p53 lab=T48}
C {ipin.sym} -700 660 0 0 {name=p54 lab=T49}
C {ipin.sym} -700 680 0 0 {name=p55 lab=T50}
C {ipin.sym} -700 700 0 0 {name=p56 lab=T51}
C {ipin.sym} -700 720 0 0 {name=p57 lab=T52}
C {ipin.sym} -700 740 0 0 {name=p58 lab=T53}
C {ipin.sym} -700 760 0 0 {name=p59 lab=T54}
C {ipin.sym} -700 780 0 0 {name=p60 lab=T55}
C {ipin.sym} -700 800 0 0 {name=p61 lab=T56}
C {ipin.sym} -700 820 0 0 {name=p62 lab=T57}
C {ipin.sym} -700 840 0 0 {name=p63 lab=T58}
C {ipin.sym} -700 860 0 0 {name=p64 lab=T59}
C {ipin.sym} -700 880 0 0 {name=p65 lab=T60}
C {ipin.sym} -700 900 0 0 {name=p66 lab=T61}
C {ipin.sym} -700 920 0 0 {name=p67 lab=T62}
C {ipin.sym} -700 940 0 0 {name=p68 lab=T63}
C {iopin.sym} -700 960 0 0 {name=p69 lab=SUMP}
C {iopin.sym} -700 980 0 0 {name=p70 lab=SUMN}
C {ds_unit.sym} 0 0 0 0 {name=xu0}
C {lab_pin.sym} -80 0 0 0 {name=p71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 20 0 0 {name=p72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 40 0 0 {name=p73 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 60 0 0 {name=p74 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 80 0 0 {name=p75 sig_type=std_logic lab=T0}
C {lab_pin.sym} -80 100 0 0 {name=p76 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 120 0 0 {name=p77 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 200 0 0 0 {name=xu1}
C {lab_pin.sym} 120 0 0 0 {name=p78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 20 0 0 {name=p79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 40 0 0 {name=p80 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 60 0 0 {name=p81 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 80 0 0 {name=p82 sig_type=std_logic lab=T1}
C {lab_pin.sym} 120 100 0 0 {name=p83 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 120 120 0 0 {name=p84 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 400 0 0 0 {name=xu2}
C {lab_pin.sym} 320 0 0 0 {name=p85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 20 0 0 {name=p86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 40 0 0 {name=p87 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 60 0 0 {name=p88 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 80 0 0 {name=p89 sig_type=std_logic lab=T2}
C {lab_pin.sym} 320 100 0 0 {name=p90 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 120 0 0 {name=p91 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 600 0 0 0 {name=xu3}
C {lab_pin.sym} 520 0 0 0 {name=p92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 20 0 0 {name=p93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 40 0 0 {name=p94 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 60 0 0 {name=p95 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 80 0 0 {name=p96 sig_type=std_logic lab=T3}
C {lab_pin.sym} 520 100 0 0 {name=p97 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 120 0 0 {name=p98 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 800 0 0 0 {name=xu4}
C {lab_pin.sym} 720 0 0 0 {name=p99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 20 0 0 {name=p100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 40 0 0 {name=p101 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 60 0 0 {name=p102 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 80 0 0 {name=p103 sig_type=std_logic lab=T4}
C {lab_pin.sym} 720 100 0 0 {name=p104 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 720 120 0 0 {name=p105 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1000 0 0 0 {name=xu5}
C {lab_pin.sym} 920 0 0 0 {name=p106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 20 0 0 {name=p107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 40 0 0 {name=p108 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 60 0 0 {name=p109 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 80 0 0 {name=p110 sig_type=std_logic lab=T5}
C {lab_pin.sym} 920 100 0 0 {name=p111 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 120 0 0 {name=p112 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1200 0 0 0 {name=xu6}
C {lab_pin.sym} 1120 0 0 0 {name=p113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 20 0 0 {name=p114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 40 0 0 {name=p115 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 60 0 0 {name=p116 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 80 0 0 {name=p117 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1120 100 0 0 {name=p118 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 120 0 0 {name=p119 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1400 0 0 0 {name=xu7}
C {lab_pin.sym} 1320 0 0 0 {name=p120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 20 0 0 {name=p121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 40 0 0 {name=p122 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 60 0 0 {name=p123 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 80 0 0 {name=p124 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1320 100 0 0 {name=p125 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1320 120 0 0 {name=p126 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 0 250 0 0 {name=xu8}
C {lab_pin.sym} -80 250 0 0 {name=p127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 270 0 0 {name=p128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 290 0 0 {name=p129 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 310 0 0 {name=p130 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 330 0 0 {name=p131 sig_type=std_logic lab=T8}
C {lab_pin.sym} -80 350 0 0 {name=p132 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 370 0 0 {name=p133 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 200 250 0 0 {name=xu9}
C {lab_pin.sym} 120 250 0 0 {name=p134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 270 0 0 {name=p135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 290 0 0 {name=p136 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 310 0 0 {name=p137 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 330 0 0 {name=p138 sig_type=std_logic lab=T9}
C {lab_pin.sym} 120 350 0 0 {name=p139 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 120 370 0 0 {name=p140 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 400 250 0 0 {name=xu10}
C {lab_pin.sym} 320 250 0 0 {name=p141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 270 0 0 {name=p142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 290 0 0 {name=p143 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 310 0 0 {name=p144 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 330 0 0 {name=p145 sig_type=std_logic lab=T10}
C {lab_pin.sym} 320 350 0 0 {name=p146 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 370 0 0 {name=p147 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 600 250 0 0 {name=xu11}
C {lab_pin.sym} 520 250 0 0 {name=p148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 270 0 0 {name=p149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 290 0 0 {name=p150 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 310 0 0 {name=p151 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 330 0 0 {name=p152 sig_type=std_logic lab=T11}
C {lab_pin.sym} 520 350 0 0 {name=p153 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 370 0 0 {name=p154 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 800 250 0 0 {name=xu12}
C {lab_pin.sym} 720 250 0 0 {name=p155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 270 0 0 {name=p156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 290 0 0 {name=p157 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 310 0 0 {name=p158 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 330 0 0 {name=p159 sig_type=std_logic lab=T12}
C {lab_pin.sym} 720 350 0 0 {name=p160 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 720 370 0 0 {name=p161 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1000 250 0 0 {name=xu13}
C {lab_pin.sym} 920 250 0 0 {name=p162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 270 0 0 {name=p163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 290 0 0 {name=p164 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 310 0 0 {name=p165 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 330 0 0 {name=p166 sig_type=std_logic lab=T13}
C {lab_pin.sym} 920 350 0 0 {name=p167 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 370 0 0 {name=p168 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1200 250 0 0 {name=xu14}
C {lab_pin.sym} 1120 250 0 0 {name=p169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 270 0 0 {name=p170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 290 0 0 {name=p171 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 310 0 0 {name=p172 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 330 0 0 {name=p173 sig_type=std_logic lab=T14}
C {lab_pin.sym} 1120 350 0 0 {name=p174 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 370 0 0 {name=p175 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1400 250 0 0 {name=xu15}
C {lab_pin.sym} 1320 250 0 0 {name=p176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 270 0 0 {name=p177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 290 0 0 {name=p178 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 310 0 0 {name=p179 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 330 0 0 {name=p180 sig_type=std_logic lab=T15}
C {lab_pin.sym} 1320 350 0 0 {name=p181 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1320 370 0 0 {name=p182 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 0 500 0 0 {name=xu16}
C {lab_pin.sym} -80 500 0 0 {name=p183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 520 0 0 {name=p184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 540 0 0 {name=p185 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 560 0 0 {name=p186 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 580 0 0 {name=p187 sig_type=std_logic lab=T16}
C {lab_pin.sym} -80 600 0 0 {name=p188 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 620 0 0 {name=p189 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 200 500 0 0 {name=xu17}
C {lab_pin.sym} 120 500 0 0 {name=p190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 520 0 0 {name=p191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 540 0 0 {name=p192 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 560 0 0 {name=p193 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 580 0 0 {name=p194 sig_type=std_logic lab=T17}
C {lab_pin.sym} 120 600 0 0 {name=p195 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 120 620 0 0 {name=p196 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 400 500 0 0 {name=xu18}
C {lab_pin.sym} 320 500 0 0 {name=p197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 520 0 0 {name=p198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 540 0 0 {name=p199 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 560 0 0 {name=p200 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 580 0 0 {name=p201 sig_type=std_logic lab=T18}
C {lab_pin.sym} 320 600 0 0 {name=p202 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 620 0 0 {name=p203 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 600 500 0 0 {name=xu19}
C {lab_pin.sym} 520 500 0 0 {name=p204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 520 0 0 {name=p205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 540 0 0 {name=p206 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 560 0 0 {name=p207 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 580 0 0 {name=p208 sig_type=std_logic lab=T19}
C {lab_pin.sym} 520 600 0 0 {name=p209 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 620 0 0 {name=p210 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 800 500 0 0 {name=xu20}
C {lab_pin.sym} 720 500 0 0 {name=p211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 520 0 0 {name=p212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 540 0 0 {name=p213 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 560 0 0 {name=p214 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 580 0 0 {name=p215 sig_type=std_logic lab=T20}
C {lab_pin.sym} 720 600 0 0 {name=p216 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 720 620 0 0 {name=p217 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1000 500 0 0 {name=xu21}
C {lab_pin.sym} 920 500 0 0 {name=p218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 520 0 0 {name=p219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=p220 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 560 0 0 {name=p221 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 580 0 0 {name=p222 sig_type=std_logic lab=T21}
C {lab_pin.sym} 920 600 0 0 {name=p223 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 620 0 0 {name=p224 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1200 500 0 0 {name=xu22}
C {lab_pin.sym} 1120 500 0 0 {name=p225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 520 0 0 {name=p226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 540 0 0 {name=p227 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 560 0 0 {name=p228 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 580 0 0 {name=p229 sig_type=std_logic lab=T22}
C {lab_pin.sym} 1120 600 0 0 {name=p230 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 620 0 0 {name=p231 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1400 500 0 0 {name=xu23}
C {lab_pin.sym} 1320 500 0 0 {name=p232 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 520 0 0 {name=p233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 540 0 0 {name=p234 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 560 0 0 {name=p235 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 580 0 0 {name=p236 sig_type=std_logic lab=T23}
C {lab_pin.sym} 1320 600 0 0 {name=p237 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1320 620 0 0 {name=p238 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 0 750 0 0 {name=xu24}
C {lab_pin.sym} -80 750 0 0 {name=p239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 770 0 0 {name=p240 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 790 0 0 {name=p241 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 810 0 0 {name=p242 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 830 0 0 {name=p243 sig_type=std_logic lab=T24}
C {lab_pin.sym} -80 850 0 0 {name=p244 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 870 0 0 {name=p245 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 200 750 0 0 {name=xu25}
C {lab_pin.sym} 120 750 0 0 {name=p246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 770 0 0 {name=p247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 790 0 0 {name=p248 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 810 0 0 {name=p249 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 830 0 0 {name=p250 sig_type=std_logic lab=T25}
C {lab_pin.sym} 120 850 0 0 {name=p251 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 120 870 0 0 {name=p252 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 400 750 0 0 {name=xu26}
C {lab_pin.sym} 320 750 0 0 {name=p253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 770 0 0 {name=p254 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 790 0 0 {name=p255 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 810 0 0 {name=p256 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 830 0 0 {name=p257 sig_type=std_logic lab=T26}
C {lab_pin.sym} 320 850 0 0 {name=p258 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 870 0 0 {name=p259 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 600 750 0 0 {name=xu27}
C {lab_pin.sym} 520 750 0 0 {name=p260 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 770 0 0 {name=p261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 790 0 0 {name=p262 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 810 0 0 {name=p263 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 830 0 0 {name=p264 sig_type=std_logic lab=T27}
C {lab_pin.sym} 520 850 0 0 {name=p265 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 870 0 0 {name=p266 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 800 750 0 0 {name=xu28}
C {lab_pin.sym} 720 750 0 0 {name=p267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 770 0 0 {name=p268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 790 0 0 {name=p269 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 810 0 0 {name=p270 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 830 0 0 {name=p271 sig_type=std_logic lab=T28}
C {lab_pin.sym} 720 850 0 0 {name=p272 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 720 870 0 0 {name=p273 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1000 750 0 0 {name=xu29}
C {lab_pin.sym} 920 750 0 0 {name=p274 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 770 0 0 {name=p275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 790 0 0 {name=p276 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 810 0 0 {name=p277 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 830 0 0 {name=p278 sig_type=std_logic lab=T29}
C {lab_pin.sym} 920 850 0 0 {name=p279 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 870 0 0 {name=p280 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1200 750 0 0 {name=xu30}
C {lab_pin.sym} 1120 750 0 0 {name=p281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 770 0 0 {name=p282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 790 0 0 {name=p283 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 810 0 0 {name=p284 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 830 0 0 {name=p285 sig_type=std_logic lab=T30}
C {lab_pin.sym} 1120 850 0 0 {name=p286 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 870 0 0 {name=p287 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1400 750 0 0 {name=xu31}
C {lab_pin.sym} 1320 750 0 0 {name=p288 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 770 0 0 {name=p289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 790 0 0 {name=p290 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 810 0 0 {name=p291 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 830 0 0 {name=p292 sig_type=std_logic lab=T31}
C {lab_pin.sym} 1320 850 0 0 {name=p293 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1320 870 0 0 {name=p294 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 0 1000 0 0 {name=xu32}
C {lab_pin.sym} -80 1000 0 0 {name=p295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 1020 0 0 {name=p296 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 1040 0 0 {name=p297 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 1060 0 0 {name=p298 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 1080 0 0 {name=p299 sig_type=std_logic lab=T32}
C {lab_pin.sym} -80 1100 0 0 {name=p300 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 1120 0 0 {name=p301 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 200 1000 0 0 {name=xu33}
C {lab_pin.sym} 120 1000 0 0 {name=p302 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1020 0 0 {name=p303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1040 0 0 {name=p304 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 1060 0 0 {name=p305 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 1080 0 0 {name=p306 sig_type=std_logic lab=T33}
C {lab_pin.sym} 120 1100 0 0 {name=p307 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 120 1120 0 0 {name=p308 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 400 1000 0 0 {name=xu34}
C {lab_pin.sym} 320 1000 0 0 {name=p309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1020 0 0 {name=p310 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1040 0 0 {name=p311 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 1060 0 0 {name=p312 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1080 0 0 {name=p313 sig_type=std_logic lab=T34}
C {lab_pin.sym} 320 1100 0 0 {name=p314 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 1120 0 0 {name=p315 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 600 1000 0 0 {name=xu35}
C {lab_pin.sym} 520 1000 0 0 {name=p316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1020 0 0 {name=p317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1040 0 0 {name=p318 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 1060 0 0 {name=p319 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 1080 0 0 {name=p320 sig_type=std_logic lab=T35}
C {lab_pin.sym} 520 1100 0 0 {name=p321 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 1120 0 0 {name=p322 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 800 1000 0 0 {name=xu36}
C {lab_pin.sym} 720 1000 0 0 {name=p323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1020 0 0 {name=p324 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1040 0 0 {name=p325 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 1060 0 0 {name=p326 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 1080 0 0 {name=p327 sig_type=std_logic lab=T36}
C {lab_pin.sym} 720 1100 0 0 {name=p328 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 720 1120 0 0 {name=p329 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1000 1000 0 0 {name=xu37}
C {lab_pin.sym} 920 1000 0 0 {name=p330 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1020 0 0 {name=p331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1040 0 0 {name=p332 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 1060 0 0 {name=p333 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1080 0 0 {name=p334 sig_type=std_logic lab=T37}
C {lab_pin.sym} 920 1100 0 0 {name=p335 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 1120 0 0 {name=p336 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1200 1000 0 0 {name=xu38}
C {lab_pin.sym} 1120 1000 0 0 {name=p337 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1020 0 0 {name=p338 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1040 0 0 {name=p339 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 1060 0 0 {name=p340 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 1080 0 0 {name=p341 sig_type=std_logic lab=T38}
C {lab_pin.sym} 1120 1100 0 0 {name=p342 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 1120 0 0 {name=p343 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1400 1000 0 0 {name=xu39}
C {lab_pin.sym} 1320 1000 0 0 {name=p344 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1020 0 0 {name=p345 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1040 0 0 {name=p346 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 1060 0 0 {name=p347 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 1080 0 0 {name=p348 sig_type=std_logic lab=T39}
C {lab_pin.sym} 1320 1100 0 0 {name=p349 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1320 1120 0 0 {name=p350 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 0 1250 0 0 {name=xu40}
C {lab_pin.sym} -80 1250 0 0 {name=p351 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 1270 0 0 {name=p352 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 1290 0 0 {name=p353 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 1310 0 0 {name=p354 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 1330 0 0 {name=p355 sig_type=std_logic lab=T40}
C {lab_pin.sym} -80 1350 0 0 {name=p356 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 1370 0 0 {name=p357 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 200 1250 0 0 {name=xu41}
C {lab_pin.sym} 120 1250 0 0 {name=p358 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1270 0 0 {name=p359 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1290 0 0 {name=p360 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 1310 0 0 {name=p361 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 1330 0 0 {name=p362 sig_type=std_logic lab=T41}
C {lab_pin.sym} 120 1350 0 0 {name=p363 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 120 1370 0 0 {name=p364 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 400 1250 0 0 {name=xu42}
C {lab_pin.sym} 320 1250 0 0 {name=p365 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1270 0 0 {name=p366 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1290 0 0 {name=p367 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 1310 0 0 {name=p368 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1330 0 0 {name=p369 sig_type=std_logic lab=T42}
C {lab_pin.sym} 320 1350 0 0 {name=p370 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 1370 0 0 {name=p371 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 600 1250 0 0 {name=xu43}
C {lab_pin.sym} 520 1250 0 0 {name=p372 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1270 0 0 {name=p373 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1290 0 0 {name=p374 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 1310 0 0 {name=p375 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 1330 0 0 {name=p376 sig_type=std_logic lab=T43}
C {lab_pin.sym} 520 1350 0 0 {name=p377 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 1370 0 0 {name=p378 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 800 1250 0 0 {name=xu44}
C {lab_pin.sym} 720 1250 0 0 {name=p379 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1270 0 0 {name=p380 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1290 0 0 {name=p381 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 1310 0 0 {name=p382 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 1330 0 0 {name=p383 sig_type=std_logic lab=T44}
C {lab_pin.sym} 720 1350 0 0 {name=p384 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 720 1370 0 0 {name=p385 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1000 1250 0 0 {name=xu45}
C {lab_pin.sym} 920 1250 0 0 {name=p386 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1270 0 0 {name=p387 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1290 0 0 {name=p388 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 1310 0 0 {name=p389 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1330 0 0 {name=p390 sig_type=std_logic lab=T45}
C {lab_pin.sym} 920 1350 0 0 {name=p391 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 1370 0 0 {name=p392 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1200 1250 0 0 {name=xu46}
C {lab_pin.sym} 1120 1250 0 0 {name=p393 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1270 0 0 {name=p394 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1290 0 0 {name=p395 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 1310 0 0 {name=p396 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 1330 0 0 {name=p397 sig_type=std_logic lab=T46}
C {lab_pin.sym} 1120 1350 0 0 {name=p398 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 1370 0 0 {name=p399 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1400 1250 0 0 {name=xu47}
C {lab_pin.sym} 1320 1250 0 0 {name=p400 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1270 0 0 {name=p401 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1290 0 0 {name=p402 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 1310 0 0 {name=p403 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 1330 0 0 {name=p404 sig_type=std_logic lab=T47}
C {lab_pin.sym} 1320 1350 0 0 {name=p405 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1320 1370 0 0 {name=p406 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 0 1500 0 0 {name=xu48}
C {lab_pin.sym} -80 1500 0 0 {name=p407 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 1520 0 0 {name=p408 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 1540 0 0 {name=p409 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 1560 0 0 {name=p410 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 1580 0 0 {name=p411 sig_type=std_logic lab=T48}
C {lab_pin.sym} -80 1600 0 0 {name=p412 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 1620 0 0 {name=p413 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 200 1500 0 0 {name=xu49}
C {lab_pin.sym} 120 1500 0 0 {name=p414 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1520 0 0 {name=p415 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1540 0 0 {name=p416 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 1560 0 0 {name=p417 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 1580 0 0 {name=p418 sig_type=std_logic lab=T49}
C {lab_pin.sym} 120 1600 0 0 {name=p419 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 120 1620 0 0 {name=p420 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 400 1500 0 0 {name=xu50}
C {lab_pin.sym} 320 1500 0 0 {name=p421 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1520 0 0 {name=p422 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1540 0 0 {name=p423 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 1560 0 0 {name=p424 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1580 0 0 {name=p425 sig_type=std_logic lab=T50}
C {lab_pin.sym} 320 1600 0 0 {name=p426 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 1620 0 0 {name=p427 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 600 1500 0 0 {name=xu51}
C {lab_pin.sym} 520 1500 0 0 {name=p428 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1520 0 0 {name=p429 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1540 0 0 {name=p430 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 1560 0 0 {name=p431 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 1580 0 0 {name=p432 sig_type=std_logic lab=T51}
C {lab_pin.sym} 520 1600 0 0 {name=p433 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 1620 0 0 {name=p434 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 800 1500 0 0 {name=xu52}
C {lab_pin.sym} 720 1500 0 0 {name=p435 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1520 0 0 {name=p436 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1540 0 0 {name=p437 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 1560 0 0 {name=p438 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 1580 0 0 {name=p439 sig_type=std_logic lab=T52}
C {lab_pin.sym} 720 1600 0 0 {name=p440 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 720 1620 0 0 {name=p441 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1000 1500 0 0 {name=xu53}
C {lab_pin.sym} 920 1500 0 0 {name=p442 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1520 0 0 {name=p443 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1540 0 0 {name=p444 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 1560 0 0 {name=p445 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1580 0 0 {name=p446 sig_type=std_logic lab=T53}
C {lab_pin.sym} 920 1600 0 0 {name=p447 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 1620 0 0 {name=p448 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1200 1500 0 0 {name=xu54}
C {lab_pin.sym} 1120 1500 0 0 {name=p449 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1520 0 0 {name=p450 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1540 0 0 {name=p451 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 1560 0 0 {name=p452 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 1580 0 0 {name=p453 sig_type=std_logic lab=T54}
C {lab_pin.sym} 1120 1600 0 0 {name=p454 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 1620 0 0 {name=p455 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1400 1500 0 0 {name=xu55}
C {lab_pin.sym} 1320 1500 0 0 {name=p456 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1520 0 0 {name=p457 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1540 0 0 {name=p458 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 1560 0 0 {name=p459 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 1580 0 0 {name=p460 sig_type=std_logic lab=T55}
C {lab_pin.sym} 1320 1600 0 0 {name=p461 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1320 1620 0 0 {name=p462 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 0 1750 0 0 {name=xu56}
C {lab_pin.sym} -80 1750 0 0 {name=p463 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 1770 0 0 {name=p464 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 1790 0 0 {name=p465 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 1810 0 0 {name=p466 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 1830 0 0 {name=p467 sig_type=std_logic lab=T56}
C {lab_pin.sym} -80 1850 0 0 {name=p468 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 1870 0 0 {name=p469 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 200 1750 0 0 {name=xu57}
C {lab_pin.sym} 120 1750 0 0 {name=p470 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1770 0 0 {name=p471 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1790 0 0 {name=p472 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 1810 0 0 {name=p473 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 1830 0 0 {name=p474 sig_type=std_logic lab=T57}
C {lab_pin.sym} 120 1850 0 0 {name=p475 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 120 1870 0 0 {name=p476 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 400 1750 0 0 {name=xu58}
C {lab_pin.sym} 320 1750 0 0 {name=p477 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1770 0 0 {name=p478 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1790 0 0 {name=p479 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 1810 0 0 {name=p480 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1830 0 0 {name=p481 sig_type=std_logic lab=T58}
C {lab_pin.sym} 320 1850 0 0 {name=p482 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 1870 0 0 {name=p483 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 600 1750 0 0 {name=xu59}
C {lab_pin.sym} 520 1750 0 0 {name=p484 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1770 0 0 {name=p485 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1790 0 0 {name=p486 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 1810 0 0 {name=p487 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 1830 0 0 {name=p488 sig_type=std_logic lab=T59}
C {lab_pin.sym} 520 1850 0 0 {name=p489 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 1870 0 0 {name=p490 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 800 1750 0 0 {name=xu60}
C {lab_pin.sym} 720 1750 0 0 {name=p491 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1770 0 0 {name=p492 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1790 0 0 {name=p493 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 1810 0 0 {name=p494 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 1830 0 0 {name=p495 sig_type=std_logic lab=T60}
C {lab_pin.sym} 720 1850 0 0 {name=p496 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 720 1870 0 0 {name=p497 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1000 1750 0 0 {name=xu61}
C {lab_pin.sym} 920 1750 0 0 {name=p498 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1770 0 0 {name=p499 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1790 0 0 {name=p500 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 1810 0 0 {name=p501 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1830 0 0 {name=p502 sig_type=std_logic lab=T61}
C {lab_pin.sym} 920 1850 0 0 {name=p503 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 1870 0 0 {name=p504 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1200 1750 0 0 {name=xu62}
C {lab_pin.sym} 1120 1750 0 0 {name=p505 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 1770 0 0 {name=p506 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1790 0 0 {name=p507 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 1810 0 0 {name=p508 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 1830 0 0 {name=p509 sig_type=std_logic lab=T62}
C {lab_pin.sym} 1120 1850 0 0 {name=p510 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 1870 0 0 {name=p511 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1400 1750 0 0 {name=xu63}
C {lab_pin.sym} 1320 1750 0 0 {name=p512 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1770 0 0 {name=p513 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1790 0 0 {name=p514 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 1810 0 0 {name=p515 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 1830 0 0 {name=p516 sig_type=std_logic lab=T63}
C {lab_pin.sym} 1320 1850 0 0 {name=p517 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1320 1870 0 0 {name=p518 sig_type=std_logic lab=SUMN}
