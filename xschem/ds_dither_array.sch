v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VBPC}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=D0}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=D1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=D2}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=SUMP}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=SUMN}
C {ds_unit.sym} 0 0 0 0 {name=xu0}
C {lab_pin.sym} -80 0 0 0 {name=p10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 20 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 40 0 0 {name=p12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 60 0 0 {name=p13 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -80 80 0 0 {name=p14 sig_type=std_logic lab=D0}
C {lab_pin.sym} -80 100 0 0 {name=p15 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} -80 120 0 0 {name=p16 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 200 0 0 0 {name=xu1}
C {lab_pin.sym} 120 0 0 0 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 20 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 40 0 0 {name=p19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 60 0 0 {name=p20 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 80 0 0 {name=p21 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 100 0 0 {name=p22 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 120 120 0 0 {name=p23 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 400 0 0 0 {name=xu2}
C {lab_pin.sym} 320 0 0 0 {name=p24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 20 0 0 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 40 0 0 {name=p26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 60 0 0 {name=p27 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 80 0 0 {name=p28 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 100 0 0 {name=p29 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 320 120 0 0 {name=p30 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 600 0 0 0 {name=xu3}
C {lab_pin.sym} 520 0 0 0 {name=p31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 20 0 0 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 40 0 0 {name=p33 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 60 0 0 {name=p34 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 80 0 0 {name=p35 sig_type=std_logic lab=D2}
C {lab_pin.sym} 520 100 0 0 {name=p36 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 520 120 0 0 {name=p37 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 800 0 0 0 {name=xu4}
C {lab_pin.sym} 720 0 0 0 {name=p38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 20 0 0 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 40 0 0 {name=p40 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 60 0 0 {name=p41 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 720 80 0 0 {name=p42 sig_type=std_logic lab=D2}
C {lab_pin.sym} 720 100 0 0 {name=p43 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 720 120 0 0 {name=p44 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1000 0 0 0 {name=xu5}
C {lab_pin.sym} 920 0 0 0 {name=p45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 20 0 0 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 40 0 0 {name=p47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 60 0 0 {name=p48 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 80 0 0 {name=p49 sig_type=std_logic lab=D2}
C {lab_pin.sym} 920 100 0 0 {name=p50 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 120 0 0 {name=p51 sig_type=std_logic lab=SUMN}
C {ds_unit.sym} 1200 0 0 0 {name=xu6}
C {lab_pin.sym} 1120 0 0 0 {name=p52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 20 0 0 {name=p53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 40 0 0 {name=p54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 60 0 0 {name=p55 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 80 0 0 {name=p56 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1120 100 0 0 {name=p57 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 120 0 0 {name=p58 sig_type=std_logic lab=SUMN}
