Dryspan agree bench, transistor side: the stimulus's differential output at the agree codes
* The agree command fills in the corner's header, the cells and the control staircase.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ds_stimulus.spice

xdut VDD 0 EN IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ F0 F1 F2 F3 F4 F5 D0 D1 D2 OUTP OUTN ds_stimulus

* supply and reference
* EN is high from the start, as in the dc bench, so that no powered-down state stalls the start.
vdd VDD 0 {vdd}
ven en_source 0 {vdd}
ren en_source EN 1k
iref 0 IREF 1u
riref IREF 0 1g

* codes of both ranges behind 2 kOhm, and the SLOT marker for the measurement
.include @CODES@

* ADC input load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(outp) v(outn) v(slot)
run
set wr_singlescale
set wr_vecnames
wrdata agree.dat v(slot) v(outp) v(outn)
.endc
.end
