Dryspan power: supply power averaged over two pairs of search steps at 50 kHz

.include ../spice/ds_stimulus.spice

xdut VDD 0 EN IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 F0 F1 F2
+ F3 F4 F5 0 0 0 OUTP OUTN ds_stimulus

* supply and reference
vdd VDD 0 {vdd}
iref 0 IREF 1u
riref IREF 0 1g
ven EN 0 pwl(0 0 5u 0 5.005u {vdd})
vrange RANGE 0 {vdd}

* search steps from 100 us: six MSB trials at fine code 16, then six fine trials, 40 us each,
* under configurations 0 and 2; the controls start low and switch with 5 ns edges
vt0 T0 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt1 T1 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt2 T2 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt3 T3 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt4 T4 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt5 T5 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt6 T6 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt7 T7 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt8 T8 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt9 T9 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt10 T10 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt11 T11 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt12 T12 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt13 T13 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt14 T14 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt15 T15 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd})
vt16 T16 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00018 {0*vdd} 0.000180005 {1*vdd})
vt17 T17 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00018 {0*vdd} 0.000180005 {1*vdd})
vt18 T18 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00018 {0*vdd} 0.000180005 {1*vdd})
vt19 T19 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00018 {0*vdd} 0.000180005 {1*vdd})
vt20 T20 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00018 {0*vdd} 0.000180005 {1*vdd} 0.00022 {1*vdd} 0.000220005 {0*vdd} 0.00026 {0*vdd}
+ 0.000260005 {1*vdd})
vt21 T21 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00018 {0*vdd} 0.000180005 {1*vdd} 0.00022 {1*vdd} 0.000220005 {0*vdd} 0.00026 {0*vdd}
+ 0.000260005 {1*vdd} 0.0003 {1*vdd} 0.000300005 {0*vdd} 0.00058 {0*vdd} 0.000580005 {1*vdd})
vt22 T22 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00018 {0*vdd} 0.000180005 {1*vdd} 0.00022 {1*vdd} 0.000220005 {0*vdd} 0.00058 {0*vdd}
+ 0.000580005 {1*vdd})
vt23 T23 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00018 {0*vdd} 0.000180005 {1*vdd} 0.00022 {1*vdd} 0.000220005 {0*vdd} 0.00058 {0*vdd}
+ 0.000580005 {1*vdd})
vt24 T24 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00058 {0*vdd} 0.000580005 {1*vdd})
vt25 T25 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00058 {0*vdd} 0.000580005 {1*vdd})
vt26 T26 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00058 {0*vdd} 0.000580005 {1*vdd})
vt27 T27 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00058 {0*vdd} 0.000580005 {1*vdd})
vt28 T28 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00058 {0*vdd} 0.000580005 {1*vdd})
vt29 T29 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00058 {0*vdd} 0.000580005 {1*vdd})
vt30 T30 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00058 {0*vdd} 0.000580005 {1*vdd})
vt31 T31 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00014 {1*vdd} 0.000140005 {0*vdd}
+ 0.00058 {0*vdd} 0.000580005 {1*vdd})
vt32 T32 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd}
+ 0.00066 {0*vdd} 0.000660005 {1*vdd})
vt33 T33 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd}
+ 0.00066 {0*vdd} 0.000660005 {1*vdd})
vt34 T34 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd}
+ 0.00066 {0*vdd} 0.000660005 {1*vdd})
vt35 T35 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd}
+ 0.00066 {0*vdd} 0.000660005 {1*vdd})
vt36 T36 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd}
+ 0.00066 {0*vdd} 0.000660005 {1*vdd} 0.0007 {1*vdd} 0.000700005 {0*vdd} 0.00074 {0*vdd}
+ 0.000740005 {1*vdd})
vt37 T37 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd}
+ 0.00066 {0*vdd} 0.000660005 {1*vdd} 0.0007 {1*vdd} 0.000700005 {0*vdd} 0.00074 {0*vdd}
+ 0.000740005 {1*vdd} 0.00078 {1*vdd} 0.000780005 {0*vdd})
vt38 T38 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd}
+ 0.00066 {0*vdd} 0.000660005 {1*vdd} 0.0007 {1*vdd} 0.000700005 {0*vdd})
vt39 T39 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd}
+ 0.00066 {0*vdd} 0.000660005 {1*vdd} 0.0007 {1*vdd} 0.000700005 {0*vdd})
vt40 T40 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd})
vt41 T41 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd})
vt42 T42 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd})
vt43 T43 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd})
vt44 T44 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd})
vt45 T45 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd})
vt46 T46 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd})
vt47 T47 0 pwl( 0 0 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00062 {1*vdd} 0.000620005 {0*vdd})
vt48 T48 0 0
vt49 T49 0 0
vt50 T50 0 0
vt51 T51 0 0
vt52 T52 0 0
vt53 T53 0 0
vt54 T54 0 0
vt55 T55 0 0
vt56 T56 0 0
vt57 T57 0 0
vt58 T58 0 0
vt59 T59 0 0
vt60 T60 0 0
vt61 T61 0 0
vt62 T62 0 0
vt63 T63 0 0
vf0 F0 0 pwl( 0 0 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd}
+ 0.00102 {0*vdd} 0.001020005 {1*vdd})
vf1 F1 0 pwl( 0 0 0.0005 {0*vdd} 0.000500005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd} 0.00098
+ {0*vdd} 0.000980005 {1*vdd})
vf2 F2 0 pwl( 0 0 0.00046 {0*vdd} 0.000460005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd}
+ 0.00094 {0*vdd} 0.000940005 {1*vdd})
vf3 F3 0 pwl( 0 0 0.00042 {0*vdd} 0.000420005 {1*vdd} 0.00058 {1*vdd} 0.000580005 {0*vdd} 0.0009
+ {0*vdd} 0.000900005 {1*vdd})
vf4 F4 0 pwl( 0 0 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.00034 {1*vdd} 0.000340005 {0*vdd} 0.00038
+ {0*vdd} 0.000380005 {1*vdd} 0.00082 {1*vdd} 0.000820005 {0*vdd} 0.00086 {0*vdd} 0.000860005
+ {1*vdd})
vf5 F5 0 pwl( 0 0 0.00034 {0*vdd} 0.000340005 {1*vdd} 0.00038 {1*vdd} 0.000380005 {0*vdd}
+ 0.00082 {0*vdd} 0.000820005 {1*vdd} 0.00086 {1*vdd} 0.000860005 {0*vdd})

* ADC input load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.options method=gear reltol=1e-4
.control
save i(vdd) v(vdd)
tran 0.2u 0.00106 0 1u
meas tran supply_a avg i(vdd) from=0.0001 to=0.00106
let p_uw = -supply_a * 1e6 * v(vdd)[0]
print p_uw
.endc
.end
