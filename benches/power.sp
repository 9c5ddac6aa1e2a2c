Dryspan power: supply power averaged over two pairs of search steps at 50 kHz

.include ../spice/ds_stimulus.spice

xdut VDD 0 EN IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 F0 F1 F2
+ F3 F4 F5 D0 D1 D2 OUTP OUTN ds_stimulus

* supply and reference
vdd VDD 0 {vdd}
iref 0 IREF 1u
riref IREF 0 1g
ven en_source 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_source EN 1k
vrange RANGE 0 {vdd}

* controls: parked at mid-scale (32 units, fine 16, dither 4) as the controller holds them,
* then from 60 us two pairs of quick-mode search steps, 40 us each: six MSB trials
* at fine code 16, then six fine trials, under configurations 0 and 2; 5 ns edges
vt0 T0_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt1 T1_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt2 T2_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt3 T3_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt4 T4_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt5 T5_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt6 T6_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt7 T7_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt8 T8_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt9 T9_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt10 T10_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt11 T11_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt12 T12_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt13 T13_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt14 T14_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt15 T15_drive 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt16 T16_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd})
vt17 T17_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd})
vt18 T18_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd})
vt19 T19_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd})
vt20 T20_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd}
+ 0.00018 {1*vdd} 0.000180005 {0*vdd} 0.00022 {0*vdd} 0.000220005 {1*vdd})
vt21 T21_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd}
+ 0.00018 {1*vdd} 0.000180005 {0*vdd} 0.00022 {0*vdd} 0.000220005 {1*vdd} 0.00026 {1*vdd}
+ 0.000260005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt22 T22_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd}
+ 0.00018 {1*vdd} 0.000180005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt23 T23_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd}
+ 0.00018 {1*vdd} 0.000180005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt24 T24_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt25 T25_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt26 T26_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt27 T27_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt28 T28_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt29 T29_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt30 T30_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt31 T31_drive 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt32 T32_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd})
vt33 T33_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd})
vt34 T34_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd})
vt35 T35_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd})
vt36 T36_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd} 0.00066 {1*vdd} 0.000660005 {0*vdd} 0.0007 {0*vdd}
+ 0.000700005 {1*vdd})
vt37 T37_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd} 0.00066 {1*vdd} 0.000660005 {0*vdd} 0.0007 {0*vdd}
+ 0.000700005 {1*vdd} 0.00074 {1*vdd} 0.000740005 {0*vdd})
vt38 T38_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd} 0.00066 {1*vdd} 0.000660005 {0*vdd})
vt39 T39_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd} 0.00066 {1*vdd} 0.000660005 {0*vdd})
vt40 T40_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt41 T41_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt42 T42_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt43 T43_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt44 T44_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt45 T45_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt46 T46_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt47 T47_drive 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt48 T48_drive 0 pwl( 0 {0*vdd})
vt49 T49_drive 0 pwl( 0 {0*vdd})
vt50 T50_drive 0 pwl( 0 {0*vdd})
vt51 T51_drive 0 pwl( 0 {0*vdd})
vt52 T52_drive 0 pwl( 0 {0*vdd})
vt53 T53_drive 0 pwl( 0 {0*vdd})
vt54 T54_drive 0 pwl( 0 {0*vdd})
vt55 T55_drive 0 pwl( 0 {0*vdd})
vt56 T56_drive 0 pwl( 0 {0*vdd})
vt57 T57_drive 0 pwl( 0 {0*vdd})
vt58 T58_drive 0 pwl( 0 {0*vdd})
vt59 T59_drive 0 pwl( 0 {0*vdd})
vt60 T60_drive 0 pwl( 0 {0*vdd})
vt61 T61_drive 0 pwl( 0 {0*vdd})
vt62 T62_drive 0 pwl( 0 {0*vdd})
vt63 T63_drive 0 pwl( 0 {0*vdd})
vf0 F0_drive 0 pwl( 0 {0*vdd} 0.0005 {0*vdd} 0.000500005 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd}
+ 0.00098 {0*vdd} 0.000980005 {1*vdd})
vf1 F1_drive 0 pwl( 0 {0*vdd} 0.00046 {0*vdd} 0.000460005 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd}
+ 0.00094 {0*vdd} 0.000940005 {1*vdd})
vf2 F2_drive 0 pwl( 0 {0*vdd} 0.00042 {0*vdd} 0.000420005 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd}
+ 0.0009 {0*vdd} 0.000900005 {1*vdd})
vf3 F3_drive 0 pwl( 0 {0*vdd} 0.00038 {0*vdd} 0.000380005 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd}
+ 0.00086 {0*vdd} 0.000860005 {1*vdd})
vf4 F4_drive 0 pwl( 0 {1*vdd} 0.0003 {1*vdd} 0.000300005 {0*vdd} 0.00034 {0*vdd} 0.000340005 {1*vdd}
+ 0.00078 {1*vdd} 0.000780005 {0*vdd} 0.00082 {0*vdd} 0.000820005 {1*vdd})
vf5 F5_drive 0 pwl( 0 {0*vdd} 0.0003 {0*vdd} 0.000300005 {1*vdd} 0.00034 {1*vdd} 0.000340005 {0*vdd}
+ 0.00078 {0*vdd} 0.000780005 {1*vdd} 0.00082 {1*vdd} 0.000820005 {0*vdd})
vd0 D0_drive 0 pwl( 0 {0*vdd})
vd1 D1_drive 0 pwl( 0 {0*vdd})
vd2 D2_drive 0 pwl( 0 {1*vdd} 6e-05 {1*vdd} 6.0005e-05 {0*vdd})

* the controller's output drivers: 2 kOhm
rt0 T0_drive T0 2k
rt1 T1_drive T1 2k
rt2 T2_drive T2 2k
rt3 T3_drive T3 2k
rt4 T4_drive T4 2k
rt5 T5_drive T5 2k
rt6 T6_drive T6 2k
rt7 T7_drive T7 2k
rt8 T8_drive T8 2k
rt9 T9_drive T9 2k
rt10 T10_drive T10 2k
rt11 T11_drive T11 2k
rt12 T12_drive T12 2k
rt13 T13_drive T13 2k
rt14 T14_drive T14 2k
rt15 T15_drive T15 2k
rt16 T16_drive T16 2k
rt17 T17_drive T17 2k
rt18 T18_drive T18 2k
rt19 T19_drive T19 2k
rt20 T20_drive T20 2k
rt21 T21_drive T21 2k
rt22 T22_drive T22 2k
rt23 T23_drive T23 2k
rt24 T24_drive T24 2k
rt25 T25_drive T25 2k
rt26 T26_drive T26 2k
rt27 T27_drive T27 2k
rt28 T28_drive T28 2k
rt29 T29_drive T29 2k
rt30 T30_drive T30 2k
rt31 T31_drive T31 2k
rt32 T32_drive T32 2k
rt33 T33_drive T33 2k
rt34 T34_drive T34 2k
rt35 T35_drive T35 2k
rt36 T36_drive T36 2k
rt37 T37_drive T37 2k
rt38 T38_drive T38 2k
rt39 T39_drive T39 2k
rt40 T40_drive T40 2k
rt41 T41_drive T41 2k
rt42 T42_drive T42 2k
rt43 T43_drive T43 2k
rt44 T44_drive T44 2k
rt45 T45_drive T45 2k
rt46 T46_drive T46 2k
rt47 T47_drive T47 2k
rt48 T48_drive T48 2k
rt49 T49_drive T49 2k
rt50 T50_drive T50 2k
rt51 T51_drive T51 2k
rt52 T52_drive T52 2k
rt53 T53_drive T53 2k
rt54 T54_drive T54 2k
rt55 T55_drive T55 2k
rt56 T56_drive T56 2k
rt57 T57_drive T57 2k
rt58 T58_drive T58 2k
rt59 T59_drive T59 2k
rt60 T60_drive T60 2k
rt61 T61_drive T61 2k
rt62 T62_drive T62 2k
rt63 T63_drive T63 2k
rf0 F0_drive F0 2k
rf1 F1_drive F1 2k
rf2 F2_drive F2 2k
rf3 F3_drive F3 2k
rf4 F4_drive F4 2k
rf5 F5_drive F5 2k
rd0 D0_drive D0 2k
rd1 D1_drive D1 2k
rd2 D2_drive D2 2k

* ADC input load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.control
save i(vdd) v(vdd)
tran 0.5u 0.00102 0 2u
meas tran supply_a avg i(vdd) from=6e-05 to=0.00102
let p_uw = -supply_a * 1e6 * v(vdd)[0]
print p_uw
.endc
.end
