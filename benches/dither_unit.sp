Dryspan dither bench: the three group currents of the dither array alone, one mismatch sample

* supply
vdd vdd 0 {vdd}

* bias: a replica of ds_bias's, 16 units and the source-drain resistor, fed the 4 uA of its NMOS sink
xmsrc rs vbp vdd vdd sg13_lv_pmos w=2u l=16u ng=1 m=16
xmcas vbp vbpc rs vdd sg13_lv_pmos w=2u l=4u ng=1 m=16
xrsd vbp vbpc 0 rppd w=0.5u l=120u m=1 b=0
ibias vbpc 0 4u

* summing nodes held at 0.6 V, read as ammeters
vsump sump 0 0.6
vsumn sumn 0 0.6

xdither vdd 0 vbp vbpc d0 d1 d2 sump sumn ds_dither_array

* every group in SUMN for the first microsecond, then D0, D1 and D2 alone, one microsecond each
vd0 d0 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0)
vd1 d1 0 pwl(0 0 2u 0 2.01u {vdd} 3u {vdd} 3.01u 0)
vd2 d2 0 pwl(0 0 3u 0 3.01u {vdd} 4u {vdd} 4.01u 0)

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 4u 0 50n
set wr_singlescale
set wr_vecnames
wrdata dither.dat i(vsump) i(vsumn)
.endc
.end
