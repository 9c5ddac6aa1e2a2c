Dryspan array unit bench: the 64 unit currents of the array alone, one mismatch sample

* supply
vdd vdd 0 {vdd}

* bias: a replica of ds_bias's, 8 units and the source-drain resistor, fed the 2 uA of its NMOS sink
xmsrc rs vbp vdd vdd sg13_lv_pmos w=2u l=16u ng=1 m=8
xmcas vbp vbpc rs vdd sg13_lv_pmos w=2u l=4u ng=1 m=8
xrsd vbp vbpc 0 rppd w=0.5u l=240u m=1 b=0
ibias vbpc 0 2u

* summing nodes held at 0.6 V, read as ammeters
vsump sump 0 0.6
vsumn sumn 0 0.6

xmsb vdd 0 vbp vbpc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ sump sumn ds_msb_array

* one unit into SUMP per microsecond, after a first slot with every unit in SUMN
vt0 t0 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0)
vt1 t1 0 pwl(0 0 2u 0 2.01u {vdd} 3u {vdd} 3.01u 0)
vt2 t2 0 pwl(0 0 3u 0 3.01u {vdd} 4u {vdd} 4.01u 0)
vt3 t3 0 pwl(0 0 4u 0 4.01u {vdd} 5u {vdd} 5.01u 0)
vt4 t4 0 pwl(0 0 5u 0 5.01u {vdd} 6u {vdd} 6.01u 0)
vt5 t5 0 pwl(0 0 6u 0 6.01u {vdd} 7u {vdd} 7.01u 0)
vt6 t6 0 pwl(0 0 7u 0 7.01u {vdd} 8u {vdd} 8.01u 0)
vt7 t7 0 pwl(0 0 8u 0 8.01u {vdd} 9u {vdd} 9.01u 0)
vt8 t8 0 pwl(0 0 9u 0 9.01u {vdd} 10u {vdd} 10.01u 0)
vt9 t9 0 pwl(0 0 10u 0 10.01u {vdd} 11u {vdd} 11.01u 0)
vt10 t10 0 pwl(0 0 11u 0 11.01u {vdd} 12u {vdd} 12.01u 0)
vt11 t11 0 pwl(0 0 12u 0 12.01u {vdd} 13u {vdd} 13.01u 0)
vt12 t12 0 pwl(0 0 13u 0 13.01u {vdd} 14u {vdd} 14.01u 0)
vt13 t13 0 pwl(0 0 14u 0 14.01u {vdd} 15u {vdd} 15.01u 0)
vt14 t14 0 pwl(0 0 15u 0 15.01u {vdd} 16u {vdd} 16.01u 0)
vt15 t15 0 pwl(0 0 16u 0 16.01u {vdd} 17u {vdd} 17.01u 0)
vt16 t16 0 pwl(0 0 17u 0 17.01u {vdd} 18u {vdd} 18.01u 0)
vt17 t17 0 pwl(0 0 18u 0 18.01u {vdd} 19u {vdd} 19.01u 0)
vt18 t18 0 pwl(0 0 19u 0 19.01u {vdd} 20u {vdd} 20.01u 0)
vt19 t19 0 pwl(0 0 20u 0 20.01u {vdd} 21u {vdd} 21.01u 0)
vt20 t20 0 pwl(0 0 21u 0 21.01u {vdd} 22u {vdd} 22.01u 0)
vt21 t21 0 pwl(0 0 22u 0 22.01u {vdd} 23u {vdd} 23.01u 0)
vt22 t22 0 pwl(0 0 23u 0 23.01u {vdd} 24u {vdd} 24.01u 0)
vt23 t23 0 pwl(0 0 24u 0 24.01u {vdd} 25u {vdd} 25.01u 0)
vt24 t24 0 pwl(0 0 25u 0 25.01u {vdd} 26u {vdd} 26.01u 0)
vt25 t25 0 pwl(0 0 26u 0 26.01u {vdd} 27u {vdd} 27.01u 0)
vt26 t26 0 pwl(0 0 27u 0 27.01u {vdd} 28u {vdd} 28.01u 0)
vt27 t27 0 pwl(0 0 28u 0 28.01u {vdd} 29u {vdd} 29.01u 0)
vt28 t28 0 pwl(0 0 29u 0 29.01u {vdd} 30u {vdd} 30.01u 0)
vt29 t29 0 pwl(0 0 30u 0 30.01u {vdd} 31u {vdd} 31.01u 0)
vt30 t30 0 pwl(0 0 31u 0 31.01u {vdd} 32u {vdd} 32.01u 0)
vt31 t31 0 pwl(0 0 32u 0 32.01u {vdd} 33u {vdd} 33.01u 0)
vt32 t32 0 pwl(0 0 33u 0 33.01u {vdd} 34u {vdd} 34.01u 0)
vt33 t33 0 pwl(0 0 34u 0 34.01u {vdd} 35u {vdd} 35.01u 0)
vt34 t34 0 pwl(0 0 35u 0 35.01u {vdd} 36u {vdd} 36.01u 0)
vt35 t35 0 pwl(0 0 36u 0 36.01u {vdd} 37u {vdd} 37.01u 0)
vt36 t36 0 pwl(0 0 37u 0 37.01u {vdd} 38u {vdd} 38.01u 0)
vt37 t37 0 pwl(0 0 38u 0 38.01u {vdd} 39u {vdd} 39.01u 0)
vt38 t38 0 pwl(0 0 39u 0 39.01u {vdd} 40u {vdd} 40.01u 0)
vt39 t39 0 pwl(0 0 40u 0 40.01u {vdd} 41u {vdd} 41.01u 0)
vt40 t40 0 pwl(0 0 41u 0 41.01u {vdd} 42u {vdd} 42.01u 0)
vt41 t41 0 pwl(0 0 42u 0 42.01u {vdd} 43u {vdd} 43.01u 0)
vt42 t42 0 pwl(0 0 43u 0 43.01u {vdd} 44u {vdd} 44.01u 0)
vt43 t43 0 pwl(0 0 44u 0 44.01u {vdd} 45u {vdd} 45.01u 0)
vt44 t44 0 pwl(0 0 45u 0 45.01u {vdd} 46u {vdd} 46.01u 0)
vt45 t45 0 pwl(0 0 46u 0 46.01u {vdd} 47u {vdd} 47.01u 0)
vt46 t46 0 pwl(0 0 47u 0 47.01u {vdd} 48u {vdd} 48.01u 0)
vt47 t47 0 pwl(0 0 48u 0 48.01u {vdd} 49u {vdd} 49.01u 0)
vt48 t48 0 pwl(0 0 49u 0 49.01u {vdd} 50u {vdd} 50.01u 0)
vt49 t49 0 pwl(0 0 50u 0 50.01u {vdd} 51u {vdd} 51.01u 0)
vt50 t50 0 pwl(0 0 51u 0 51.01u {vdd} 52u {vdd} 52.01u 0)
vt51 t51 0 pwl(0 0 52u 0 52.01u {vdd} 53u {vdd} 53.01u 0)
vt52 t52 0 pwl(0 0 53u 0 53.01u {vdd} 54u {vdd} 54.01u 0)
vt53 t53 0 pwl(0 0 54u 0 54.01u {vdd} 55u {vdd} 55.01u 0)
vt54 t54 0 pwl(0 0 55u 0 55.01u {vdd} 56u {vdd} 56.01u 0)
vt55 t55 0 pwl(0 0 56u 0 56.01u {vdd} 57u {vdd} 57.01u 0)
vt56 t56 0 pwl(0 0 57u 0 57.01u {vdd} 58u {vdd} 58.01u 0)
vt57 t57 0 pwl(0 0 58u 0 58.01u {vdd} 59u {vdd} 59.01u 0)
vt58 t58 0 pwl(0 0 59u 0 59.01u {vdd} 60u {vdd} 60.01u 0)
vt59 t59 0 pwl(0 0 60u 0 60.01u {vdd} 61u {vdd} 61.01u 0)
vt60 t60 0 pwl(0 0 61u 0 61.01u {vdd} 62u {vdd} 62.01u 0)
vt61 t61 0 pwl(0 0 62u 0 62.01u {vdd} 63u {vdd} 63.01u 0)
vt62 t62 0 pwl(0 0 63u 0 63.01u {vdd} 64u {vdd} 64.01u 0)
vt63 t63 0 pwl(0 0 64u 0 64.01u {vdd} 65u {vdd} 65.01u 0)

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 65u
set wr_singlescale
set wr_vecnames
wrdata unit.dat i(vsump) i(vsumn)
.endc
.end
