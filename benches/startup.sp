Dryspan bias start-up: EN rising until VBP, VBPC, VCM and the output common mode settle

.include ../spice/ds_stimulus.spice

xdut VDD 0 EN IREF RANGE
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 VDD 0 0 VDD OUTP OUTN READY ds_stimulus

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
