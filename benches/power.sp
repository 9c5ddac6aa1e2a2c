Dryspan power: supply power averaged over two pairs of search steps at 50 kHz

.include ../spice/ds_stimulus.spice
.include fine_static.sp

xdut VDD 0 EN IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44
+ T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 E0 E1 E2 E3 E4 E5 E6
+ E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18 E19 E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31
+ E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43 E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55
+ E56 E57 E58 E59 E60 E61 E62 E63 D0 D1 D2 OUTP OUTN READY ds_stimulus
xstatic F0 F1 F2 F3 F4 F5 0 E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18 E19
+ E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31 E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43
+ E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59 E60 E61 E62 E63 fine_static

* supply and reference
vdd VDD 0 {vdd}
iref 0 IREF 1u
riref IREF 0 1g
* EN is high from the start, as in the dc bench. With EN rising at 5 us the transient stopped
* with 'timestep too small' in the bandgap's start-up at tt, and with a node shunt added it
* stopped at 3.5 us with EN still low (doc/failures/bench-startup-stall.md).
ven en_source 0 {vdd}
ren en_source EN 1k
vrange RANGE 0 {vdd}

* controls: parked at mid-scale (32 units, fine 16, dither 4) as the controller holds them,
* then from 60 us two pairs of quick-mode search steps, 40 us each: six MSB trials
* at fine code 16, then six fine trials, under configurations 0 and 2; 5 ns edges
* (sources, drivers and .tran from tools/dsmeas/stairs.py)
.include ../build/bench/power_codes.spice

* ADC input load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.control
save i(vdd) v(vdd)
run
meas tran supply_a avg i(vdd) from=6e-05
let p_uw = -supply_a * 1e6 * v(vdd)[0]
print p_uw
.endc
.end
