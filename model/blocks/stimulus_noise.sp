Dryspan model blocks: output noise of the whole stimulus at the top of the ADC span
.include $header
.include $netlist
.include $stimulus
.include $fine_static

xstim vdd 0 en iref range t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 e0 e1 e2 e3 e4 e5 e6
+ e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31
+ e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43 e44 e45 e46 e47 e48 e49 e50 e51 e52 e53 e54 e55
+ e56 e57 e58 e59 e60 e61 e62 e63 d0 d1 d2 outp outn ready ds_stimulus
xstatic f0 f1 f2 f3 f4 f5 0 e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19
+ e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43
+ e44 e45 e46 e47 e48 e49 e50 e51 e52 e53 e54 e55 e56 e57 e58 e59 e60 e61 e62 e63 fine_static

* supply and reference, IREF with a finite source resistance
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 iref dc 1u ac 1
riref iref 0 1g
vrange range 0 {$upper*vdd}

* The bias noise reaches the output in proportion to the units that are out of balance, so the
* code is the top of the ADC span (56 units, dither 3, fine 16), where it is largest.
.include code.spice

* ADC input load
cloadp outp 0 2p
cloadn outn 0 2p

* The operating point fails gmin and source stepping at slow, so it starts from the settled
* end of the transfer deck's staircase, its nodes moved into the stimulus. ngspice's fallback
* transient then runs for 100 us, past the start-up: a 10 us fallback at slow ended with the
* bandgap still starting and both outputs near 0.83 V.
.include $nodeset

* KLU breaks .noise, so this deck keeps the default solver.
.options method=gear reltol=1e-4
.control
set num_threads=1
optran 1 1 1 100n 100u 0
op
set wr_singlescale
set wr_vecnames
wrdata $name.op v(outp) v(outn) v(xstim.sump) v(xstim.sumn)
noise v(outp, outn) iref dec $per_decade $low $high
setplot noise1
wrdata $name.dat onoise_spectrum
.endc
.end
