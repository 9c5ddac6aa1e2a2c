v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IOTA}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 200 0 0 {name=p6 lab=INP}
C {ipin.sym} -400 240 0 0 {name=p7 lab=INN}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUTP}
C {opin.sym} -400 320 0 0 {name=p9 lab=OUTN}
T {enable} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 190 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {static inverter, minimum size} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MOFI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 390 0 0 {name=l10 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} -20 360 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 360 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {IOTA to VDD when off} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MOFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 550 0 0 {name=l14 sig_type=std_logic lab=VPC}
C {lab_pin.sym} -20 520 0 0 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 520 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 710 0 0 {name=l18 sig_type=std_logic lab=VCF}
C {lab_pin.sym} -20 680 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 680 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MOFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 870 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 840 0 0 {name=l23 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 840 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {NMOS gates to VSS when off} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MOFC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l25 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 20 1030 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l27 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1000 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {bias from IOTA} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MB0 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l30 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 380 0 0 0 {name=l31 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 420 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {2 uA in: mirror unit, 4 um long because flicker current noise falls as 1/L2} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MB1 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 230 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 200 0 0 {name=l35 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {2 uA, PMOS fingers 4/4 um, 1 uA each} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MB2 l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 390 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 360 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 360 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {NMOS unit, 2 uA; 8 um long like every VBN device: 128 um2 each for the common mode and flicker noise} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 560 0 0 {name=MB3 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 590 0 0 {name=l42 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 380 560 0 0 {name=l43 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 420 560 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {2 uA} 440 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MB4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l45 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 420 750 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 720 0 0 {name=l47 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 420 720 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {long diode: cascode gate one Vdsat up, no higher, so that X1 can swing at 125 C} 440 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 920 0 0 {name=MB6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 950 0 0 {name=l50 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 380 920 0 0 {name=l51 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 420 920 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {long diode: cascode gate one Vdsat down} 440 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1080 0 0 {name=MB5 l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l53 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 420 1110 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1080 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 1080 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {2 uA, 16/8 um like MB2} 440 1120 0 0 0.2 0.2 {}
T {folded cascode} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MF1 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l58 sig_type=std_logic lab=F1}
C {lab_pin.sym} 780 0 0 0 {name=l59 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 820 0 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {1 uA fixed, below the sink; 32 um2 for flicker noise} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MG1 l=4u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 190 0 0 {name=l62 sig_type=std_logic lab=F1}
C {lab_pin.sym} 780 160 0 0 {name=l63 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 820 160 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {3 uA from CMFB, 1:3, 4 um long like MG3: longer puts the mirror pole inside the common-mode loop} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 360 0 0 {name=MC1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l65 sig_type=std_logic lab=F1}
C {lab_pin.sym} 820 390 0 0 {name=l66 sig_type=std_logic lab=X1}
C {lab_pin.sym} 780 360 0 0 {name=l67 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 820 360 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {2 uA cascode, leaves 0.2 V on MF1 at slow} 840 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=MN3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l69 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 590 0 0 {name=l70 sig_type=std_logic lab=S1}
C {lab_pin.sym} 780 560 0 0 {name=l71 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 820 560 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {2 uA cascode} 840 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=MN1 l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l73 sig_type=std_logic lab=S1}
C {lab_pin.sym} 820 750 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 720 0 0 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 720 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {2 uA sink, above the 1 uA fixed fold; 8 um long, so DIBL at 0.14 V Vds costs little} 840 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 920 0 0 {name=M1 l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 890 0 0 {name=l77 sig_type=std_logic lab=F1}
C {lab_pin.sym} 820 950 0 0 {name=l78 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 920 0 0 {name=l79 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 920 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {2 uA, weak inversion for headroom; 160 um2 each for flicker noise} 840 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=MT l=8u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1090 0 0 {name=l81 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 1150 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1120 0 0 {name=l83 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 1120 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {4 uA, 256 um2: its error moves both folds} 840 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MF2 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l86 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1180 0 0 0 {name=l87 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 1220 0 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=MG2 l=4u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 190 0 0 {name=l90 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1180 160 0 0 {name=l91 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 1220 160 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 360 0 0 {name=MC2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l93 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1220 390 0 0 {name=l94 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1180 360 0 0 {name=l95 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1220 360 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=MN4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l97 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1220 590 0 0 {name=l98 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1180 560 0 0 {name=l99 sig_type=std_logic lab=VNC}
C {lab_pin.sym} 1220 560 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MN2 l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l101 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1220 750 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 720 0 0 {name=l103 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 720 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=M2 l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 0 {name=l105 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1220 950 0 0 {name=l106 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1180 920 0 0 {name=l107 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 920 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {class-A output stage} 1560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=ML1 l=4u w=176u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l110 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 0 0 0 {name=l111 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 1620 0 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {22 uA: the driver's gm holds X1's swing small, so the folded branch's sink stays saturated at 125 C; 14 uA read 0.7 LSB of bend at fast, and 30 uA lost the top of the span in the function bench at slow} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MD1 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l113 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1620 230 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l115 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1620 200 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {Vgs sets X1 above the cascoded sink} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 420 0 0 {name=RZ1 w=1u l=30.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 390 0 0 {name=l117 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1600 450 0 0 {name=l118 sig_type=std_logic lab=Z1}
T {8 kOhm zero nulling} 1620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CC1 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l119 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1600 630 0 0 {name=l120 sig_type=std_logic lab=Z1}
T {Miller, 6 pF} 1620 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=ML2 l=4u w=176u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 30 0 0 {name=l122 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1980 0 0 0 {name=l123 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 2020 0 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MD2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l125 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2020 230 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 200 0 0 {name=l127 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2020 200 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 420 0 0 {name=RZ2 w=1u l=30.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 390 0 0 {name=l129 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2000 450 0 0 {name=l130 sig_type=std_logic lab=Z2}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CC2 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l131 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2000 630 0 0 {name=l132 sig_type=std_logic lab=Z2}
T {common-mode feedback} 2360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=RS1 w=0.5u l=85u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l133 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2400 30 0 0 {name=l134 sig_type=std_logic lab=VSNS}
T {250 kOhm sense} 2420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 160 0 0 {name=RS2 w=0.5u l=85u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 130 0 0 {name=l135 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2400 190 0 0 {name=l136 sig_type=std_logic lab=VSNS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 360 0 0 {name=MG3 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 390 0 0 {name=l138 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 2380 360 0 0 {name=l139 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 2420 360 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {1 uA diode, mirrored 1:3 into F1, F2; 4 um long like MG1} 2440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 560 0 0 {name=MC5 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l141 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 2420 590 0 0 {name=l142 sig_type=std_logic lab=CS5}
C {lab_pin.sym} 2380 560 0 0 {name=l143 sig_type=std_logic lab=VSNS}
C {lab_pin.sym} 2420 560 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {32 um2: 0.7 mV sigma} 2440 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 760 0 0 {name=MC7 l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 730 0 0 {name=l145 sig_type=std_logic lab=CTAIL}
C {lab_pin.sym} 2420 790 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 760 0 0 {name=l147 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 760 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {2 uA tail, 128 um2: its error reaches the folds through the 1:3 mirrors} 2440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 360 0 0 {name=MG4 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 390 0 0 {name=l150 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 2780 360 0 0 {name=l151 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 2820 360 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 560 0 0 {name=MC6 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 530 0 0 {name=l153 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 2820 590 0 0 {name=l154 sig_type=std_logic lab=CS6}
C {lab_pin.sym} 2780 560 0 0 {name=l155 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2820 560 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {60 kOhm degeneration: 40% of the pair gm, so the common-mode loop crosses below the CMFB mirror pole} 3000 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 560 0 0 {name=RDC5 w=1u l=230u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 530 0 0 {name=l301 sig_type=std_logic lab=CS5}
C {lab_pin.sym} 3000 590 0 0 {name=l302 sig_type=std_logic lab=CTAIL}
C {sg13g2_pr/rppd.sym} 3200 560 0 0 {name=RDC6 w=1u l=230u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 530 0 0 {name=l303 sig_type=std_logic lab=CS6}
C {lab_pin.sym} 3200 590 0 0 {name=l304 sig_type=std_logic lab=CTAIL}
