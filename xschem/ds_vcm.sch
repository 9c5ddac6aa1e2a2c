v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -600 120 0 0 {name=p4 lab=IVCM}
C {opin.sym} -600 160 0 0 {name=p5 lab=VCM}
T {enable} -600 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=MENP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -70 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -420 -100 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} -380 -100 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MENN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -380 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 0 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} -380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {amplifier bias from IVCM} -200 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MOFI l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -70 0 0 {name=l10 sig_type=std_logic lab=IVCM}
C {lab_pin.sym} -220 -100 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} -180 -100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 40 0 0 {name=MBIN l=8u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 10 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 70 0 0 {name=l14 sig_type=std_logic lab=IVCM}
C {lab_pin.sym} -220 40 0 0 {name=l15 sig_type=std_logic lab=IVCM}
C {lab_pin.sym} -180 40 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {2/8 um m=2: 0.5 uA diode} -140 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 180 0 0 {name=MBCP l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 150 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 210 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} -220 180 0 0 {name=l19 sig_type=std_logic lab=IVCM}
C {lab_pin.sym} -180 180 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {half copy, 0.25 uA} -140 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 320 0 0 {name=MBND l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 290 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} -180 350 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 320 0 0 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} -180 320 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {2/4 um: low VDSAT for the tail} -140 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 460 0 0 {name=MOFB l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 430 0 0 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} -180 490 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 460 0 0 {name=l27 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -180 460 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=MTAIL l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 490 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 460 0 0 {name=l31 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 460 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {0.5 uA tail, VDS 0.15 V at 125 C} 160 450 0 0 0.15 0.15 {}
T {error amplifier} 100 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MLD l=24u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -70 0 0 {name=l34 sig_type=std_logic lab=D1}
C {lab_pin.sym} 80 -100 0 0 {name=l35 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 -100 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {6/24 um: long load, small share of the offset} 160 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MLO l=24u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -70 0 0 {name=l38 sig_type=std_logic lab=VG}
C {lab_pin.sym} 380 -100 0 0 {name=l39 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 -100 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MINP l=16u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 230 0 0 {name=l42 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 200 0 0 {name=l43 sig_type=std_logic lab=SB}
C {lab_pin.sym} 120 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {16/16 um: 256 um2, each mV of offset moves VCM by 5.8 mV} 160 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MINN l=16u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l45 sig_type=std_logic lab=VG}
C {lab_pin.sym} 420 230 0 0 {name=l46 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 200 0 0 {name=l47 sig_type=std_logic lab=SA}
C {lab_pin.sym} 420 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {16/16 um: 256 um2, each mV of offset moves VCM by 5.8 mV} 460 190 0 0 0.15 0.15 {}
T {bandgap core} 800 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MOFG l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -270 0 0 {name=l50 sig_type=std_logic lab=VG}
C {lab_pin.sym} 680 -300 0 0 {name=l51 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 -300 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {0.15/2 um: low leakage into VG} 760 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MA l=24u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -70 0 0 {name=l54 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 -100 0 0 {name=l55 sig_type=std_logic lab=VG}
C {lab_pin.sym} 820 -100 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {12/24 um: 288 um2 for mirror match (MB moves VCM 6.8 mV/mV), VSD 0.3 V at -40 C} 860 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MB l=24u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -70 0 0 {name=l58 sig_type=std_logic lab=B}
C {lab_pin.sym} 1080 -100 0 0 {name=l59 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1120 -100 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MO l=24u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -70 0 0 {name=l62 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1380 -100 0 0 {name=l63 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1420 -100 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {output copy} 1460 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 800 300 0 0 {name=QA model=pnpMPA spiceprefix=X w=5e-6 l=5e-6 m=1}
C {lab_pin.sym} 820 270 0 0 {name=l65 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 300 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 330 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {unit 5x5 um, VBE 0.77 V at -40 C} 860 290 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1100 400 0 0 {name=QB model=pnpMPA spiceprefix=X w=5e-6 l=5e-6 m=24}
C {lab_pin.sym} 1120 370 0 0 {name=l68 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1080 400 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 430 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {N = 24} 1160 390 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=RAT w=0.5e-6 l=712.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=l71 sig_type=std_logic lab=A}
C {lab_pin.sym} 700 130 0 0 {name=l72 sig_type=std_logic lab=SA}
T {R2 top, R2 = 1.22 MOhm} 730 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RAB w=0.5e-6 l=1661.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 0 {name=l73 sig_type=std_logic lab=SA}
C {lab_pin.sym} 700 230 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {R2 bottom, tap at 0.7 VBE} 730 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RBT w=0.5e-6 l=712.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l75 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 130 0 0 {name=l76 sig_type=std_logic lab=SB}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RBB w=0.5e-6 l=1661.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l77 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1000 230 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1120 250 0 0 {name=RP w=0.5e-6 l=353.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 220 0 0 {name=l79 sig_type=std_logic lab=B}
C {lab_pin.sym} 1120 280 0 0 {name=l80 sig_type=std_logic lab=E2}
T {R0, VT ln24/R0} 1150 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 150 0 0 {name=RO w=0.5e-6 l=1193.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 120 0 0 {name=l81 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1400 180 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {R3, sets 0.6 V} 1430 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 150 0 0 {name=CW model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 120 0 0 {name=l83 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1600 180 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {wire to OTA and ds_bias} 1630 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CC model=cap_cmim w=36.0e-6 l=36.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -270 0 0 {name=l86 sig_type=std_logic lab=VG}
T {36x36 um: dominant pole, 55 deg at slow} 630 -310 0 0 0.15 0.15 {}
T {start-up} -200 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 800 0 0 {name=MSUP l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 830 0 0 {name=l88 sig_type=std_logic lab=Y}
C {lab_pin.sym} -220 800 0 0 {name=l89 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -180 800 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {weak pull-up, about 50 nA} -140 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 950 0 0 {name=MSDT l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 920 0 0 {name=l91 sig_type=std_logic lab=Y}
C {lab_pin.sym} -180 980 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 950 0 0 {name=l93 sig_type=std_logic lab=Z}
C {lab_pin.sym} -180 950 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {releases once the core carries about three quarters of its current} -140 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 950 0 0 {name=MSOF l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 920 0 0 {name=l95 sig_type=std_logic lab=Y}
C {lab_pin.sym} 120 980 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 950 0 0 {name=l97 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 120 950 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 950 0 0 {name=MSKK l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 920 0 0 {name=l99 sig_type=std_logic lab=VG}
C {lab_pin.sym} 420 980 0 0 {name=l100 sig_type=std_logic lab=SA}
C {lab_pin.sym} 380 950 0 0 {name=l101 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 950 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {source on the tap SA: pulls VG below A until the diodes conduct, reverse VGS once started; on A it held VG = A at 0.54 V (slow), a stray state; on VSS it leaked 14 mV of VCM at fast} 460 940 0 0 0.15 0.15 {}
T {start-up release by current: A conducts from 0.32 V, before the diodes do at -40 C, so it cannot tell a stray state} -200 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1200 0 0 {name=MSCP l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1170 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 1230 0 0 {name=l302 sig_type=std_logic lab=Z}
C {lab_pin.sym} -220 1200 0 0 {name=l303 sig_type=std_logic lab=VG}
C {lab_pin.sym} -180 1200 0 0 {name=l304 sig_type=std_logic lab=VDD}
T {copy of the core current, a quarter of MA} -140 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1350 0 0 {name=MSRF l=4u w=1.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1320 0 0 {name=l305 sig_type=std_logic lab=Z}
C {lab_pin.sym} -180 1380 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 1350 0 0 {name=l307 sig_type=std_logic lab=NB}
C {lab_pin.sym} -180 1350 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {reference from the IVCM line: Z rises once the copy exceeds it} -140 1340 0 0 0.15 0.15 {}
