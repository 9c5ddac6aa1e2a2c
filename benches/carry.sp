Dryspan carry bench: fine-array major carry and span against the MSB units
.include ../spice/ds_stimulus.spice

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
xfine vdd 0 vbp vbpc f0 f1 f2 f3 f4 f5 finep finen ds_fine_array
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
