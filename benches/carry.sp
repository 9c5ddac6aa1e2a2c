Dryspan carry bench: fine-array major carry and span against the MSB units
.include ../spice/ds_stimulus.spice
.include fine_static.sp

* supply and reference, IREF with a finite source resistance
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 iref 1u
rref iref 0 1g
viota iota 0 0.9
vivcm ivcm 0 0.7

* every summing node at 0.6 V, one ammeter per array and side
vfinep finep 0 0.6
vfinen finen 0 0.6
vmsbp msbp 0 0.6
vmsbn msbn 0 0.6
vsinkp sinkp 0 0.6
vsinkn sinkn 0 0.6

xbias vdd 0 en iref vbp vbpc iota ivcm sinkp sinkn ready ds_bias
xmsb vdd 0 vbp vbpc tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow
+ msbp msbn ds_msb_array
xfine vdd 0 vbp vbpc e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21
+ e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43 e44 e45
+ e46 e47 e48 e49 e50 e51 e52 e53 e54 e55 e56 e57 e58 e59 e60 e61 e62 e63 finep finen ds_fine_array
xstatic f0 f1 f2 f3 f4 f5 0 e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19
+ e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43
+ e44 e45 e46 e47 e48 e49 e50 e51 e52 e53 e54 e55 e56 e57 e58 e59 e60 e61 e62 e63 fine_static
vtlow tlow 0 0

* fine codes 0, 31, 32 and 63, one microsecond each
vf0 f0 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0 3u 0 3.01u {vdd})
vf1 f1 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0 3u 0 3.01u {vdd})
vf2 f2 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0 3u 0 3.01u {vdd})
vf3 f3 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0 3u 0 3.01u {vdd})
vf4 f4 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0 3u 0 3.01u {vdd})
vf5 f5 0 pwl(0 0 1u 0 1.01u 0 2u 0 2.01u {vdd} 3u {vdd} 3.01u {vdd})

.options method=gear reltol=1e-4
.control
tran 10n 4u
set wr_singlescale
set wr_vecnames
wrdata carry.dat i(vfinep) i(vfinen) i(vmsbp) i(vmsbn)
.endc
.end
