Dryspan fine element bench: the 64 element currents of the fine array alone, one mismatch sample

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

xfine vdd 0 vbp vbpc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 sump sumn ds_fine_array

* one element into SUMP per microsecond, after a first slot with every element in SUMN
.include ../build/bench/unit_codes.spice

* An element carries 7.8 nA, so the current tolerance is lowered to keep the solver's error
* well under the 0.01% that the element sigma needs.
.options method=gear reltol=1e-4 abstol=1e-15
.control
set num_threads=1
tran 10n 65u 0 50n
set wr_singlescale
set wr_vecnames
wrdata unit.dat i(vsump) i(vsumn)
.endc
.end
