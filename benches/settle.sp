Dryspan transimpedance stage, settling after a 32-unit step
* Thermometer code 16 to 48 at 30 us and back at 60 us, each window 30 us long so that
* the final value is read well after the 20 us limit.

.include ../spice/ds_stimulus.spice
.include fine_static.sp

* supplies and controls
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vrange RANGE 0 {upper*vdd}
iref 0 IREF 1u
vfs FS 0 {0.35*(1+upper)}

* codes: units 16 to 47 switch together, 3 ns edges through 1 kOhm
vstep STEP 0 pwl(0 0 30u 0 30.003u {vdd} 60u {vdd} 60.003u 0)
vt0 T0 0 {vdd}
vt1 T1 0 {vdd}
vt2 T2 0 {vdd}
vt3 T3 0 {vdd}
vt4 T4 0 {vdd}
vt5 T5 0 {vdd}
vt6 T6 0 {vdd}
vt7 T7 0 {vdd}
vt8 T8 0 {vdd}
vt9 T9 0 {vdd}
vt10 T10 0 {vdd}
vt11 T11 0 {vdd}
vt12 T12 0 {vdd}
vt13 T13 0 {vdd}
vt14 T14 0 {vdd}
vt15 T15 0 {vdd}
rt16 STEP T16 1k
rt17 STEP T17 1k
rt18 STEP T18 1k
rt19 STEP T19 1k
rt20 STEP T20 1k
rt21 STEP T21 1k
rt22 STEP T22 1k
rt23 STEP T23 1k
rt24 STEP T24 1k
rt25 STEP T25 1k
rt26 STEP T26 1k
rt27 STEP T27 1k
rt28 STEP T28 1k
rt29 STEP T29 1k
rt30 STEP T30 1k
rt31 STEP T31 1k
rt32 STEP T32 1k
rt33 STEP T33 1k
rt34 STEP T34 1k
rt35 STEP T35 1k
rt36 STEP T36 1k
rt37 STEP T37 1k
rt38 STEP T38 1k
rt39 STEP T39 1k
rt40 STEP T40 1k
rt41 STEP T41 1k
rt42 STEP T42 1k
rt43 STEP T43 1k
rt44 STEP T44 1k
rt45 STEP T45 1k
rt46 STEP T46 1k
rt47 STEP T47 1k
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
vf0 F0 0 0
vf1 F1 0 0
vf2 F2 0 0
vf3 F3 0 0
vf4 F4 0 {vdd}
vf5 F5 0 0
vd0 D0 0 0
vd1 D1 0 0
vd2 D2 0 0

* stimulus and ADC load
xstim VDD 0 EN IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44
+ T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 E0 E1 E2 E3 E4 E5 E6
+ E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18 E19 E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31
+ E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43 E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55
+ E56 E57 E58 E59 E60 E61 E62 E63 D0 D1 D2 OUTP OUTN READY ds_stimulus
xstatic F0 F1 F2 F3 F4 F5 0 E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18 E19
+ E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31 E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43
+ E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59 E60 E61 E62 E63 fine_static
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* start the operating point near the common mode
.nodeset v(OUTP)=0.6 v(OUTN)=0.6 v(xstim.SUMP)=0.6 v(xstim.SUMN)=0.6
.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(t16) v(fs)
tran 20n 90u
let vout = v(outp) - v(outn)
wrdata settle.dat vout v(t16) v(fs)
.endc
.end
