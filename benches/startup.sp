Dryspan bias start-up: EN rising until VBP, VBPC, VCM and the output common mode settle

.include ../spice/ds_stimulus.spice
.include fine_static.sp

xdut VDD 0 EN IREF RANGE
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15
+ E16 E17 E18 E19 E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31
+ E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43 E44 E45 E46 E47
+ E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59 E60 E61 E62 E63
+ 0 0 VDD OUTP OUTN READY ds_stimulus
xstatic 0 0 0 0 0 VDD 0 E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18 E19 E20
+ E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31 E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43 E44
+ E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59 E60 E61 E62 E63 fine_static

* supply and reference
vdd VDD 0 {vdd}
iref 0 IREF 1u
riref IREF 0 1g

* enable: 5 ns edge at 5 us through 1 kOhm; with full_start = 1, EN is high from time zero at
* full supply, so the run starts from the operating point with everything enabled, where the
* bandgap's start-up once held VCM at 0.27 V at slow (doc/failures/vcm-stray-state.md)
.param full_start = 0
ven en_source 0 pwl(0 {full_start*vdd} 5u {full_start*vdd} 5.005u {vdd})
ren en_source EN 1k
vrange RANGE 0 {vdd}

* ADC input load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.options method=gear reltol=1e-4
.control
save v(en) v(xdut.vbp) v(xdut.vbpc) v(xdut.vcm) v(outp) v(outn)
tran 0.2u 100u 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(en) v(xdut.vbp) v(xdut.vbpc) v(xdut.vcm) v(outp) v(outn)
.endc
.end
