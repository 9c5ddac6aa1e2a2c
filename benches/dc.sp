Dryspan DC transfer: output common mode over every MSB code, full scale and the I-to-V bend

.include ../spice/ds_stimulus.spice

xdut VDD 0 EN IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 FINE FINE
+ FINE FINE FINE FINE DITHER DITHER DITHER OUTP OUTN ds_stimulus

* supply and reference
vdd VDD 0 {vdd}
ven en_source 0 pwl(0 0 1u 0 1.005u {vdd})
ren en_source EN 1k
iref 0 IREF 1u
riref IREF 0 1g
vrange RANGE 0 {upper*vdd}

* Four slow staircases of the MSB code, 0 to 64, one for each end of the fine and dither codes.
* A DC sweep stalled in gmin stepping on the upper range, so the codes step in a transient.
* The first code 0 lasts 80 us from EN, each later code 0 30 us after the jump back,
* every other code 5 us: a one-unit step settles to microvolts in that time.
* CODE and SWEEP carry the schedule to the measurement, which reads each code's last sample.
vt0 T0_drive 0 pwl( 0 {0*vdd} 8e-05 {0*vdd} 8.0005e-05 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00043 {0*vdd} 0.000430005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00078 {0*vdd}
+ 0.000780005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00113 {0*vdd} 0.001130005 {1*vdd})
vt1 T1_drive 0 pwl( 0 {0*vdd} 8.5e-05 {0*vdd} 8.5005e-05 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.000435 {0*vdd} 0.000435005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000785 {0*vdd}
+ 0.000785005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001135 {0*vdd} 0.001135005 {1*vdd})
vt2 T2_drive 0 pwl( 0 {0*vdd} 9e-05 {0*vdd} 9.0005e-05 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00044 {0*vdd} 0.000440005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00079 {0*vdd}
+ 0.000790005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00114 {0*vdd} 0.001140005 {1*vdd})
vt3 T3_drive 0 pwl( 0 {0*vdd} 9.5e-05 {0*vdd} 9.5005e-05 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.000445 {0*vdd} 0.000445005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000795 {0*vdd}
+ 0.000795005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001145 {0*vdd} 0.001145005 {1*vdd})
vt4 T4_drive 0 pwl( 0 {0*vdd} 0.0001 {0*vdd} 0.000100005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00045 {0*vdd} 0.000450005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.0008 {0*vdd}
+ 0.000800005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00115 {0*vdd} 0.001150005 {1*vdd})
vt5 T5_drive 0 pwl( 0 {0*vdd} 0.000105 {0*vdd} 0.000105005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.000455 {0*vdd} 0.000455005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000805 {0*vdd}
+ 0.000805005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001155 {0*vdd} 0.001155005 {1*vdd})
vt6 T6_drive 0 pwl( 0 {0*vdd} 0.00011 {0*vdd} 0.000110005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00046 {0*vdd} 0.000460005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00081 {0*vdd}
+ 0.000810005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00116 {0*vdd} 0.001160005 {1*vdd})
vt7 T7_drive 0 pwl( 0 {0*vdd} 0.000115 {0*vdd} 0.000115005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.000465 {0*vdd} 0.000465005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000815 {0*vdd}
+ 0.000815005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001165 {0*vdd} 0.001165005 {1*vdd})
vt8 T8_drive 0 pwl( 0 {0*vdd} 0.00012 {0*vdd} 0.000120005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00047 {0*vdd} 0.000470005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00082 {0*vdd}
+ 0.000820005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00117 {0*vdd} 0.001170005 {1*vdd})
vt9 T9_drive 0 pwl( 0 {0*vdd} 0.000125 {0*vdd} 0.000125005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.000475 {0*vdd} 0.000475005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000825 {0*vdd}
+ 0.000825005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001175 {0*vdd} 0.001175005 {1*vdd})
vt10 T10_drive 0 pwl( 0 {0*vdd} 0.00013 {0*vdd} 0.000130005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00048 {0*vdd} 0.000480005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00083 {0*vdd}
+ 0.000830005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00118 {0*vdd} 0.001180005 {1*vdd})
vt11 T11_drive 0 pwl( 0 {0*vdd} 0.000135 {0*vdd} 0.000135005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000485 {0*vdd} 0.000485005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000835
+ {0*vdd} 0.000835005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001185 {0*vdd} 0.001185005
+ {1*vdd})
vt12 T12_drive 0 pwl( 0 {0*vdd} 0.00014 {0*vdd} 0.000140005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00049 {0*vdd} 0.000490005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00084 {0*vdd}
+ 0.000840005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00119 {0*vdd} 0.001190005 {1*vdd})
vt13 T13_drive 0 pwl( 0 {0*vdd} 0.000145 {0*vdd} 0.000145005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000495 {0*vdd} 0.000495005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000845
+ {0*vdd} 0.000845005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001195 {0*vdd} 0.001195005
+ {1*vdd})
vt14 T14_drive 0 pwl( 0 {0*vdd} 0.00015 {0*vdd} 0.000150005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.0005 {0*vdd} 0.000500005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00085 {0*vdd}
+ 0.000850005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.0012 {0*vdd} 0.001200005 {1*vdd})
vt15 T15_drive 0 pwl( 0 {0*vdd} 0.000155 {0*vdd} 0.000155005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000505 {0*vdd} 0.000505005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000855
+ {0*vdd} 0.000855005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001205 {0*vdd} 0.001205005
+ {1*vdd})
vt16 T16_drive 0 pwl( 0 {0*vdd} 0.00016 {0*vdd} 0.000160005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00051 {0*vdd} 0.000510005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00086 {0*vdd}
+ 0.000860005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00121 {0*vdd} 0.001210005 {1*vdd})
vt17 T17_drive 0 pwl( 0 {0*vdd} 0.000165 {0*vdd} 0.000165005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000515 {0*vdd} 0.000515005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000865
+ {0*vdd} 0.000865005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001215 {0*vdd} 0.001215005
+ {1*vdd})
vt18 T18_drive 0 pwl( 0 {0*vdd} 0.00017 {0*vdd} 0.000170005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00052 {0*vdd} 0.000520005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00087 {0*vdd}
+ 0.000870005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00122 {0*vdd} 0.001220005 {1*vdd})
vt19 T19_drive 0 pwl( 0 {0*vdd} 0.000175 {0*vdd} 0.000175005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000525 {0*vdd} 0.000525005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000875
+ {0*vdd} 0.000875005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001225 {0*vdd} 0.001225005
+ {1*vdd})
vt20 T20_drive 0 pwl( 0 {0*vdd} 0.00018 {0*vdd} 0.000180005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00053 {0*vdd} 0.000530005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00088 {0*vdd}
+ 0.000880005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00123 {0*vdd} 0.001230005 {1*vdd})
vt21 T21_drive 0 pwl( 0 {0*vdd} 0.000185 {0*vdd} 0.000185005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000535 {0*vdd} 0.000535005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000885
+ {0*vdd} 0.000885005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001235 {0*vdd} 0.001235005
+ {1*vdd})
vt22 T22_drive 0 pwl( 0 {0*vdd} 0.00019 {0*vdd} 0.000190005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00054 {0*vdd} 0.000540005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00089 {0*vdd}
+ 0.000890005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00124 {0*vdd} 0.001240005 {1*vdd})
vt23 T23_drive 0 pwl( 0 {0*vdd} 0.000195 {0*vdd} 0.000195005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000545 {0*vdd} 0.000545005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000895
+ {0*vdd} 0.000895005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001245 {0*vdd} 0.001245005
+ {1*vdd})
vt24 T24_drive 0 pwl( 0 {0*vdd} 0.0002 {0*vdd} 0.000200005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00055 {0*vdd} 0.000550005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.0009 {0*vdd}
+ 0.000900005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00125 {0*vdd} 0.001250005 {1*vdd})
vt25 T25_drive 0 pwl( 0 {0*vdd} 0.000205 {0*vdd} 0.000205005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000555 {0*vdd} 0.000555005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000905
+ {0*vdd} 0.000905005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001255 {0*vdd} 0.001255005
+ {1*vdd})
vt26 T26_drive 0 pwl( 0 {0*vdd} 0.00021 {0*vdd} 0.000210005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00056 {0*vdd} 0.000560005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00091 {0*vdd}
+ 0.000910005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00126 {0*vdd} 0.001260005 {1*vdd})
vt27 T27_drive 0 pwl( 0 {0*vdd} 0.000215 {0*vdd} 0.000215005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000565 {0*vdd} 0.000565005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000915
+ {0*vdd} 0.000915005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001265 {0*vdd} 0.001265005
+ {1*vdd})
vt28 T28_drive 0 pwl( 0 {0*vdd} 0.00022 {0*vdd} 0.000220005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00057 {0*vdd} 0.000570005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00092 {0*vdd}
+ 0.000920005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00127 {0*vdd} 0.001270005 {1*vdd})
vt29 T29_drive 0 pwl( 0 {0*vdd} 0.000225 {0*vdd} 0.000225005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000575 {0*vdd} 0.000575005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000925
+ {0*vdd} 0.000925005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001275 {0*vdd} 0.001275005
+ {1*vdd})
vt30 T30_drive 0 pwl( 0 {0*vdd} 0.00023 {0*vdd} 0.000230005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00058 {0*vdd} 0.000580005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00093 {0*vdd}
+ 0.000930005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00128 {0*vdd} 0.001280005 {1*vdd})
vt31 T31_drive 0 pwl( 0 {0*vdd} 0.000235 {0*vdd} 0.000235005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000585 {0*vdd} 0.000585005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000935
+ {0*vdd} 0.000935005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001285 {0*vdd} 0.001285005
+ {1*vdd})
vt32 T32_drive 0 pwl( 0 {0*vdd} 0.00024 {0*vdd} 0.000240005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00059 {0*vdd} 0.000590005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00094 {0*vdd}
+ 0.000940005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00129 {0*vdd} 0.001290005 {1*vdd})
vt33 T33_drive 0 pwl( 0 {0*vdd} 0.000245 {0*vdd} 0.000245005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000595 {0*vdd} 0.000595005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000945
+ {0*vdd} 0.000945005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001295 {0*vdd} 0.001295005
+ {1*vdd})
vt34 T34_drive 0 pwl( 0 {0*vdd} 0.00025 {0*vdd} 0.000250005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.0006 {0*vdd} 0.000600005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00095 {0*vdd}
+ 0.000950005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.0013 {0*vdd} 0.001300005 {1*vdd})
vt35 T35_drive 0 pwl( 0 {0*vdd} 0.000255 {0*vdd} 0.000255005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000605 {0*vdd} 0.000605005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000955
+ {0*vdd} 0.000955005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001305 {0*vdd} 0.001305005
+ {1*vdd})
vt36 T36_drive 0 pwl( 0 {0*vdd} 0.00026 {0*vdd} 0.000260005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00061 {0*vdd} 0.000610005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00096 {0*vdd}
+ 0.000960005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00131 {0*vdd} 0.001310005 {1*vdd})
vt37 T37_drive 0 pwl( 0 {0*vdd} 0.000265 {0*vdd} 0.000265005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000615 {0*vdd} 0.000615005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000965
+ {0*vdd} 0.000965005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001315 {0*vdd} 0.001315005
+ {1*vdd})
vt38 T38_drive 0 pwl( 0 {0*vdd} 0.00027 {0*vdd} 0.000270005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00062 {0*vdd} 0.000620005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00097 {0*vdd}
+ 0.000970005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00132 {0*vdd} 0.001320005 {1*vdd})
vt39 T39_drive 0 pwl( 0 {0*vdd} 0.000275 {0*vdd} 0.000275005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000625 {0*vdd} 0.000625005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000975
+ {0*vdd} 0.000975005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001325 {0*vdd} 0.001325005
+ {1*vdd})
vt40 T40_drive 0 pwl( 0 {0*vdd} 0.00028 {0*vdd} 0.000280005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00063 {0*vdd} 0.000630005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00098 {0*vdd}
+ 0.000980005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00133 {0*vdd} 0.001330005 {1*vdd})
vt41 T41_drive 0 pwl( 0 {0*vdd} 0.000285 {0*vdd} 0.000285005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000635 {0*vdd} 0.000635005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000985
+ {0*vdd} 0.000985005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001335 {0*vdd} 0.001335005
+ {1*vdd})
vt42 T42_drive 0 pwl( 0 {0*vdd} 0.00029 {0*vdd} 0.000290005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00064 {0*vdd} 0.000640005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00099 {0*vdd}
+ 0.000990005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00134 {0*vdd} 0.001340005 {1*vdd})
vt43 T43_drive 0 pwl( 0 {0*vdd} 0.000295 {0*vdd} 0.000295005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000645 {0*vdd} 0.000645005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.000995
+ {0*vdd} 0.000995005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001345 {0*vdd} 0.001345005
+ {1*vdd})
vt44 T44_drive 0 pwl( 0 {0*vdd} 0.0003 {0*vdd} 0.000300005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00065 {0*vdd} 0.000650005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.001 {0*vdd}
+ 0.001000005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00135 {0*vdd} 0.001350005 {1*vdd})
vt45 T45_drive 0 pwl( 0 {0*vdd} 0.000305 {0*vdd} 0.000305005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000655 {0*vdd} 0.000655005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.001005
+ {0*vdd} 0.001005005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001355 {0*vdd} 0.001355005
+ {1*vdd})
vt46 T46_drive 0 pwl( 0 {0*vdd} 0.00031 {0*vdd} 0.000310005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00066 {0*vdd} 0.000660005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00101 {0*vdd}
+ 0.001010005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00136 {0*vdd} 0.001360005 {1*vdd})
vt47 T47_drive 0 pwl( 0 {0*vdd} 0.000315 {0*vdd} 0.000315005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000665 {0*vdd} 0.000665005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.001015
+ {0*vdd} 0.001015005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001365 {0*vdd} 0.001365005
+ {1*vdd})
vt48 T48_drive 0 pwl( 0 {0*vdd} 0.00032 {0*vdd} 0.000320005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00067 {0*vdd} 0.000670005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00102 {0*vdd}
+ 0.001020005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00137 {0*vdd} 0.001370005 {1*vdd})
vt49 T49_drive 0 pwl( 0 {0*vdd} 0.000325 {0*vdd} 0.000325005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000675 {0*vdd} 0.000675005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.001025
+ {0*vdd} 0.001025005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001375 {0*vdd} 0.001375005
+ {1*vdd})
vt50 T50_drive 0 pwl( 0 {0*vdd} 0.00033 {0*vdd} 0.000330005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00068 {0*vdd} 0.000680005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00103 {0*vdd}
+ 0.001030005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00138 {0*vdd} 0.001380005 {1*vdd})
vt51 T51_drive 0 pwl( 0 {0*vdd} 0.000335 {0*vdd} 0.000335005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000685 {0*vdd} 0.000685005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.001035
+ {0*vdd} 0.001035005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001385 {0*vdd} 0.001385005
+ {1*vdd})
vt52 T52_drive 0 pwl( 0 {0*vdd} 0.00034 {0*vdd} 0.000340005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00069 {0*vdd} 0.000690005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00104 {0*vdd}
+ 0.001040005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00139 {0*vdd} 0.001390005 {1*vdd})
vt53 T53_drive 0 pwl( 0 {0*vdd} 0.000345 {0*vdd} 0.000345005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000695 {0*vdd} 0.000695005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.001045
+ {0*vdd} 0.001045005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001395 {0*vdd} 0.001395005
+ {1*vdd})
vt54 T54_drive 0 pwl( 0 {0*vdd} 0.00035 {0*vdd} 0.000350005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.0007 {0*vdd} 0.000700005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00105 {0*vdd}
+ 0.001050005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.0014 {0*vdd} 0.001400005 {1*vdd})
vt55 T55_drive 0 pwl( 0 {0*vdd} 0.000355 {0*vdd} 0.000355005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000705 {0*vdd} 0.000705005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.001055
+ {0*vdd} 0.001055005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001405 {0*vdd} 0.001405005
+ {1*vdd})
vt56 T56_drive 0 pwl( 0 {0*vdd} 0.00036 {0*vdd} 0.000360005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00071 {0*vdd} 0.000710005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00106 {0*vdd}
+ 0.001060005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00141 {0*vdd} 0.001410005 {1*vdd})
vt57 T57_drive 0 pwl( 0 {0*vdd} 0.000365 {0*vdd} 0.000365005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000715 {0*vdd} 0.000715005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.001065
+ {0*vdd} 0.001065005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001415 {0*vdd} 0.001415005
+ {1*vdd})
vt58 T58_drive 0 pwl( 0 {0*vdd} 0.00037 {0*vdd} 0.000370005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00072 {0*vdd} 0.000720005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00107 {0*vdd}
+ 0.001070005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00142 {0*vdd} 0.001420005 {1*vdd})
vt59 T59_drive 0 pwl( 0 {0*vdd} 0.000375 {0*vdd} 0.000375005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000725 {0*vdd} 0.000725005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.001075
+ {0*vdd} 0.001075005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001425 {0*vdd} 0.001425005
+ {1*vdd})
vt60 T60_drive 0 pwl( 0 {0*vdd} 0.00038 {0*vdd} 0.000380005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00073 {0*vdd} 0.000730005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00108 {0*vdd}
+ 0.001080005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00143 {0*vdd} 0.001430005 {1*vdd})
vt61 T61_drive 0 pwl( 0 {0*vdd} 0.000385 {0*vdd} 0.000385005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000735 {0*vdd} 0.000735005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.001085
+ {0*vdd} 0.001085005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001435 {0*vdd} 0.001435005
+ {1*vdd})
vt62 T62_drive 0 pwl( 0 {0*vdd} 0.00039 {0*vdd} 0.000390005 {1*vdd} 0.0004 {1*vdd} 0.000400005 {0*vdd}
+ 0.00074 {0*vdd} 0.000740005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.00109 {0*vdd}
+ 0.001090005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.00144 {0*vdd} 0.001440005 {1*vdd})
vt63 T63_drive 0 pwl( 0 {0*vdd} 0.000395 {0*vdd} 0.000395005 {1*vdd} 0.0004 {1*vdd} 0.000400005
+ {0*vdd} 0.000745 {0*vdd} 0.000745005 {1*vdd} 0.00075 {1*vdd} 0.000750005 {0*vdd} 0.001095
+ {0*vdd} 0.001095005 {1*vdd} 0.0011 {1*vdd} 0.001100005 {0*vdd} 0.001445 {0*vdd} 0.001445005
+ {1*vdd})
vfine FINE_drive 0 pwl( 0 {0*vdd} 0.00075 {0*vdd} 0.000750005 {1*vdd})
vdither DITHER_drive 0 pwl( 0 {0*vdd} 0.0004 {0*vdd} 0.000400005 {1*vdd} 0.00075 {1*vdd} 0.000750005
+ {0*vdd} 0.0011 {0*vdd} 0.001100005 {1*vdd})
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
rfine FINE_drive FINE 2k
rdither DITHER_drive DITHER 2k
vcode CODE 0 pwl( 0 0 8e-05 0 8.0005e-05 1 8.5e-05 1 8.5005e-05 2 9e-05 2 9.0005e-05 3 9.5e-05 3
+ 9.5005e-05 4 0.0001 4 0.000100005 5 0.000105 5 0.000105005 6 0.00011 6 0.000110005 7 0.000115
+ 7 0.000115005 8 0.00012 8 0.000120005 9 0.000125 9 0.000125005 10 0.00013 10 0.000130005 11
+ 0.000135 11 0.000135005 12 0.00014 12 0.000140005 13 0.000145 13 0.000145005 14 0.00015 14
+ 0.000150005 15 0.000155 15 0.000155005 16 0.00016 16 0.000160005 17 0.000165 17 0.000165005 18
+ 0.00017 18 0.000170005 19 0.000175 19 0.000175005 20 0.00018 20 0.000180005 21 0.000185 21
+ 0.000185005 22 0.00019 22 0.000190005 23 0.000195 23 0.000195005 24 0.0002 24 0.000200005 25
+ 0.000205 25 0.000205005 26 0.00021 26 0.000210005 27 0.000215 27 0.000215005 28 0.00022 28
+ 0.000220005 29 0.000225 29 0.000225005 30 0.00023 30 0.000230005 31 0.000235 31 0.000235005 32
+ 0.00024 32 0.000240005 33 0.000245 33 0.000245005 34 0.00025 34 0.000250005 35 0.000255 35
+ 0.000255005 36 0.00026 36 0.000260005 37 0.000265 37 0.000265005 38 0.00027 38 0.000270005 39
+ 0.000275 39 0.000275005 40 0.00028 40 0.000280005 41 0.000285 41 0.000285005 42 0.00029 42
+ 0.000290005 43 0.000295 43 0.000295005 44 0.0003 44 0.000300005 45 0.000305 45 0.000305005 46
+ 0.00031 46 0.000310005 47 0.000315 47 0.000315005 48 0.00032 48 0.000320005 49 0.000325 49
+ 0.000325005 50 0.00033 50 0.000330005 51 0.000335 51 0.000335005 52 0.00034 52 0.000340005 53
+ 0.000345 53 0.000345005 54 0.00035 54 0.000350005 55 0.000355 55 0.000355005 56 0.00036 56
+ 0.000360005 57 0.000365 57 0.000365005 58 0.00037 58 0.000370005 59 0.000375 59 0.000375005 60
+ 0.00038 60 0.000380005 61 0.000385 61 0.000385005 62 0.00039 62 0.000390005 63 0.000395 63
+ 0.000395005 64 0.0004 64 0.000400005 0 0.00043 0 0.000430005 1 0.000435 1 0.000435005 2
+ 0.00044 2 0.000440005 3 0.000445 3 0.000445005 4 0.00045 4 0.000450005 5 0.000455 5
+ 0.000455005 6 0.00046 6 0.000460005 7 0.000465 7 0.000465005 8 0.00047 8 0.000470005 9
+ 0.000475 9 0.000475005 10 0.00048 10 0.000480005 11 0.000485 11 0.000485005 12 0.00049 12
+ 0.000490005 13 0.000495 13 0.000495005 14 0.0005 14 0.000500005 15 0.000505 15 0.000505005 16
+ 0.00051 16 0.000510005 17 0.000515 17 0.000515005 18 0.00052 18 0.000520005 19 0.000525 19
+ 0.000525005 20 0.00053 20 0.000530005 21 0.000535 21 0.000535005 22 0.00054 22 0.000540005 23
+ 0.000545 23 0.000545005 24 0.00055 24 0.000550005 25 0.000555 25 0.000555005 26 0.00056 26
+ 0.000560005 27 0.000565 27 0.000565005 28 0.00057 28 0.000570005 29 0.000575 29 0.000575005 30
+ 0.00058 30 0.000580005 31 0.000585 31 0.000585005 32 0.00059 32 0.000590005 33 0.000595 33
+ 0.000595005 34 0.0006 34 0.000600005 35 0.000605 35 0.000605005 36 0.00061 36 0.000610005 37
+ 0.000615 37 0.000615005 38 0.00062 38 0.000620005 39 0.000625 39 0.000625005 40 0.00063 40
+ 0.000630005 41 0.000635 41 0.000635005 42 0.00064 42 0.000640005 43 0.000645 43 0.000645005 44
+ 0.00065 44 0.000650005 45 0.000655 45 0.000655005 46 0.00066 46 0.000660005 47 0.000665 47
+ 0.000665005 48 0.00067 48 0.000670005 49 0.000675 49 0.000675005 50 0.00068 50 0.000680005 51
+ 0.000685 51 0.000685005 52 0.00069 52 0.000690005 53 0.000695 53 0.000695005 54 0.0007 54
+ 0.000700005 55 0.000705 55 0.000705005 56 0.00071 56 0.000710005 57 0.000715 57 0.000715005 58
+ 0.00072 58 0.000720005 59 0.000725 59 0.000725005 60 0.00073 60 0.000730005 61 0.000735 61
+ 0.000735005 62 0.00074 62 0.000740005 63 0.000745 63 0.000745005 64 0.00075 64 0.000750005 0
+ 0.00078 0 0.000780005 1 0.000785 1 0.000785005 2 0.00079 2 0.000790005 3 0.000795 3
+ 0.000795005 4 0.0008 4 0.000800005 5 0.000805 5 0.000805005 6 0.00081 6 0.000810005 7 0.000815
+ 7 0.000815005 8 0.00082 8 0.000820005 9 0.000825 9 0.000825005 10 0.00083 10 0.000830005 11
+ 0.000835 11 0.000835005 12 0.00084 12 0.000840005 13 0.000845 13 0.000845005 14 0.00085 14
+ 0.000850005 15 0.000855 15 0.000855005 16 0.00086 16 0.000860005 17 0.000865 17 0.000865005 18
+ 0.00087 18 0.000870005 19 0.000875 19 0.000875005 20 0.00088 20 0.000880005 21 0.000885 21
+ 0.000885005 22 0.00089 22 0.000890005 23 0.000895 23 0.000895005 24 0.0009 24 0.000900005 25
+ 0.000905 25 0.000905005 26 0.00091 26 0.000910005 27 0.000915 27 0.000915005 28 0.00092 28
+ 0.000920005 29 0.000925 29 0.000925005 30 0.00093 30 0.000930005 31 0.000935 31 0.000935005 32
+ 0.00094 32 0.000940005 33 0.000945 33 0.000945005 34 0.00095 34 0.000950005 35 0.000955 35
+ 0.000955005 36 0.00096 36 0.000960005 37 0.000965 37 0.000965005 38 0.00097 38 0.000970005 39
+ 0.000975 39 0.000975005 40 0.00098 40 0.000980005 41 0.000985 41 0.000985005 42 0.00099 42
+ 0.000990005 43 0.000995 43 0.000995005 44 0.001 44 0.001000005 45 0.001005 45 0.001005005 46
+ 0.00101 46 0.001010005 47 0.001015 47 0.001015005 48 0.00102 48 0.001020005 49 0.001025 49
+ 0.001025005 50 0.00103 50 0.001030005 51 0.001035 51 0.001035005 52 0.00104 52 0.001040005 53
+ 0.001045 53 0.001045005 54 0.00105 54 0.001050005 55 0.001055 55 0.001055005 56 0.00106 56
+ 0.001060005 57 0.001065 57 0.001065005 58 0.00107 58 0.001070005 59 0.001075 59 0.001075005 60
+ 0.00108 60 0.001080005 61 0.001085 61 0.001085005 62 0.00109 62 0.001090005 63 0.001095 63
+ 0.001095005 64 0.0011 64 0.001100005 0 0.00113 0 0.001130005 1 0.001135 1 0.001135005 2
+ 0.00114 2 0.001140005 3 0.001145 3 0.001145005 4 0.00115 4 0.001150005 5 0.001155 5
+ 0.001155005 6 0.00116 6 0.001160005 7 0.001165 7 0.001165005 8 0.00117 8 0.001170005 9
+ 0.001175 9 0.001175005 10 0.00118 10 0.001180005 11 0.001185 11 0.001185005 12 0.00119 12
+ 0.001190005 13 0.001195 13 0.001195005 14 0.0012 14 0.001200005 15 0.001205 15 0.001205005 16
+ 0.00121 16 0.001210005 17 0.001215 17 0.001215005 18 0.00122 18 0.001220005 19 0.001225 19
+ 0.001225005 20 0.00123 20 0.001230005 21 0.001235 21 0.001235005 22 0.00124 22 0.001240005 23
+ 0.001245 23 0.001245005 24 0.00125 24 0.001250005 25 0.001255 25 0.001255005 26 0.00126 26
+ 0.001260005 27 0.001265 27 0.001265005 28 0.00127 28 0.001270005 29 0.001275 29 0.001275005 30
+ 0.00128 30 0.001280005 31 0.001285 31 0.001285005 32 0.00129 32 0.001290005 33 0.001295 33
+ 0.001295005 34 0.0013 34 0.001300005 35 0.001305 35 0.001305005 36 0.00131 36 0.001310005 37
+ 0.001315 37 0.001315005 38 0.00132 38 0.001320005 39 0.001325 39 0.001325005 40 0.00133 40
+ 0.001330005 41 0.001335 41 0.001335005 42 0.00134 42 0.001340005 43 0.001345 43 0.001345005 44
+ 0.00135 44 0.001350005 45 0.001355 45 0.001355005 46 0.00136 46 0.001360005 47 0.001365 47
+ 0.001365005 48 0.00137 48 0.001370005 49 0.001375 49 0.001375005 50 0.00138 50 0.001380005 51
+ 0.001385 51 0.001385005 52 0.00139 52 0.001390005 53 0.001395 53 0.001395005 54 0.0014 54
+ 0.001400005 55 0.001405 55 0.001405005 56 0.00141 56 0.001410005 57 0.001415 57 0.001415005 58
+ 0.00142 58 0.001420005 59 0.001425 59 0.001425005 60 0.00143 60 0.001430005 61 0.001435 61
+ 0.001435005 62 0.00144 62 0.001440005 63 0.001445 63 0.001445005 64)
vsweep SWEEP 0 pwl( 0 0 0.0004 0 0.000400005 1 0.00075 1 0.000750005 2 0.0011 2 0.001100005 3)

* ADC input load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.control
save v(outp) v(outn) v(code) v(sweep)
tran 0.2u 0.00145 0 1u
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(sweep) v(code) v(outp) v(outn)
.endc
.end
