v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=IREF}
C {opin.sym} -400 -300 0 0 {name=p6 lab=VBP}
C {opin.sym} -400 -280 0 0 {name=p7 lab=VBPC}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=IOTA}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=IVCM}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=SUMP}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=SUMN}
C {opin.sym} -400 -180 0 0 {name=p12 lab=READY}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=p12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 30 0 0 {name=p13 sig_type=std_logic lab=enb}
C {lab_pin.sym} -320 0 0 0 {name=p14 sig_type=std_logic lab=EN}
C {lab_pin.sym} -280 0 0 0 {name=p15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=p16 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 130 0 0 {name=p17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 100 0 0 {name=p18 sig_type=std_logic lab=EN}
C {lab_pin.sym} -280 100 0 0 {name=p19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=74u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p20 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 30 0 0 {name=p21 sig_type=std_logic lab=vbn}
T {IREF R1 sets the NMOS cascode margin, about 0.2 V} 40 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=p22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 130 0 0 {name=p23 sig_type=std_logic lab=n0}
C {lab_pin.sym} -20 100 0 0 {name=p24 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 100 0 0 {name=p25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=32u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p26 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 230 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=p28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 200 0 0 {name=p29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=p30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 170 230 0 0 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 200 0 0 {name=p32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 170 200 0 0 {name=p33 sig_type=std_logic lab=VSS}
T {NMOS unit 1/32 um at 125 nA, diode 8, sinks 73, OTA 16, VCM 4, replica 32: long, so that the reference's flicker and thermal noise, which every unit repeats, stay low} 40 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M6 l=0.5u w=1u ng=1 m=73 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=p34 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 130 0 0 {name=p35 sig_type=std_logic lab=k0}
C {lab_pin.sym} 280 100 0 0 {name=p36 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 100 0 0 {name=p37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M7 l=32u w=1u ng=1 m=73 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=p38 sig_type=std_logic lab=k0}
C {lab_pin.sym} 320 230 0 0 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=p40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 200 0 0 {name=p41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=M8 l=0.5u w=1u ng=1 m=73 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 0 {name=p42 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 470 130 0 0 {name=p43 sig_type=std_logic lab=k1}
C {lab_pin.sym} 430 100 0 0 {name=p44 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 470 100 0 0 {name=p45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=M9 l=32u w=1u ng=1 m=73 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=p46 sig_type=std_logic lab=k1}
C {lab_pin.sym} 470 230 0 0 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 200 0 0 {name=p48 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 470 200 0 0 {name=p49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M10 l=0.5u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=p50 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 620 130 0 0 {name=p51 sig_type=std_logic lab=k2}
C {lab_pin.sym} 580 100 0 0 {name=p52 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 100 0 0 {name=p53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M11 l=32u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=p54 sig_type=std_logic lab=k2}
C {lab_pin.sym} 620 230 0 0 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=p56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 200 0 0 {name=p57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=M12 l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=p58 sig_type=std_logic lab=IVCM}
C {lab_pin.sym} 770 130 0 0 {name=p59 sig_type=std_logic lab=k3}
C {lab_pin.sym} 730 100 0 0 {name=p60 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 770 100 0 0 {name=p61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=M13 l=32u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=p62 sig_type=std_logic lab=k3}
C {lab_pin.sym} 770 230 0 0 {name=p63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 200 0 0 {name=p64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 770 200 0 0 {name=p65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M14 l=0.5u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=p66 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 130 0 0 {name=p67 sig_type=std_logic lab=k4}
C {lab_pin.sym} 880 100 0 0 {name=p68 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 920 100 0 0 {name=p69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M15 l=32u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=p70 sig_type=std_logic lab=k4}
C {lab_pin.sym} 920 230 0 0 {name=p71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=p72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 200 0 0 {name=p73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M16 l=16u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=p75 sig_type=std_logic lab=rs}
C {lab_pin.sym} -20 -300 0 0 {name=p76 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -300 0 0 {name=p77 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M17 l=4u w=2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=p78 sig_type=std_logic lab=rs}
C {lab_pin.sym} 20 -170 0 0 {name=p79 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 -200 0 0 {name=p80 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 -200 0 0 {name=p81 sig_type=std_logic lab=VDD}
T {replica: 16 units at unit density, 4 uA, so that its own noise is a 16th of the array's} 80 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 150 -150 0 0 {name=R2 w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -180 0 0 {name=p82 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 150 -120 0 0 {name=p83 sig_type=std_logic lab=VBPC}
T {R2 sets the source V_SD: Vdsat + 50 mV at ss, -40 C, halved with the replica current doubled} 190 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=p84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -270 0 0 {name=p85 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -300 0 0 {name=p86 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 -300 0 0 {name=p87 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -300 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -330 0 0 {name=p88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -270 0 0 {name=p89 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 430 -300 0 0 {name=p90 sig_type=std_logic lab=EN}
C {lab_pin.sym} 470 -300 0 0 {name=p91 sig_type=std_logic lab=VDD}
T {EN = 0 parks VBP and VBPC at VDD} 300 -380 0 0 0.25 0.25 {}
T {power-on reset: READY low while EN is low and for about 36 us after the bias starts.
No supply sensing, so it covers a fast (10 us) supply ramp only} 1200 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MPU l=32u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=lMPUd sig_type=std_logic lab=por_u}
C {lab_pin.sym} 1220 -370 0 0 {name=lMPUs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -400 0 0 {name=lMPUg sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -400 0 0 {name=lMPUb sig_type=std_logic lab=VSS}
T {one 1/32 um unit, 0.125 uA, like M4} 1260 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=lMPSd sig_type=std_logic lab=por_d}
C {lab_pin.sym} 1220 -220 0 0 {name=lMPSs sig_type=std_logic lab=por_u}
C {lab_pin.sym} 1180 -250 0 0 {name=lMPSg sig_type=std_logic lab=por_win}
C {lab_pin.sym} 1220 -250 0 0 {name=lMPSb sig_type=std_logic lab=VSS}
T {cuts the timing current once the window ends} 1260 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPD l=8u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=lMPDd sig_type=std_logic lab=por_d}
C {lab_pin.sym} 1220 -130 0 0 {name=lMPDs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=lMPDg sig_type=std_logic lab=por_d}
C {lab_pin.sym} 1220 -100 0 0 {name=lMPDb sig_type=std_logic lab=VDD}
T {4:1 mirror: 31 nA into the timing capacitor} 1260 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 50 0 0 {name=MPC l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 80 0 0 {name=lMPCd sig_type=std_logic lab=por_x}
C {lab_pin.sym} 1220 20 0 0 {name=lMPCs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 50 0 0 {name=lMPCg sig_type=std_logic lab=por_d}
C {lab_pin.sym} 1220 50 0 0 {name=lMPCb sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CPOR model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=lCPORp sig_type=std_logic lab=por_x}
C {lab_pin.sym} 1200 230 0 0 {name=lCPORm sig_type=std_logic lab=VSS}
T {2.0 pF: 31 nA reach the trip point near VDD/2 in about 26 us, after the 10 to 15 us that vbn takes from EN} 1260 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=MPR l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 320 0 0 {name=lMPRd sig_type=std_logic lab=por_x}
C {lab_pin.sym} 1220 380 0 0 {name=lMPRs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 350 0 0 {name=lMPRg sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 350 0 0 {name=lMPRb sig_type=std_logic lab=VSS}
T {empties 2 pF within 0.1 us while EN is low, and leaks far less than 31 nA at 125 C} 1260 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MPIP l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=lMPIPd sig_type=std_logic lab=por_win}
C {lab_pin.sym} 1820 -430 0 0 {name=lMPIPs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=lMPIPg sig_type=std_logic lab=por_x}
C {lab_pin.sym} 1820 -400 0 0 {name=lMPIPb sig_type=std_logic lab=VDD}
T {long inverter: its crowbar current stays near a microampere while por_x passes the trip point slowly} 1860 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=MPIN l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 0 {name=lMPINd sig_type=std_logic lab=por_win}
C {lab_pin.sym} 1820 -220 0 0 {name=lMPINs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -250 0 0 {name=lMPINg sig_type=std_logic lab=por_x}
C {lab_pin.sym} 1820 -250 0 0 {name=lMPINb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MPF l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 0 {name=lMPFd sig_type=std_logic lab=por_x}
C {lab_pin.sym} 1820 -130 0 0 {name=lMPFs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -100 0 0 {name=lMPFg sig_type=std_logic lab=por_win}
C {lab_pin.sym} 1820 -100 0 0 {name=lMPFb sig_type=std_logic lab=VDD}
T {latch: snaps the edge and holds por_x once the charge stops; weak, so that MPR wins when EN falls} 1860 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 50 0 0 {name=MPO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 80 0 0 {name=lMPO1d sig_type=std_logic lab=por_o}
C {lab_pin.sym} 1820 20 0 0 {name=lMPO1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 50 0 0 {name=lMPO1g sig_type=std_logic lab=por_win}
C {lab_pin.sym} 1820 50 0 0 {name=lMPO1b sig_type=std_logic lab=VDD}
T {READY = NOR(window, ENB)} 1860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=lMPO2d sig_type=std_logic lab=READY}
C {lab_pin.sym} 1820 170 0 0 {name=lMPO2s sig_type=std_logic lab=por_o}
C {lab_pin.sym} 1780 200 0 0 {name=lMPO2g sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 200 0 0 {name=lMPO2b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=MPO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 320 0 0 {name=lMPO3d sig_type=std_logic lab=READY}
C {lab_pin.sym} 1820 380 0 0 {name=lMPO3s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 350 0 0 {name=lMPO3g sig_type=std_logic lab=por_win}
C {lab_pin.sym} 1820 350 0 0 {name=lMPO3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MPO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=lMPO4d sig_type=std_logic lab=READY}
C {lab_pin.sym} 1820 530 0 0 {name=lMPO4s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 500 0 0 {name=lMPO4g sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 500 0 0 {name=lMPO4b sig_type=std_logic lab=VSS}
