Dryspan transimpedance stage, differential and common-mode loop gain
* The blocks are joined as in the stimulus netlist, with the OTA inputs opened for
* Middlebrook's double injection. The CM loop closes inside the OTA, so its gain is
* taken from the closed-loop response of the sense node to the OTA's VCM input,
* T = H / (1 - H), which holds because the error amplifier sees only VCM - VSNS.

* supplies, and controls at mid-scale (32 units, fine 16, dither 4), where the arrays park
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vrange RANGE 0 {upper*vdd}
iref 0 IREF 1u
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
vt16 T16 0 {vdd}
vt17 T17 0 {vdd}
vt18 T18 0 {vdd}
vt19 T19 0 {vdd}
vt20 T20 0 {vdd}
vt21 T21 0 {vdd}
vt22 T22 0 {vdd}
vt23 T23 0 {vdd}
vt24 T24 0 {vdd}
vt25 T25 0 {vdd}
vt26 T26 0 {vdd}
vt27 T27 0 {vdd}
vt28 T28 0 {vdd}
vt29 T29 0 {vdd}
vt30 T30 0 {vdd}
vt31 T31 0 {vdd}
vt32 T32 0 {0}
vt33 T33 0 {0}
vt34 T34 0 {0}
vt35 T35 0 {0}
vt36 T36 0 {0}
vt37 T37 0 {0}
vt38 T38 0 {0}
vt39 T39 0 {0}
vt40 T40 0 {0}
vt41 T41 0 {0}
vt42 T42 0 {0}
vt43 T43 0 {0}
vt44 T44 0 {0}
vt45 T45 0 {0}
vt46 T46 0 {0}
vt47 T47 0 {0}
vt48 T48 0 {0}
vt49 T49 0 {0}
vt50 T50 0 {0}
vt51 T51 0 {0}
vt52 T52 0 {0}
vt53 T53 0 {0}
vt54 T54 0 {0}
vt55 T55 0 {0}
vt56 T56 0 {0}
vt57 T57 0 {0}
vt58 T58 0 {0}
vt59 T59 0 {0}
vt60 T60 0 {0}
vt61 T61 0 {0}
vt62 T62 0 {0}
vt63 T63 0 {0}
vf0 F0 0 0
vf1 F1 0 0
vf2 F2 0 0
vf3 F3 0 0
vf4 F4 0 {vdd}
vf5 F5 0 0
vd0 D0 0 0
vd1 D1 0 0
vd2 D2 0 {vdd}

* references and arrays
.include fine_static.sp
xbias VDD 0 EN IREF VBP VBPC IOTA IVCM SUMP SUMN READY ds_bias
xvcm VDD 0 EN IVCM VCMR ds_vcm
xmsb VDD 0 VBP VBPC T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 SUMP SUMN ds_msb_array
xfine VDD 0 VBP VBPC E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18 E19 E20 E21
+ E22 E23 E24 E25 E26 E27 E28 E29 E30 E31 E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43 E44 E45
+ E46 E47 E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59 E60 E61 E62 E63 SUMP SUMN ds_fine_array
xstatic F0 F1 F2 F3 F4 F5 0 E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18 E19
+ E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31 E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43
+ E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59 E60 E61 E62 E63 fine_static
xdither VDD 0 VBP VBPC D0 D1 D2 SUMP SUMN ds_dither_array

* loop breaks: meter, current injection node, series voltage injection
vmyp BP SUMP 0
vmyn BN SUMN 0
izp 0 BP dc 0 ac 0
izn 0 BN dc 0 ac 0
vzp XP BP dc 0 ac 0
vzn XN BN dc 0 ac 0
vcmi VCM VCMR dc 0 ac 0

* transimpedance stage, output filter and ADC load
xota VDD 0 EN IOTA VCM XP XN DRVP DRVN ds_ota
xfb VDD 0 RANGE SUMP SUMN DRVP DRVN ds_feedback
xfilter 0 DRVP DRVN OUTP OUTN ds_filter
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* bandgap loop: a copy of ds_vcm whose amplifier output VGX is joined to the core gates VG
* through a probe, biased by the 0.5 uA that ds_bias sinks from IVCM, and loaded on VCM by the
* OTA's CMFB gate and its wire (300 fF). It has a supply and an enable of its own, so that the
* rest can be switched off for its AC runs.
.include ../build/netlist/ds_vcm_open.spice
vddopen VDD_OPEN 0 {vdd}
venopen EN_OPEN 0 {vdd}
xvcmopen VDD_OPEN 0 EN_OPEN IVCM_OPEN VCM_OPEN ds_vcm_open
ivcmopen IVCM_OPEN 0 0.5u
cvcmopen VCM_OPEN 0 300f
vprobe xvcmopen.vg xvcmopen.vgx dc 0 ac 0
iinj 0 xvcmopen.vgx dc 0 ac 0

* start the operating point near the common mode
.nodeset v(SUMP)=0.6 v(SUMN)=0.6 v(XP)=0.6 v(XN)=0.6 v(DRVP)=0.6 v(DRVN)=0.6 v(OUTP)=0.6 v(OUTN)=0.6
.options method=gear reltol=1e-4

.control
* Every ac below finds this same point again. It is printed and written out, and compared
* with the end of a short transient from it at the end of this block. The measurement fails
* unless the two agree, the outputs sit together at VCM and the summing nodes together near
* it, as they must at mid-scale.
* At slow, gmin and source stepping fail, and ngspice's fallback transient of 10 us stopped
* with VCM still 2.6 mV high, so the fallback runs for 100 us, four times the start-up at slow.
* Each ac runs it again. At slow on the upper range 300 us gave the same three margins to the
* hundredth of a degree, in about twice the time (doc/failures/bench-run-time.md).
optran 1 1 1 100n 100u 0
op
print v(outp) v(outn) v(sump) v(sumn) v(vcm)
set wr_vecnames
set wr_singlescale
wrdata op.dat v(outp) v(outn) v(sump) v(sumn) v(vcm)
unset wr_vecnames
unset wr_singlescale

* differential voltage injection
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
ac dec 40 10 1g
let tv = -(v(bp) - v(bn)) / (v(xp) - v(xn))

* differential current injection
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 40 10 1g
* i(vzp) runs from the OTA input into BP, so the current into the forward side is -i(vzp)
let ti = -(i(vmyp) - i(vmyn)) / (i(vzp) - i(vzn))
let tdm = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata dm.dat tdm

* common mode through VCM
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vcmi[acmag] = 1
ac dec 40 10 1g
let h = v(xota.vsns) / v(vcm)
let tcm = h / (1 - h)
wrdata cm.dat tcm

* bandgap loop, voltage then current injection at the amplifier output
* The stage's supply and EN are at 0 V for these two runs, so that the operating point is found
* without the fallback transient. At slow the AC runs after the fallback kept part of its last
* steps, and the bandgap's margin moved with RANGE (doc/failures/vcm-margin-range.md).
alter @vcmi[acmag] = 0
let rail = @vdd[dc]
set supply = $&rail
alter vdd dc = 0
alter ven dc = 0
alter @vprobe[acmag] = 1
ac dec 40 10 1g
let tvv = -v(xvcmopen.vgx) / v(xvcmopen.vg)
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
let tvi = -(1 + i(vprobe)) / i(vprobe)
let tvcm = (ac4.tvv * tvi - 1) / (ac4.tvv + tvi + 2)
wrdata vcm.dat tvcm
alter vdd dc = $supply
alter ven dc = $supply

* settled state, after every AC run
tran 0.1u 50u
set wr_vecnames
set wr_singlescale
wrdata settled.dat v(outp) v(outn) v(sump) v(sumn) v(vcm)
.endc
.end
