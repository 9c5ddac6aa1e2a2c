Dryspan supply ramp: VDD from 0 with EN tied to VDD, bias settling and the controller's idle wait

.include ../spice/ds_stimulus.spice
.include ../spice/dryspan.spice

xdut VDD 0 IREF CLK EN RANGE QUICK K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 ADC0 ADC1 ADC2 ADC3 ADC4 ADC5
+ ADC6 ADC7 ADC8 ADC9 OUTP OUTN SUM0 SUM1 SUM2 SUM3 SUM4 SUM5 SUM6 SUM7 SUM8 SUM9 SUM10 SUM11
+ SUM12 SUM13 SUM14 SUM15 SUM16 SUM17 DONE CLIP dryspan

* supply: 0 to the corner's VDD in 10 us
vdd VDD 0 pwl(0 0 10u {vdd})
iref 0 IREF 1u
riref IREF 0 1g

* EN tied to VDD through the pad's 1 kOhm and 1 pF, so the power-on reset alone clears the
* controller
ren VDD EN 1k
cen EN 0 1p

* clock at 50 kHz with 5 ns edges, upper range, quick mode, k = 512
vclk CLK 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
vrange RANGE 0 {vdd}
vquick QUICK 0 {vdd}
vk0 K0 0 0
vk1 K1 0 0
vk2 K2 0 0
vk3 K3 0 0
vk4 K4 0 0
vk5 K5 0 0
vk6 K6 0 0
vk7 K7 0 0
vk8 K8 0 0
vk9 K9 0 {vdd}

* ADC code held at 300
vadc0 ADC0 0 0
vadc1 ADC1 0 0
vadc2 ADC2 0 {vdd}
vadc3 ADC3 0 {vdd}
vadc4 ADC4 0 0
vadc5 ADC5 0 {vdd}
vadc6 ADC6 0 0
vadc7 ADC7 0 0
vadc8 ADC8 0 {vdd}
vadc9 ADC9 0 0

* ADC input load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* Node shunt as in the function bench, which stalled without it while the bandgap started
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(vdd) v(clk) v(xdut.ready) v(xdut.xstimulus.vbp) v(xdut.xstimulus.vbpc) v(xdut.xstimulus.vcm) v(outp) v(outn) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.t16) v(xdut.t17) v(xdut.t18) v(xdut.t19) v(xdut.t20) v(xdut.t21) v(xdut.t22) v(xdut.t23) v(xdut.t24) v(xdut.t25) v(xdut.t26) v(xdut.t27) v(xdut.t28) v(xdut.t29) v(xdut.t30) v(xdut.t31) v(xdut.t32) v(xdut.t33) v(xdut.t34) v(xdut.t35) v(xdut.t36) v(xdut.t37) v(xdut.t38) v(xdut.t39) v(xdut.t40) v(xdut.t41) v(xdut.t42) v(xdut.t43) v(xdut.t44) v(xdut.t45) v(xdut.t46) v(xdut.t47) v(xdut.t48) v(xdut.t49) v(xdut.t50) v(xdut.t51) v(xdut.t52) v(xdut.t53) v(xdut.t54) v(xdut.t55) v(xdut.t56) v(xdut.t57) v(xdut.t58) v(xdut.t59) v(xdut.t60) v(xdut.t61) v(xdut.t62) v(xdut.t63) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4) v(xdut.e5) v(xdut.e6) v(xdut.e7) v(xdut.e8) v(xdut.e9) v(xdut.e10) v(xdut.e11) v(xdut.e12) v(xdut.e13) v(xdut.e14) v(xdut.e15) v(xdut.e16) v(xdut.e17) v(xdut.e18) v(xdut.e19) v(xdut.e20) v(xdut.e21) v(xdut.e22) v(xdut.e23) v(xdut.e24) v(xdut.e25) v(xdut.e26) v(xdut.e27) v(xdut.e28) v(xdut.e29) v(xdut.e30) v(xdut.e31) v(xdut.e32) v(xdut.e33) v(xdut.e34) v(xdut.e35) v(xdut.e36) v(xdut.e37) v(xdut.e38) v(xdut.e39) v(xdut.e40) v(xdut.e41) v(xdut.e42) v(xdut.e43) v(xdut.e44) v(xdut.e45) v(xdut.e46) v(xdut.e47) v(xdut.e48) v(xdut.e49) v(xdut.e50) v(xdut.e51) v(xdut.e52) v(xdut.e53) v(xdut.e54) v(xdut.e55) v(xdut.e56) v(xdut.e57) v(xdut.e58) v(xdut.e59) v(xdut.e60) v(xdut.e61) v(xdut.e62) v(xdut.e63) v(xdut.d0) v(xdut.d1) v(xdut.d2)
tran 0.2u 200u 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vdd) v(clk) v(xdut.ready) v(xdut.xstimulus.vbp) v(xdut.xstimulus.vbpc) v(xdut.xstimulus.vcm) v(outp) v(outn) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.t16) v(xdut.t17) v(xdut.t18) v(xdut.t19) v(xdut.t20) v(xdut.t21) v(xdut.t22) v(xdut.t23) v(xdut.t24) v(xdut.t25) v(xdut.t26) v(xdut.t27) v(xdut.t28) v(xdut.t29) v(xdut.t30) v(xdut.t31) v(xdut.t32) v(xdut.t33) v(xdut.t34) v(xdut.t35) v(xdut.t36) v(xdut.t37) v(xdut.t38) v(xdut.t39) v(xdut.t40) v(xdut.t41) v(xdut.t42) v(xdut.t43) v(xdut.t44) v(xdut.t45) v(xdut.t46) v(xdut.t47) v(xdut.t48) v(xdut.t49) v(xdut.t50) v(xdut.t51) v(xdut.t52) v(xdut.t53) v(xdut.t54) v(xdut.t55) v(xdut.t56) v(xdut.t57) v(xdut.t58) v(xdut.t59) v(xdut.t60) v(xdut.t61) v(xdut.t62) v(xdut.t63) v(xdut.e0) v(xdut.e1) v(xdut.e2) v(xdut.e3) v(xdut.e4) v(xdut.e5) v(xdut.e6) v(xdut.e7) v(xdut.e8) v(xdut.e9) v(xdut.e10) v(xdut.e11) v(xdut.e12) v(xdut.e13) v(xdut.e14) v(xdut.e15) v(xdut.e16) v(xdut.e17) v(xdut.e18) v(xdut.e19) v(xdut.e20) v(xdut.e21) v(xdut.e22) v(xdut.e23) v(xdut.e24) v(xdut.e25) v(xdut.e26) v(xdut.e27) v(xdut.e28) v(xdut.e29) v(xdut.e30) v(xdut.e31) v(xdut.e32) v(xdut.e33) v(xdut.e34) v(xdut.e35) v(xdut.e36) v(xdut.e37) v(xdut.e38) v(xdut.e39) v(xdut.e40) v(xdut.e41) v(xdut.e42) v(xdut.e43) v(xdut.e44) v(xdut.e45) v(xdut.e46) v(xdut.e47) v(xdut.e48) v(xdut.e49) v(xdut.e50) v(xdut.e51) v(xdut.e52) v(xdut.e53) v(xdut.e54) v(xdut.e55) v(xdut.e56) v(xdut.e57) v(xdut.e58) v(xdut.e59) v(xdut.e60) v(xdut.e61) v(xdut.e62) v(xdut.e63) v(xdut.d0) v(xdut.d1) v(xdut.d2)
rusage everything
.endc
.end
