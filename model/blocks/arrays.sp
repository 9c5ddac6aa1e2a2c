Dryspan model blocks: array currents, one element at a time, summing nodes at 0.6 V
.include $header
.include $netlist

* supply and reference, IREF with a finite source resistance
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 iref 1u
rref iref 0 1g
viota iota 0 0.9
vivcm ivcm 0 0.7

* one ammeter per array and side, every one at 0.6 V
vmsbp msbp 0 0.6
vmsbn msbn 0 0.6
vfinep finep 0 0.6
vfinen finen 0 0.6
vditherp ditherp 0 0.6
vdithern dithern 0 0.6
vsinkp sinkp 0 0.6
vsinkn sinkn 0 0.6

xbias vdd 0 en iref vbp vbpc iota ivcm sinkp sinkn ready ds_bias
xmsb vdd 0 vbp vbpc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 msbp msbn ds_msb_array
xfine vdd 0 vbp vbpc e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21
+ e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43 e44 e45
+ e46 e47 e48 e49 e50 e51 e52 e53 e54 e55 e56 e57 e58 e59 e60 e61 e62 e63 finep finen ds_fine_array
xdither vdd 0 vbp vbpc d0 d1 d2 ditherp dithern ds_dither_array

* Each point of the sweep of SELECT sets one control high, after a first point with every control
* low. A DC sweep starts each point from the last, so it runs far faster than a transient.
vselect select 0 0
.include controls.spice

.options method=gear reltol=1e-4
.control
set num_threads=1
* A point whose gmin and source stepping fail falls back on a transient from zero, which must
* outlast the bias start-up: ngspice's default left one point in five samples at slow 20% low.
optran 1 1 1 100n 100u 0
dc vselect 0 $last 1
set wr_singlescale
set wr_vecnames
wrdata arrays.dat i(vmsbp) i(vmsbn) i(vfinep) i(vfinen) i(vditherp) i(vdithern)
.endc
.end
