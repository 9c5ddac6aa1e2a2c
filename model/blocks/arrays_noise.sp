Dryspan model blocks: differential current noise of the arrays at the top of the ADC span
.include $header
.include $netlist

* supply and reference, IREF with a finite source resistance; IREF is the noise input
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 iref dc 1u ac 1
rref iref 0 1g
viota iota 0 0.9
vivcm ivcm 0 0.7

* summing nodes held at 0.6 V, and I(SUMP) - I(SUMN) as a voltage for the noise output
vsump sump 0 0.6
vsumn sumn 0 0.6
vsinkp sinkp 0 0.6
vsinkn sinkn 0 0.6
hdifference difference 0 poly(2) vsump vsumn 0 1 -1

xbias vdd 0 en iref vbp vbpc iota ivcm sinkp sinkn ds_bias
xmsb vdd 0 vbp vbpc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 sump sumn ds_msb_array
xfine vdd 0 vbp vbpc f0 f1 f2 f3 f4 f5 sump sumn ds_fine_array
xdither vdd 0 vbp vbpc d0 d1 d2 sump sumn ds_dither_array

* The bias noise reaches I(SUMP) - I(SUMN) in proportion to the units that are out of balance, so
* the code is the top of the ADC span (56 units, dither 3, fine 16), where it is largest.
.include code.spice

.options method=gear reltol=1e-4
.control
set num_threads=1
noise v(difference) iref dec $per_decade $low $high
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata arrays_noise.dat onoise_spectrum
.endc
.end
