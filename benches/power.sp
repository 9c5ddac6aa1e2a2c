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
ven EN 0 pwl(0 0 5u 0 5.005u {vdd})
vrange RANGE 0 {vdd}

* controls: parked at mid-scale (32 units, fine 16, dither 4) as the controller holds them,
* then from 60 us two pairs of quick-mode search steps, 40 us each: six MSB trials
* at fine code 16, then six fine trials, under configurations 0 and 2; 5 ns edges
vt0 T0 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt1 T1 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt2 T2 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt3 T3 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt4 T4 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt5 T5 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt6 T6 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt7 T7 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt8 T8 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt9 T9 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt10 T10 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt11 T11 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt12 T12 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt13 T13 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt14 T14 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt15 T15 0 pwl( 0 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd})
vt16 T16 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd})
vt17 T17 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd})
vt18 T18 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd})
vt19 T19 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd})
vt20 T20 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd}
+ 0.00018 {1*vdd} 0.000180005 {0*vdd} 0.00022 {0*vdd} 0.000220005 {1*vdd})
vt21 T21 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd}
+ 0.00018 {1*vdd} 0.000180005 {0*vdd} 0.00022 {0*vdd} 0.000220005 {1*vdd} 0.00026 {1*vdd}
+ 0.000260005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt22 T22 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd}
+ 0.00018 {1*vdd} 0.000180005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt23 T23 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd}
+ 0.00018 {1*vdd} 0.000180005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt24 T24 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt25 T25 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt26 T26 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt27 T27 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt28 T28 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt29 T29 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt30 T30 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt31 T31 0 pwl( 0 {1*vdd} 0.0001 {1*vdd} 0.000100005 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd})
vt32 T32 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd})
vt33 T33 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd})
vt34 T34 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd})
vt35 T35 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd})
vt36 T36 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd} 0.00066 {1*vdd} 0.000660005 {0*vdd} 0.0007 {0*vdd}
+ 0.000700005 {1*vdd})
vt37 T37 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd} 0.00066 {1*vdd} 0.000660005 {0*vdd} 0.0007 {0*vdd}
+ 0.000700005 {1*vdd} 0.00074 {1*vdd} 0.000740005 {0*vdd})
vt38 T38 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd} 0.00066 {1*vdd} 0.000660005 {0*vdd})
vt39 T39 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd} 0.00062 {0*vdd} 0.000620005 {1*vdd} 0.00066 {1*vdd} 0.000660005 {0*vdd})
vt40 T40 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt41 T41 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt42 T42 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt43 T43 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt44 T44 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt45 T45 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt46 T46 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt47 T47 0 pwl( 0 {0*vdd} 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005
+ {0*vdd})
vt48 T48 0 pwl( 0 {0*vdd})
vt49 T49 0 pwl( 0 {0*vdd})
vt50 T50 0 pwl( 0 {0*vdd})
vt51 T51 0 pwl( 0 {0*vdd})
vt52 T52 0 pwl( 0 {0*vdd})
vt53 T53 0 pwl( 0 {0*vdd})
vt54 T54 0 pwl( 0 {0*vdd})
vt55 T55 0 pwl( 0 {0*vdd})
vt56 T56 0 pwl( 0 {0*vdd})
vt57 T57 0 pwl( 0 {0*vdd})
vt58 T58 0 pwl( 0 {0*vdd})
vt59 T59 0 pwl( 0 {0*vdd})
vt60 T60 0 pwl( 0 {0*vdd})
vt61 T61 0 pwl( 0 {0*vdd})
vt62 T62 0 pwl( 0 {0*vdd})
vt63 T63 0 pwl( 0 {0*vdd})
vf0 F0 0 pwl( 0 {0*vdd} 0.0005 {0*vdd} 0.000500005 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd}
+ 0.00098 {0*vdd} 0.000980005 {1*vdd})
vf1 F1 0 pwl( 0 {0*vdd} 0.00046 {0*vdd} 0.000460005 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd}
+ 0.00094 {0*vdd} 0.000940005 {1*vdd})
vf2 F2 0 pwl( 0 {0*vdd} 0.00042 {0*vdd} 0.000420005 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd}
+ 0.0009 {0*vdd} 0.000900005 {1*vdd})
vf3 F3 0 pwl( 0 {0*vdd} 0.00038 {0*vdd} 0.000380005 {1*vdd} 0.00054 {1*vdd} 0.000540005 {0*vdd}
+ 0.00086 {0*vdd} 0.000860005 {1*vdd})
vf4 F4 0 pwl( 0 {1*vdd} 0.0003 {1*vdd} 0.000300005 {0*vdd} 0.00034 {0*vdd} 0.000340005 {1*vdd}
+ 0.00078 {1*vdd} 0.000780005 {0*vdd} 0.00082 {0*vdd} 0.000820005 {1*vdd})
vf5 F5 0 pwl( 0 {0*vdd} 0.0003 {0*vdd} 0.000300005 {1*vdd} 0.00034 {1*vdd} 0.000340005 {0*vdd}
+ 0.00078 {0*vdd} 0.000780005 {1*vdd} 0.00082 {1*vdd} 0.000820005 {0*vdd})
vd0 D0 0 pwl( 0 {0*vdd})
vd1 D1 0 pwl( 0 {0*vdd})
vd2 D2 0 pwl( 0 {1*vdd} 6e-05 {1*vdd} 6.0005e-05 {0*vdd})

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
