Dryspan unit bench: the 64 unit currents of one mismatch sample
.include ../spice/ds_stimulus.spice

* supply and reference, IREF with a finite source resistance
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 iref 1u
rref iref 0 1g
viota iota 0 0.9
vivcm ivcm 0 0.7

* summing nodes held at 0.6 V, read as ammeters
vsump sump 0 0.6
vsumn sumn 0 0.6
vsinkp sinkp 0 0.6
vsinkn sinkn 0 0.6

xbias vdd 0 en iref vbp vbpc iota ivcm sinkp sinkn ready ds_bias
xmsb vdd 0 vbp vbpc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ sump sumn ds_msb_array

* one unit into SUMP per microsecond, after a first slot with every unit in SUMN
.include ../build/bench/unit_codes.spice

.options method=gear reltol=1e-4
.control
* largest step 50 ns, 20 points a slot: tt sample 1 read a sigma of 0.42628% against 0.42625%
* with the default 10 ns step, in 83 s of analysis against 127 s (doc/failures/bench-run-time.md)
tran 10n 65u 0 50n
set wr_singlescale
set wr_vecnames
wrdata unit.dat i(vsump) i(vsumn)
.endc
.end
