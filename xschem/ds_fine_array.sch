v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=VBP}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=F0}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=F1}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=F2}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=F3}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=F4}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=F5}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=SUMP}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=SUMN}
T {feed: two unit sources, 2/16 um as in ds_unit, so no systematic ratio to the units} -300 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=p13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 30 0 0 {name=p14 sig_type=std_logic lab=feed}
C {lab_pin.sym} -320 0 0 0 {name=p15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 0 0 0 {name=p16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 0 0 0 {name=M2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 0 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 30 0 0 {name=p18 sig_type=std_logic lab=feed}
C {lab_pin.sym} -170 0 0 0 {name=p19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -130 0 0 0 {name=p20 sig_type=std_logic lab=VDD}
T {64 equal 0.5/40 um elements with gates at VBPC form the feed's cascode, sized to hold the feed} -300 120 0 0 0.25 0.25 {}
T {within 5 mV of a unit's source drain at every corner. 1280 um2 in all for 0.06 fine step of carry sigma} -300 150 0 0 0.25 0.25 {}
T {narrow for little junction leakage at 125 C. Every element leaks alike, so leakage and gate current scale with the bit} -300 180 0 0 0.25 0.25 {}
T {bit 0, 1 element} -300 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=M3 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=p21 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 330 0 0 {name=p22 sig_type=std_logic lab=e0}
C {lab_pin.sym} -320 300 0 0 {name=p23 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 300 0 0 {name=p24 sig_type=std_logic lab=VDD}
T {bit 1, 2 elements} -300 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 550 0 0 {name=M4 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 520 0 0 {name=p25 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 580 0 0 {name=p26 sig_type=std_logic lab=e1}
C {lab_pin.sym} -320 550 0 0 {name=p27 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 550 0 0 {name=p28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 550 0 0 {name=M5 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 520 0 0 {name=p29 sig_type=std_logic lab=feed}
C {lab_pin.sym} -180 580 0 0 {name=p30 sig_type=std_logic lab=e1}
C {lab_pin.sym} -220 550 0 0 {name=p31 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -180 550 0 0 {name=p32 sig_type=std_logic lab=VDD}
T {bit 2, 4 elements} -300 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 800 0 0 {name=M6 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 770 0 0 {name=p33 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 830 0 0 {name=p34 sig_type=std_logic lab=e2}
C {lab_pin.sym} -320 800 0 0 {name=p35 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 800 0 0 {name=p36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 800 0 0 {name=M7 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 0 {name=p37 sig_type=std_logic lab=feed}
C {lab_pin.sym} -180 830 0 0 {name=p38 sig_type=std_logic lab=e2}
C {lab_pin.sym} -220 800 0 0 {name=p39 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -180 800 0 0 {name=p40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 800 0 0 {name=M8 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 770 0 0 {name=p41 sig_type=std_logic lab=feed}
C {lab_pin.sym} -80 830 0 0 {name=p42 sig_type=std_logic lab=e2}
C {lab_pin.sym} -120 800 0 0 {name=p43 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 800 0 0 {name=p44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M9 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=p45 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 830 0 0 {name=p46 sig_type=std_logic lab=e2}
C {lab_pin.sym} -20 800 0 0 {name=p47 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 800 0 0 {name=p48 sig_type=std_logic lab=VDD}
T {bit 3, 8 elements} -300 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1050 0 0 {name=M10 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1020 0 0 {name=p49 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 1080 0 0 {name=p50 sig_type=std_logic lab=e3}
C {lab_pin.sym} -320 1050 0 0 {name=p51 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 1050 0 0 {name=p52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1050 0 0 {name=M11 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1020 0 0 {name=p53 sig_type=std_logic lab=feed}
C {lab_pin.sym} -180 1080 0 0 {name=p54 sig_type=std_logic lab=e3}
C {lab_pin.sym} -220 1050 0 0 {name=p55 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -180 1050 0 0 {name=p56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1050 0 0 {name=M12 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1020 0 0 {name=p57 sig_type=std_logic lab=feed}
C {lab_pin.sym} -80 1080 0 0 {name=p58 sig_type=std_logic lab=e3}
C {lab_pin.sym} -120 1050 0 0 {name=p59 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 1050 0 0 {name=p60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=M13 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=p61 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 1080 0 0 {name=p62 sig_type=std_logic lab=e3}
C {lab_pin.sym} -20 1050 0 0 {name=p63 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1050 0 0 {name=p64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1050 0 0 {name=M14 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1020 0 0 {name=p65 sig_type=std_logic lab=feed}
C {lab_pin.sym} 120 1080 0 0 {name=p66 sig_type=std_logic lab=e3}
C {lab_pin.sym} 80 1050 0 0 {name=p67 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 1050 0 0 {name=p68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1050 0 0 {name=M15 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1020 0 0 {name=p69 sig_type=std_logic lab=feed}
C {lab_pin.sym} 220 1080 0 0 {name=p70 sig_type=std_logic lab=e3}
C {lab_pin.sym} 180 1050 0 0 {name=p71 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 1050 0 0 {name=p72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1050 0 0 {name=M16 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 0 {name=p73 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 1080 0 0 {name=p74 sig_type=std_logic lab=e3}
C {lab_pin.sym} 280 1050 0 0 {name=p75 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1050 0 0 {name=p76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1050 0 0 {name=M17 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1020 0 0 {name=p77 sig_type=std_logic lab=feed}
C {lab_pin.sym} 420 1080 0 0 {name=p78 sig_type=std_logic lab=e3}
C {lab_pin.sym} 380 1050 0 0 {name=p79 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 420 1050 0 0 {name=p80 sig_type=std_logic lab=VDD}
T {bit 4, 16 elements} -300 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1300 0 0 {name=M18 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1270 0 0 {name=p81 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 1330 0 0 {name=p82 sig_type=std_logic lab=e4}
C {lab_pin.sym} -320 1300 0 0 {name=p83 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 1300 0 0 {name=p84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1300 0 0 {name=M19 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1270 0 0 {name=p85 sig_type=std_logic lab=feed}
C {lab_pin.sym} -180 1330 0 0 {name=p86 sig_type=std_logic lab=e4}
C {lab_pin.sym} -220 1300 0 0 {name=p87 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -180 1300 0 0 {name=p88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1300 0 0 {name=M20 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1270 0 0 {name=p89 sig_type=std_logic lab=feed}
C {lab_pin.sym} -80 1330 0 0 {name=p90 sig_type=std_logic lab=e4}
C {lab_pin.sym} -120 1300 0 0 {name=p91 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 1300 0 0 {name=p92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M21 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=p93 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 1330 0 0 {name=p94 sig_type=std_logic lab=e4}
C {lab_pin.sym} -20 1300 0 0 {name=p95 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1300 0 0 {name=p96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=M22 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1270 0 0 {name=p97 sig_type=std_logic lab=feed}
C {lab_pin.sym} 120 1330 0 0 {name=p98 sig_type=std_logic lab=e4}
C {lab_pin.sym} 80 1300 0 0 {name=p99 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 1300 0 0 {name=p100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=M23 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=p101 sig_type=std_logic lab=feed}
C {lab_pin.sym} 220 1330 0 0 {name=p102 sig_type=std_logic lab=e4}
C {lab_pin.sym} 180 1300 0 0 {name=p103 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 1300 0 0 {name=p104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=M24 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=p105 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 1330 0 0 {name=p106 sig_type=std_logic lab=e4}
C {lab_pin.sym} 280 1300 0 0 {name=p107 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1300 0 0 {name=p108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=M25 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=p109 sig_type=std_logic lab=feed}
C {lab_pin.sym} 420 1330 0 0 {name=p110 sig_type=std_logic lab=e4}
C {lab_pin.sym} 380 1300 0 0 {name=p111 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 420 1300 0 0 {name=p112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=M26 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=p113 sig_type=std_logic lab=feed}
C {lab_pin.sym} 520 1330 0 0 {name=p114 sig_type=std_logic lab=e4}
C {lab_pin.sym} 480 1300 0 0 {name=p115 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 1300 0 0 {name=p116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=M27 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=p117 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 1330 0 0 {name=p118 sig_type=std_logic lab=e4}
C {lab_pin.sym} 580 1300 0 0 {name=p119 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 1300 0 0 {name=p120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=M28 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=p121 sig_type=std_logic lab=feed}
C {lab_pin.sym} 720 1330 0 0 {name=p122 sig_type=std_logic lab=e4}
C {lab_pin.sym} 680 1300 0 0 {name=p123 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 1300 0 0 {name=p124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=M29 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=p125 sig_type=std_logic lab=feed}
C {lab_pin.sym} 820 1330 0 0 {name=p126 sig_type=std_logic lab=e4}
C {lab_pin.sym} 780 1300 0 0 {name=p127 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 820 1300 0 0 {name=p128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=M30 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=p129 sig_type=std_logic lab=feed}
C {lab_pin.sym} 920 1330 0 0 {name=p130 sig_type=std_logic lab=e4}
C {lab_pin.sym} 880 1300 0 0 {name=p131 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1300 0 0 {name=p132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=M31 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=p133 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1020 1330 0 0 {name=p134 sig_type=std_logic lab=e4}
C {lab_pin.sym} 980 1300 0 0 {name=p135 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1020 1300 0 0 {name=p136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=M32 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 0 {name=p137 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1120 1330 0 0 {name=p138 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1080 1300 0 0 {name=p139 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 1300 0 0 {name=p140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=M33 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=p141 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 1330 0 0 {name=p142 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1180 1300 0 0 {name=p143 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 1300 0 0 {name=p144 sig_type=std_logic lab=VDD}
T {bit 5, 32 elements} -300 1490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1550 0 0 {name=M34 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1520 0 0 {name=p145 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 1580 0 0 {name=p146 sig_type=std_logic lab=e5}
C {lab_pin.sym} -320 1550 0 0 {name=p147 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 1550 0 0 {name=p148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1550 0 0 {name=M35 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1520 0 0 {name=p149 sig_type=std_logic lab=feed}
C {lab_pin.sym} -180 1580 0 0 {name=p150 sig_type=std_logic lab=e5}
C {lab_pin.sym} -220 1550 0 0 {name=p151 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -180 1550 0 0 {name=p152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1550 0 0 {name=M36 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1520 0 0 {name=p153 sig_type=std_logic lab=feed}
C {lab_pin.sym} -80 1580 0 0 {name=p154 sig_type=std_logic lab=e5}
C {lab_pin.sym} -120 1550 0 0 {name=p155 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 1550 0 0 {name=p156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1550 0 0 {name=M37 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1520 0 0 {name=p157 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 1580 0 0 {name=p158 sig_type=std_logic lab=e5}
C {lab_pin.sym} -20 1550 0 0 {name=p159 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1550 0 0 {name=p160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1550 0 0 {name=M38 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1520 0 0 {name=p161 sig_type=std_logic lab=feed}
C {lab_pin.sym} 120 1580 0 0 {name=p162 sig_type=std_logic lab=e5}
C {lab_pin.sym} 80 1550 0 0 {name=p163 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 1550 0 0 {name=p164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1550 0 0 {name=M39 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1520 0 0 {name=p165 sig_type=std_logic lab=feed}
C {lab_pin.sym} 220 1580 0 0 {name=p166 sig_type=std_logic lab=e5}
C {lab_pin.sym} 180 1550 0 0 {name=p167 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 1550 0 0 {name=p168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1550 0 0 {name=M40 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1520 0 0 {name=p169 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 1580 0 0 {name=p170 sig_type=std_logic lab=e5}
C {lab_pin.sym} 280 1550 0 0 {name=p171 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1550 0 0 {name=p172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1550 0 0 {name=M41 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1520 0 0 {name=p173 sig_type=std_logic lab=feed}
C {lab_pin.sym} 420 1580 0 0 {name=p174 sig_type=std_logic lab=e5}
C {lab_pin.sym} 380 1550 0 0 {name=p175 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 420 1550 0 0 {name=p176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1550 0 0 {name=M42 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1520 0 0 {name=p177 sig_type=std_logic lab=feed}
C {lab_pin.sym} 520 1580 0 0 {name=p178 sig_type=std_logic lab=e5}
C {lab_pin.sym} 480 1550 0 0 {name=p179 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 1550 0 0 {name=p180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1550 0 0 {name=M43 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1520 0 0 {name=p181 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 1580 0 0 {name=p182 sig_type=std_logic lab=e5}
C {lab_pin.sym} 580 1550 0 0 {name=p183 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 1550 0 0 {name=p184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1550 0 0 {name=M44 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1520 0 0 {name=p185 sig_type=std_logic lab=feed}
C {lab_pin.sym} 720 1580 0 0 {name=p186 sig_type=std_logic lab=e5}
C {lab_pin.sym} 680 1550 0 0 {name=p187 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 1550 0 0 {name=p188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1550 0 0 {name=M45 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1520 0 0 {name=p189 sig_type=std_logic lab=feed}
C {lab_pin.sym} 820 1580 0 0 {name=p190 sig_type=std_logic lab=e5}
C {lab_pin.sym} 780 1550 0 0 {name=p191 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 820 1550 0 0 {name=p192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1550 0 0 {name=M46 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1520 0 0 {name=p193 sig_type=std_logic lab=feed}
C {lab_pin.sym} 920 1580 0 0 {name=p194 sig_type=std_logic lab=e5}
C {lab_pin.sym} 880 1550 0 0 {name=p195 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1550 0 0 {name=p196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1550 0 0 {name=M47 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1520 0 0 {name=p197 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1020 1580 0 0 {name=p198 sig_type=std_logic lab=e5}
C {lab_pin.sym} 980 1550 0 0 {name=p199 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1020 1550 0 0 {name=p200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1550 0 0 {name=M48 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1520 0 0 {name=p201 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1120 1580 0 0 {name=p202 sig_type=std_logic lab=e5}
C {lab_pin.sym} 1080 1550 0 0 {name=p203 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 1550 0 0 {name=p204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1550 0 0 {name=M49 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1520 0 0 {name=p205 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 1580 0 0 {name=p206 sig_type=std_logic lab=e5}
C {lab_pin.sym} 1180 1550 0 0 {name=p207 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 1550 0 0 {name=p208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1650 0 0 {name=M50 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1620 0 0 {name=p209 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 1680 0 0 {name=p210 sig_type=std_logic lab=e5}
C {lab_pin.sym} -320 1650 0 0 {name=p211 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 1650 0 0 {name=p212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1650 0 0 {name=M51 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1620 0 0 {name=p213 sig_type=std_logic lab=feed}
C {lab_pin.sym} -180 1680 0 0 {name=p214 sig_type=std_logic lab=e5}
C {lab_pin.sym} -220 1650 0 0 {name=p215 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -180 1650 0 0 {name=p216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1650 0 0 {name=M52 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1620 0 0 {name=p217 sig_type=std_logic lab=feed}
C {lab_pin.sym} -80 1680 0 0 {name=p218 sig_type=std_logic lab=e5}
C {lab_pin.sym} -120 1650 0 0 {name=p219 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 1650 0 0 {name=p220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1650 0 0 {name=M53 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=p221 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 1680 0 0 {name=p222 sig_type=std_logic lab=e5}
C {lab_pin.sym} -20 1650 0 0 {name=p223 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1650 0 0 {name=p224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1650 0 0 {name=M54 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1620 0 0 {name=p225 sig_type=std_logic lab=feed}
C {lab_pin.sym} 120 1680 0 0 {name=p226 sig_type=std_logic lab=e5}
C {lab_pin.sym} 80 1650 0 0 {name=p227 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 1650 0 0 {name=p228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1650 0 0 {name=M55 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1620 0 0 {name=p229 sig_type=std_logic lab=feed}
C {lab_pin.sym} 220 1680 0 0 {name=p230 sig_type=std_logic lab=e5}
C {lab_pin.sym} 180 1650 0 0 {name=p231 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 1650 0 0 {name=p232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1650 0 0 {name=M56 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1620 0 0 {name=p233 sig_type=std_logic lab=feed}
C {lab_pin.sym} 320 1680 0 0 {name=p234 sig_type=std_logic lab=e5}
C {lab_pin.sym} 280 1650 0 0 {name=p235 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1650 0 0 {name=p236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1650 0 0 {name=M57 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1620 0 0 {name=p237 sig_type=std_logic lab=feed}
C {lab_pin.sym} 420 1680 0 0 {name=p238 sig_type=std_logic lab=e5}
C {lab_pin.sym} 380 1650 0 0 {name=p239 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 420 1650 0 0 {name=p240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1650 0 0 {name=M58 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1620 0 0 {name=p241 sig_type=std_logic lab=feed}
C {lab_pin.sym} 520 1680 0 0 {name=p242 sig_type=std_logic lab=e5}
C {lab_pin.sym} 480 1650 0 0 {name=p243 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 1650 0 0 {name=p244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1650 0 0 {name=M59 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1620 0 0 {name=p245 sig_type=std_logic lab=feed}
C {lab_pin.sym} 620 1680 0 0 {name=p246 sig_type=std_logic lab=e5}
C {lab_pin.sym} 580 1650 0 0 {name=p247 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 1650 0 0 {name=p248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1650 0 0 {name=M60 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1620 0 0 {name=p249 sig_type=std_logic lab=feed}
C {lab_pin.sym} 720 1680 0 0 {name=p250 sig_type=std_logic lab=e5}
C {lab_pin.sym} 680 1650 0 0 {name=p251 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 1650 0 0 {name=p252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1650 0 0 {name=M61 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1620 0 0 {name=p253 sig_type=std_logic lab=feed}
C {lab_pin.sym} 820 1680 0 0 {name=p254 sig_type=std_logic lab=e5}
C {lab_pin.sym} 780 1650 0 0 {name=p255 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 820 1650 0 0 {name=p256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1650 0 0 {name=M62 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1620 0 0 {name=p257 sig_type=std_logic lab=feed}
C {lab_pin.sym} 920 1680 0 0 {name=p258 sig_type=std_logic lab=e5}
C {lab_pin.sym} 880 1650 0 0 {name=p259 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 1650 0 0 {name=p260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1650 0 0 {name=M63 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1620 0 0 {name=p261 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1020 1680 0 0 {name=p262 sig_type=std_logic lab=e5}
C {lab_pin.sym} 980 1650 0 0 {name=p263 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1020 1650 0 0 {name=p264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1650 0 0 {name=M64 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1620 0 0 {name=p265 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1120 1680 0 0 {name=p266 sig_type=std_logic lab=e5}
C {lab_pin.sym} 1080 1650 0 0 {name=p267 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 1650 0 0 {name=p268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1650 0 0 {name=M65 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1620 0 0 {name=p269 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 1680 0 0 {name=p270 sig_type=std_logic lab=e5}
C {lab_pin.sym} 1180 1650 0 0 {name=p271 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 1650 0 0 {name=p272 sig_type=std_logic lab=VDD}
T {termination, always to SUMN} -300 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1900 0 0 {name=M66 l=40u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1870 0 0 {name=p273 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 1930 0 0 {name=p274 sig_type=std_logic lab=et}
C {lab_pin.sym} -320 1900 0 0 {name=p275 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 1900 0 0 {name=p276 sig_type=std_logic lab=VDD}
T {switches scaled with the bit current, 0.15 um at least, for little leakage into the summing nodes} -300 2090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2150 0 0 {name=M67 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 2120 0 0 {name=p277 sig_type=std_logic lab=e0}
C {lab_pin.sym} -280 2180 0 0 {name=p278 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -320 2150 0 0 {name=p279 sig_type=std_logic lab=fb0}
C {lab_pin.sym} -280 2150 0 0 {name=p280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2150 0 0 {name=M68 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 2120 0 0 {name=p281 sig_type=std_logic lab=e0}
C {lab_pin.sym} -80 2180 0 0 {name=p282 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} -120 2150 0 0 {name=p283 sig_type=std_logic lab=F0}
C {lab_pin.sym} -80 2150 0 0 {name=p284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2300 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 2270 0 0 {name=p285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 2330 0 0 {name=p286 sig_type=std_logic lab=fb0}
C {lab_pin.sym} -320 2300 0 0 {name=p287 sig_type=std_logic lab=F0}
C {lab_pin.sym} -280 2300 0 0 {name=p288 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2400 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 2370 0 0 {name=p289 sig_type=std_logic lab=fb0}
C {lab_pin.sym} -280 2430 0 0 {name=p290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 2400 0 0 {name=p291 sig_type=std_logic lab=F0}
C {lab_pin.sym} -280 2400 0 0 {name=p292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2150 0 0 {name=M71 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2120 0 0 {name=p293 sig_type=std_logic lab=e1}
C {lab_pin.sym} 220 2180 0 0 {name=p294 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 180 2150 0 0 {name=p295 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 220 2150 0 0 {name=p296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2150 0 0 {name=M72 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2120 0 0 {name=p297 sig_type=std_logic lab=e1}
C {lab_pin.sym} 420 2180 0 0 {name=p298 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 380 2150 0 0 {name=p299 sig_type=std_logic lab=F1}
C {lab_pin.sym} 420 2150 0 0 {name=p300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2300 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=p301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2330 0 0 {name=p302 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 180 2300 0 0 {name=p303 sig_type=std_logic lab=F1}
C {lab_pin.sym} 220 2300 0 0 {name=p304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=p305 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 220 2430 0 0 {name=p306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 2400 0 0 {name=p307 sig_type=std_logic lab=F1}
C {lab_pin.sym} 220 2400 0 0 {name=p308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2150 0 0 {name=M75 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2120 0 0 {name=p309 sig_type=std_logic lab=e2}
C {lab_pin.sym} 720 2180 0 0 {name=p310 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 680 2150 0 0 {name=p311 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 720 2150 0 0 {name=p312 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2150 0 0 {name=M76 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2120 0 0 {name=p313 sig_type=std_logic lab=e2}
C {lab_pin.sym} 920 2180 0 0 {name=p314 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 880 2150 0 0 {name=p315 sig_type=std_logic lab=F2}
C {lab_pin.sym} 920 2150 0 0 {name=p316 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2300 0 0 {name=M77 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2270 0 0 {name=p317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 2330 0 0 {name=p318 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 680 2300 0 0 {name=p319 sig_type=std_logic lab=F2}
C {lab_pin.sym} 720 2300 0 0 {name=p320 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=p321 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 720 2430 0 0 {name=p322 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 2400 0 0 {name=p323 sig_type=std_logic lab=F2}
C {lab_pin.sym} 720 2400 0 0 {name=p324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2150 0 0 {name=M79 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2120 0 0 {name=p325 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1220 2180 0 0 {name=p326 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1180 2150 0 0 {name=p327 sig_type=std_logic lab=fb3}
C {lab_pin.sym} 1220 2150 0 0 {name=p328 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2150 0 0 {name=M80 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2120 0 0 {name=p329 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1420 2180 0 0 {name=p330 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1380 2150 0 0 {name=p331 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1420 2150 0 0 {name=p332 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2300 0 0 {name=M81 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 0 {name=p333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2330 0 0 {name=p334 sig_type=std_logic lab=fb3}
C {lab_pin.sym} 1180 2300 0 0 {name=p335 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1220 2300 0 0 {name=p336 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M82 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=p337 sig_type=std_logic lab=fb3}
C {lab_pin.sym} 1220 2430 0 0 {name=p338 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2400 0 0 {name=p339 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1220 2400 0 0 {name=p340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2150 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2120 0 0 {name=p341 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1720 2180 0 0 {name=p342 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1680 2150 0 0 {name=p343 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 1720 2150 0 0 {name=p344 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2150 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2120 0 0 {name=p345 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1920 2180 0 0 {name=p346 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1880 2150 0 0 {name=p347 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1920 2150 0 0 {name=p348 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2300 0 0 {name=M85 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2270 0 0 {name=p349 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 2330 0 0 {name=p350 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 1680 2300 0 0 {name=p351 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1720 2300 0 0 {name=p352 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2400 0 0 {name=M86 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2370 0 0 {name=p353 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 1720 2430 0 0 {name=p354 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 2400 0 0 {name=p355 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1720 2400 0 0 {name=p356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2150 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2120 0 0 {name=p357 sig_type=std_logic lab=e5}
C {lab_pin.sym} 2220 2180 0 0 {name=p358 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 2180 2150 0 0 {name=p359 sig_type=std_logic lab=fb5}
C {lab_pin.sym} 2220 2150 0 0 {name=p360 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2150 0 0 {name=M88 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2120 0 0 {name=p361 sig_type=std_logic lab=e5}
C {lab_pin.sym} 2420 2180 0 0 {name=p362 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2380 2150 0 0 {name=p363 sig_type=std_logic lab=F5}
C {lab_pin.sym} 2420 2150 0 0 {name=p364 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2300 0 0 {name=M89 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2270 0 0 {name=p365 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 2330 0 0 {name=p366 sig_type=std_logic lab=fb5}
C {lab_pin.sym} 2180 2300 0 0 {name=p367 sig_type=std_logic lab=F5}
C {lab_pin.sym} 2220 2300 0 0 {name=p368 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2400 0 0 {name=M90 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 0 {name=p369 sig_type=std_logic lab=fb5}
C {lab_pin.sym} 2220 2430 0 0 {name=p370 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 2400 0 0 {name=p371 sig_type=std_logic lab=F5}
C {lab_pin.sym} 2220 2400 0 0 {name=p372 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2150 0 0 {name=M91 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2120 0 0 {name=p373 sig_type=std_logic lab=et}
C {lab_pin.sym} 2720 2180 0 0 {name=p374 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2680 2150 0 0 {name=p375 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 2150 0 0 {name=p376 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} -200 2600 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -200 2570 0 0 {name=p377 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -200 2630 0 0 {name=p378 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 2600 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -100 2570 0 0 {name=p379 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} -100 2630 0 0 {name=p380 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=p381 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 2630 0 0 {name=p382 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 2600 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 2570 0 0 {name=p383 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 100 2630 0 0 {name=p384 sig_type=std_logic lab=VSS}
