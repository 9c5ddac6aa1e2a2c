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
T {feed: 6 parallel strings of 3 unit sources, W/L of two units} -300 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=p13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 30 0 0 {name=p14 sig_type=std_logic lab=feed0a}
C {lab_pin.sym} -320 0 0 0 {name=p15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 0 0 0 {name=p16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=M2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=p17 sig_type=std_logic lab=feed0a}
C {lab_pin.sym} -280 130 0 0 {name=p18 sig_type=std_logic lab=feed0b}
C {lab_pin.sym} -320 100 0 0 {name=p19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 100 0 0 {name=p20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 200 0 0 {name=M3 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=p21 sig_type=std_logic lab=feed0b}
C {lab_pin.sym} -280 230 0 0 {name=p22 sig_type=std_logic lab=feed}
C {lab_pin.sym} -320 200 0 0 {name=p23 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -280 200 0 0 {name=p24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 0 0 0 {name=M4 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 0 {name=p25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 30 0 0 {name=p26 sig_type=std_logic lab=feed1a}
C {lab_pin.sym} -170 0 0 0 {name=p27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -130 0 0 0 {name=p28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 100 0 0 {name=M5 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 70 0 0 {name=p29 sig_type=std_logic lab=feed1a}
C {lab_pin.sym} -130 130 0 0 {name=p30 sig_type=std_logic lab=feed1b}
C {lab_pin.sym} -170 100 0 0 {name=p31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -130 100 0 0 {name=p32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 200 0 0 {name=M6 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 170 0 0 {name=p33 sig_type=std_logic lab=feed1b}
C {lab_pin.sym} -130 230 0 0 {name=p34 sig_type=std_logic lab=feed}
C {lab_pin.sym} -170 200 0 0 {name=p35 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -130 200 0 0 {name=p36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M7 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=p38 sig_type=std_logic lab=feed2a}
C {lab_pin.sym} -20 0 0 0 {name=p39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=p40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M8 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=p41 sig_type=std_logic lab=feed2a}
C {lab_pin.sym} 20 130 0 0 {name=p42 sig_type=std_logic lab=feed2b}
C {lab_pin.sym} -20 100 0 0 {name=p43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 100 0 0 {name=p44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M9 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p45 sig_type=std_logic lab=feed2b}
C {lab_pin.sym} 20 230 0 0 {name=p46 sig_type=std_logic lab=feed}
C {lab_pin.sym} -20 200 0 0 {name=p47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 200 0 0 {name=p48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=M10 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=p49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 30 0 0 {name=p50 sig_type=std_logic lab=feed3a}
C {lab_pin.sym} 130 0 0 0 {name=p51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 170 0 0 0 {name=p52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 100 0 0 {name=M11 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 0 {name=p53 sig_type=std_logic lab=feed3a}
C {lab_pin.sym} 170 130 0 0 {name=p54 sig_type=std_logic lab=feed3b}
C {lab_pin.sym} 130 100 0 0 {name=p55 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 170 100 0 0 {name=p56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=M12 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=p57 sig_type=std_logic lab=feed3b}
C {lab_pin.sym} 170 230 0 0 {name=p58 sig_type=std_logic lab=feed}
C {lab_pin.sym} 130 200 0 0 {name=p59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 170 200 0 0 {name=p60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M13 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=p62 sig_type=std_logic lab=feed4a}
C {lab_pin.sym} 280 0 0 0 {name=p63 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 0 0 0 {name=p64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M14 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=p65 sig_type=std_logic lab=feed4a}
C {lab_pin.sym} 320 130 0 0 {name=p66 sig_type=std_logic lab=feed4b}
C {lab_pin.sym} 280 100 0 0 {name=p67 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 100 0 0 {name=p68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M15 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=p69 sig_type=std_logic lab=feed4b}
C {lab_pin.sym} 320 230 0 0 {name=p70 sig_type=std_logic lab=feed}
C {lab_pin.sym} 280 200 0 0 {name=p71 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 200 0 0 {name=p72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=M16 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=p73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 30 0 0 {name=p74 sig_type=std_logic lab=feed5a}
C {lab_pin.sym} 430 0 0 0 {name=p75 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 470 0 0 0 {name=p76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=M17 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 0 {name=p77 sig_type=std_logic lab=feed5a}
C {lab_pin.sym} 470 130 0 0 {name=p78 sig_type=std_logic lab=feed5b}
C {lab_pin.sym} 430 100 0 0 {name=p79 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 470 100 0 0 {name=p80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 200 0 0 {name=M18 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=p81 sig_type=std_logic lab=feed5b}
C {lab_pin.sym} 470 230 0 0 {name=p82 sig_type=std_logic lab=feed}
C {lab_pin.sym} 430 200 0 0 {name=p83 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 470 200 0 0 {name=p84 sig_type=std_logic lab=VDD}
T {R-2R divider with every gate at VBPC: it is the feed's cascode, and its split is set by W/L alone} -300 450 0 0 0.25 0.25 {}
T {every element is built of one 6.5/13 um device (W/L 0.5, as the unit cascode), n x n in series-parallel} -300 480 0 0 0.25 0.25 {}
T {so that geometry effects cancel; one geometry throughout, area 9, 4, 1, 1, 1, 1 devices per bit} -300 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=M19 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=p85 sig_type=std_logic lab=feed}
C {lab_pin.sym} -280 630 0 0 {name=p86 sig_type=std_logic lab=l5_0_0}
C {lab_pin.sym} -320 600 0 0 {name=p87 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 600 0 0 {name=p88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 680 0 0 {name=M20 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 650 0 0 {name=p89 sig_type=std_logic lab=l5_0_0}
C {lab_pin.sym} -280 710 0 0 {name=p90 sig_type=std_logic lab=l5_0_1}
C {lab_pin.sym} -320 680 0 0 {name=p91 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 680 0 0 {name=p92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 760 0 0 {name=M21 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 730 0 0 {name=p93 sig_type=std_logic lab=l5_0_1}
C {lab_pin.sym} -280 790 0 0 {name=p94 sig_type=std_logic lab=e5}
C {lab_pin.sym} -320 760 0 0 {name=p95 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -280 760 0 0 {name=p96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 600 0 0 {name=M22 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 570 0 0 {name=p97 sig_type=std_logic lab=feed}
C {lab_pin.sym} -220 630 0 0 {name=p98 sig_type=std_logic lab=l5_1_0}
C {lab_pin.sym} -260 600 0 0 {name=p99 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -220 600 0 0 {name=p100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 680 0 0 {name=M23 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 650 0 0 {name=p101 sig_type=std_logic lab=l5_1_0}
C {lab_pin.sym} -220 710 0 0 {name=p102 sig_type=std_logic lab=l5_1_1}
C {lab_pin.sym} -260 680 0 0 {name=p103 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -220 680 0 0 {name=p104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 760 0 0 {name=M24 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 730 0 0 {name=p105 sig_type=std_logic lab=l5_1_1}
C {lab_pin.sym} -220 790 0 0 {name=p106 sig_type=std_logic lab=e5}
C {lab_pin.sym} -260 760 0 0 {name=p107 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -220 760 0 0 {name=p108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 600 0 0 {name=M25 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 570 0 0 {name=p109 sig_type=std_logic lab=feed}
C {lab_pin.sym} -160 630 0 0 {name=p110 sig_type=std_logic lab=l5_2_0}
C {lab_pin.sym} -200 600 0 0 {name=p111 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -160 600 0 0 {name=p112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 680 0 0 {name=M26 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 650 0 0 {name=p113 sig_type=std_logic lab=l5_2_0}
C {lab_pin.sym} -160 710 0 0 {name=p114 sig_type=std_logic lab=l5_2_1}
C {lab_pin.sym} -200 680 0 0 {name=p115 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -160 680 0 0 {name=p116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 760 0 0 {name=M27 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 730 0 0 {name=p117 sig_type=std_logic lab=l5_2_1}
C {lab_pin.sym} -160 790 0 0 {name=p118 sig_type=std_logic lab=e5}
C {lab_pin.sym} -200 760 0 0 {name=p119 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -160 760 0 0 {name=p120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 900 0 0 {name=M28 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 870 0 0 {name=p121 sig_type=std_logic lab=e5}
C {lab_pin.sym} -380 930 0 0 {name=p122 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -420 900 0 0 {name=p123 sig_type=std_logic lab=fb5}
C {lab_pin.sym} -380 900 0 0 {name=p124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 900 0 0 {name=M29 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 870 0 0 {name=p125 sig_type=std_logic lab=e5}
C {lab_pin.sym} -180 930 0 0 {name=p126 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} -220 900 0 0 {name=p127 sig_type=std_logic lab=F5}
C {lab_pin.sym} -180 900 0 0 {name=p128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1050 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1020 0 0 {name=p129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 1080 0 0 {name=p130 sig_type=std_logic lab=fb5}
C {lab_pin.sym} -320 1050 0 0 {name=p131 sig_type=std_logic lab=F5}
C {lab_pin.sym} -280 1050 0 0 {name=p132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1150 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1120 0 0 {name=p133 sig_type=std_logic lab=fb5}
C {lab_pin.sym} -280 1180 0 0 {name=p134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 1150 0 0 {name=p135 sig_type=std_logic lab=F5}
C {lab_pin.sym} -280 1150 0 0 {name=p136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 600 0 0 {name=M32 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 570 0 0 {name=p137 sig_type=std_logic lab=feed}
C {lab_pin.sym} -30 630 0 0 {name=p138 sig_type=std_logic lab=s5a_0_0}
C {lab_pin.sym} -70 600 0 0 {name=p139 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -30 600 0 0 {name=p140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 680 0 0 {name=M33 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 650 0 0 {name=p141 sig_type=std_logic lab=s5a_0_0}
C {lab_pin.sym} -30 710 0 0 {name=p142 sig_type=std_logic lab=s5a_0_1}
C {lab_pin.sym} -70 680 0 0 {name=p143 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -30 680 0 0 {name=p144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 760 0 0 {name=M34 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 730 0 0 {name=p145 sig_type=std_logic lab=s5a_0_1}
C {lab_pin.sym} -30 790 0 0 {name=p146 sig_type=std_logic lab=n4}
C {lab_pin.sym} -70 760 0 0 {name=p147 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -30 760 0 0 {name=p148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 10 600 0 0 {name=M35 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 30 570 0 0 {name=p149 sig_type=std_logic lab=feed}
C {lab_pin.sym} 30 630 0 0 {name=p150 sig_type=std_logic lab=s5a_1_0}
C {lab_pin.sym} -10 600 0 0 {name=p151 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 30 600 0 0 {name=p152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 10 680 0 0 {name=M36 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 30 650 0 0 {name=p153 sig_type=std_logic lab=s5a_1_0}
C {lab_pin.sym} 30 710 0 0 {name=p154 sig_type=std_logic lab=s5a_1_1}
C {lab_pin.sym} -10 680 0 0 {name=p155 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 30 680 0 0 {name=p156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 10 760 0 0 {name=M37 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 30 730 0 0 {name=p157 sig_type=std_logic lab=s5a_1_1}
C {lab_pin.sym} 30 790 0 0 {name=p158 sig_type=std_logic lab=n4}
C {lab_pin.sym} -10 760 0 0 {name=p159 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 30 760 0 0 {name=p160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 600 0 0 {name=M38 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 90 570 0 0 {name=p161 sig_type=std_logic lab=feed}
C {lab_pin.sym} 90 630 0 0 {name=p162 sig_type=std_logic lab=s5a_2_0}
C {lab_pin.sym} 50 600 0 0 {name=p163 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 90 600 0 0 {name=p164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 680 0 0 {name=M39 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 90 650 0 0 {name=p165 sig_type=std_logic lab=s5a_2_0}
C {lab_pin.sym} 90 710 0 0 {name=p166 sig_type=std_logic lab=s5a_2_1}
C {lab_pin.sym} 50 680 0 0 {name=p167 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 90 680 0 0 {name=p168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 760 0 0 {name=M40 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 90 730 0 0 {name=p169 sig_type=std_logic lab=s5a_2_1}
C {lab_pin.sym} 90 790 0 0 {name=p170 sig_type=std_logic lab=n4}
C {lab_pin.sym} 50 760 0 0 {name=p171 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 90 760 0 0 {name=p172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 170 600 0 0 {name=M41 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 570 0 0 {name=p173 sig_type=std_logic lab=feed}
C {lab_pin.sym} 190 630 0 0 {name=p174 sig_type=std_logic lab=s5b_0_0}
C {lab_pin.sym} 150 600 0 0 {name=p175 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 190 600 0 0 {name=p176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 170 680 0 0 {name=M42 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 650 0 0 {name=p177 sig_type=std_logic lab=s5b_0_0}
C {lab_pin.sym} 190 710 0 0 {name=p178 sig_type=std_logic lab=s5b_0_1}
C {lab_pin.sym} 150 680 0 0 {name=p179 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 190 680 0 0 {name=p180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 170 760 0 0 {name=M43 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 730 0 0 {name=p181 sig_type=std_logic lab=s5b_0_1}
C {lab_pin.sym} 190 790 0 0 {name=p182 sig_type=std_logic lab=n4}
C {lab_pin.sym} 150 760 0 0 {name=p183 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 190 760 0 0 {name=p184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 600 0 0 {name=M44 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 570 0 0 {name=p185 sig_type=std_logic lab=feed}
C {lab_pin.sym} 250 630 0 0 {name=p186 sig_type=std_logic lab=s5b_1_0}
C {lab_pin.sym} 210 600 0 0 {name=p187 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 250 600 0 0 {name=p188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 680 0 0 {name=M45 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 650 0 0 {name=p189 sig_type=std_logic lab=s5b_1_0}
C {lab_pin.sym} 250 710 0 0 {name=p190 sig_type=std_logic lab=s5b_1_1}
C {lab_pin.sym} 210 680 0 0 {name=p191 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 250 680 0 0 {name=p192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 760 0 0 {name=M46 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 730 0 0 {name=p193 sig_type=std_logic lab=s5b_1_1}
C {lab_pin.sym} 250 790 0 0 {name=p194 sig_type=std_logic lab=n4}
C {lab_pin.sym} 210 760 0 0 {name=p195 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 250 760 0 0 {name=p196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 290 600 0 0 {name=M47 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 310 570 0 0 {name=p197 sig_type=std_logic lab=feed}
C {lab_pin.sym} 310 630 0 0 {name=p198 sig_type=std_logic lab=s5b_2_0}
C {lab_pin.sym} 270 600 0 0 {name=p199 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 310 600 0 0 {name=p200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 290 680 0 0 {name=M48 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 310 650 0 0 {name=p201 sig_type=std_logic lab=s5b_2_0}
C {lab_pin.sym} 310 710 0 0 {name=p202 sig_type=std_logic lab=s5b_2_1}
C {lab_pin.sym} 270 680 0 0 {name=p203 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 310 680 0 0 {name=p204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 290 760 0 0 {name=M49 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 310 730 0 0 {name=p205 sig_type=std_logic lab=s5b_2_1}
C {lab_pin.sym} 310 790 0 0 {name=p206 sig_type=std_logic lab=n4}
C {lab_pin.sym} 270 760 0 0 {name=p207 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 310 760 0 0 {name=p208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M50 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=p209 sig_type=std_logic lab=n4}
C {lab_pin.sym} 920 630 0 0 {name=p210 sig_type=std_logic lab=l4_0_0}
C {lab_pin.sym} 880 600 0 0 {name=p211 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 600 0 0 {name=p212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 680 0 0 {name=M51 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 650 0 0 {name=p213 sig_type=std_logic lab=l4_0_0}
C {lab_pin.sym} 920 710 0 0 {name=p214 sig_type=std_logic lab=e4}
C {lab_pin.sym} 880 680 0 0 {name=p215 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 680 0 0 {name=p216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=M52 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=p217 sig_type=std_logic lab=n4}
C {lab_pin.sym} 980 630 0 0 {name=p218 sig_type=std_logic lab=l4_1_0}
C {lab_pin.sym} 940 600 0 0 {name=p219 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 980 600 0 0 {name=p220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 680 0 0 {name=M53 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 650 0 0 {name=p221 sig_type=std_logic lab=l4_1_0}
C {lab_pin.sym} 980 710 0 0 {name=p222 sig_type=std_logic lab=e4}
C {lab_pin.sym} 940 680 0 0 {name=p223 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 980 680 0 0 {name=p224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M54 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=p225 sig_type=std_logic lab=e4}
C {lab_pin.sym} 820 930 0 0 {name=p226 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 780 900 0 0 {name=p227 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 820 900 0 0 {name=p228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M55 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=p229 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1020 930 0 0 {name=p230 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 980 900 0 0 {name=p231 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1020 900 0 0 {name=p232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1050 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1020 0 0 {name=p233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1080 0 0 {name=p234 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 880 1050 0 0 {name=p235 sig_type=std_logic lab=F4}
C {lab_pin.sym} 920 1050 0 0 {name=p236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1150 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1120 0 0 {name=p237 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 920 1180 0 0 {name=p238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1150 0 0 {name=p239 sig_type=std_logic lab=F4}
C {lab_pin.sym} 920 1150 0 0 {name=p240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 600 0 0 {name=M58 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 570 0 0 {name=p241 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1170 630 0 0 {name=p242 sig_type=std_logic lab=s4a_0_0}
C {lab_pin.sym} 1130 600 0 0 {name=p243 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1170 600 0 0 {name=p244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 680 0 0 {name=M59 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 650 0 0 {name=p245 sig_type=std_logic lab=s4a_0_0}
C {lab_pin.sym} 1170 710 0 0 {name=p246 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1130 680 0 0 {name=p247 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1170 680 0 0 {name=p248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 600 0 0 {name=M60 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 570 0 0 {name=p249 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1230 630 0 0 {name=p250 sig_type=std_logic lab=s4a_1_0}
C {lab_pin.sym} 1190 600 0 0 {name=p251 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1230 600 0 0 {name=p252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 680 0 0 {name=M61 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 650 0 0 {name=p253 sig_type=std_logic lab=s4a_1_0}
C {lab_pin.sym} 1230 710 0 0 {name=p254 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1190 680 0 0 {name=p255 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1230 680 0 0 {name=p256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1310 600 0 0 {name=M62 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 570 0 0 {name=p257 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1330 630 0 0 {name=p258 sig_type=std_logic lab=s4b_0_0}
C {lab_pin.sym} 1290 600 0 0 {name=p259 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1330 600 0 0 {name=p260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1310 680 0 0 {name=M63 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 650 0 0 {name=p261 sig_type=std_logic lab=s4b_0_0}
C {lab_pin.sym} 1330 710 0 0 {name=p262 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1290 680 0 0 {name=p263 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1330 680 0 0 {name=p264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1370 600 0 0 {name=M64 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1390 570 0 0 {name=p265 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1390 630 0 0 {name=p266 sig_type=std_logic lab=s4b_1_0}
C {lab_pin.sym} 1350 600 0 0 {name=p267 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1390 600 0 0 {name=p268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1370 680 0 0 {name=M65 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1390 650 0 0 {name=p269 sig_type=std_logic lab=s4b_1_0}
C {lab_pin.sym} 1390 710 0 0 {name=p270 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1350 680 0 0 {name=p271 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1390 680 0 0 {name=p272 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M66 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=p273 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2120 630 0 0 {name=p274 sig_type=std_logic lab=e3}
C {lab_pin.sym} 2080 600 0 0 {name=p275 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2120 600 0 0 {name=p276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M67 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=p277 sig_type=std_logic lab=e3}
C {lab_pin.sym} 2020 930 0 0 {name=p278 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1980 900 0 0 {name=p279 sig_type=std_logic lab=fb3}
C {lab_pin.sym} 2020 900 0 0 {name=p280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=M68 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=p281 sig_type=std_logic lab=e3}
C {lab_pin.sym} 2220 930 0 0 {name=p282 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2180 900 0 0 {name=p283 sig_type=std_logic lab=F3}
C {lab_pin.sym} 2220 900 0 0 {name=p284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1050 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1020 0 0 {name=p285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1080 0 0 {name=p286 sig_type=std_logic lab=fb3}
C {lab_pin.sym} 2080 1050 0 0 {name=p287 sig_type=std_logic lab=F3}
C {lab_pin.sym} 2120 1050 0 0 {name=p288 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1150 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1120 0 0 {name=p289 sig_type=std_logic lab=fb3}
C {lab_pin.sym} 2120 1180 0 0 {name=p290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 1150 0 0 {name=p291 sig_type=std_logic lab=F3}
C {lab_pin.sym} 2120 1150 0 0 {name=p292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 600 0 0 {name=M71 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 570 0 0 {name=p293 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2370 630 0 0 {name=p294 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2330 600 0 0 {name=p295 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2370 600 0 0 {name=p296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 600 0 0 {name=M72 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 570 0 0 {name=p297 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2470 630 0 0 {name=p298 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2430 600 0 0 {name=p299 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2470 600 0 0 {name=p300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 600 0 0 {name=M73 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 570 0 0 {name=p301 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3320 630 0 0 {name=p302 sig_type=std_logic lab=e2}
C {lab_pin.sym} 3280 600 0 0 {name=p303 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3320 600 0 0 {name=p304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 900 0 0 {name=M74 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 870 0 0 {name=p305 sig_type=std_logic lab=e2}
C {lab_pin.sym} 3220 930 0 0 {name=p306 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 3180 900 0 0 {name=p307 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 3220 900 0 0 {name=p308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 900 0 0 {name=M75 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 870 0 0 {name=p309 sig_type=std_logic lab=e2}
C {lab_pin.sym} 3420 930 0 0 {name=p310 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 3380 900 0 0 {name=p311 sig_type=std_logic lab=F2}
C {lab_pin.sym} 3420 900 0 0 {name=p312 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1050 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1020 0 0 {name=p313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 1080 0 0 {name=p314 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 3280 1050 0 0 {name=p315 sig_type=std_logic lab=F2}
C {lab_pin.sym} 3320 1050 0 0 {name=p316 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1150 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1120 0 0 {name=p317 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 3320 1180 0 0 {name=p318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 1150 0 0 {name=p319 sig_type=std_logic lab=F2}
C {lab_pin.sym} 3320 1150 0 0 {name=p320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 600 0 0 {name=M78 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3570 570 0 0 {name=p321 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3570 630 0 0 {name=p322 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3530 600 0 0 {name=p323 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3570 600 0 0 {name=p324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 600 0 0 {name=M79 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 570 0 0 {name=p325 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3670 630 0 0 {name=p326 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3630 600 0 0 {name=p327 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3670 600 0 0 {name=p328 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 600 0 0 {name=M80 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 570 0 0 {name=p329 sig_type=std_logic lab=n1}
C {lab_pin.sym} 4520 630 0 0 {name=p330 sig_type=std_logic lab=e1}
C {lab_pin.sym} 4480 600 0 0 {name=p331 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 4520 600 0 0 {name=p332 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 900 0 0 {name=M81 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 870 0 0 {name=p333 sig_type=std_logic lab=e1}
C {lab_pin.sym} 4420 930 0 0 {name=p334 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 4380 900 0 0 {name=p335 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 4420 900 0 0 {name=p336 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 900 0 0 {name=M82 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 870 0 0 {name=p337 sig_type=std_logic lab=e1}
C {lab_pin.sym} 4620 930 0 0 {name=p338 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 4580 900 0 0 {name=p339 sig_type=std_logic lab=F1}
C {lab_pin.sym} 4620 900 0 0 {name=p340 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1050 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1020 0 0 {name=p341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 1080 0 0 {name=p342 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 4480 1050 0 0 {name=p343 sig_type=std_logic lab=F1}
C {lab_pin.sym} 4520 1050 0 0 {name=p344 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1150 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1120 0 0 {name=p345 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 4520 1180 0 0 {name=p346 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 1150 0 0 {name=p347 sig_type=std_logic lab=F1}
C {lab_pin.sym} 4520 1150 0 0 {name=p348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4750 600 0 0 {name=M85 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4770 570 0 0 {name=p349 sig_type=std_logic lab=n1}
C {lab_pin.sym} 4770 630 0 0 {name=p350 sig_type=std_logic lab=n0}
C {lab_pin.sym} 4730 600 0 0 {name=p351 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 4770 600 0 0 {name=p352 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4850 600 0 0 {name=M86 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4870 570 0 0 {name=p353 sig_type=std_logic lab=n1}
C {lab_pin.sym} 4870 630 0 0 {name=p354 sig_type=std_logic lab=n0}
C {lab_pin.sym} 4830 600 0 0 {name=p355 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 4870 600 0 0 {name=p356 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 600 0 0 {name=M87 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 570 0 0 {name=p357 sig_type=std_logic lab=n0}
C {lab_pin.sym} 5720 630 0 0 {name=p358 sig_type=std_logic lab=e0}
C {lab_pin.sym} 5680 600 0 0 {name=p359 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 5720 600 0 0 {name=p360 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 900 0 0 {name=M88 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 870 0 0 {name=p361 sig_type=std_logic lab=e0}
C {lab_pin.sym} 5620 930 0 0 {name=p362 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 5580 900 0 0 {name=p363 sig_type=std_logic lab=fb0}
C {lab_pin.sym} 5620 900 0 0 {name=p364 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 900 0 0 {name=M89 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 870 0 0 {name=p365 sig_type=std_logic lab=e0}
C {lab_pin.sym} 5820 930 0 0 {name=p366 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 5780 900 0 0 {name=p367 sig_type=std_logic lab=F0}
C {lab_pin.sym} 5820 900 0 0 {name=p368 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 1050 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 1020 0 0 {name=p369 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5720 1080 0 0 {name=p370 sig_type=std_logic lab=fb0}
C {lab_pin.sym} 5680 1050 0 0 {name=p371 sig_type=std_logic lab=F0}
C {lab_pin.sym} 5720 1050 0 0 {name=p372 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 1150 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 1120 0 0 {name=p373 sig_type=std_logic lab=fb0}
C {lab_pin.sym} 5720 1180 0 0 {name=p374 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5680 1150 0 0 {name=p375 sig_type=std_logic lab=F0}
C {lab_pin.sym} 5720 1150 0 0 {name=p376 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5950 600 0 0 {name=M92 l=13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5970 570 0 0 {name=p377 sig_type=std_logic lab=n0}
C {lab_pin.sym} 5970 630 0 0 {name=p378 sig_type=std_logic lab=et}
C {lab_pin.sym} 5930 600 0 0 {name=p379 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 5970 600 0 0 {name=p380 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5950 900 0 0 {name=M93 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5970 870 0 0 {name=p381 sig_type=std_logic lab=et}
C {lab_pin.sym} 5970 930 0 0 {name=p382 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 5930 900 0 0 {name=p383 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5970 900 0 0 {name=p384 sig_type=std_logic lab=VDD}
T {termination: the last 1/64 always goes to SUMN} 6030 600 0 0 0.25 0.25 {}
T {top leg 9 devices, 760 um2: about 0.1% split sigma, 0.05 fine step at the carry} -300 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -300 1150 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -300 1120 0 0 {name=p385 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -300 1180 0 0 {name=p386 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 1150 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -200 1120 0 0 {name=p387 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} -200 1180 0 0 {name=p388 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 1150 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 1120 0 0 {name=p389 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -100 1180 0 0 {name=p390 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1150 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1120 0 0 {name=p391 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 0 1180 0 0 {name=p392 sig_type=std_logic lab=VSS}
