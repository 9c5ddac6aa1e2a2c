Dryspan model blocks: transimpedance stage, V_diff against a staircase of I_diff
.include $header
.include $netlist

* supply and reference, IREF with a finite source resistance
* EN rises at 5 us as in the startup bench. Started with EN high, the operating point at slow
* lands in a state with the common mode near 0.27 V that the stage leaves only after 50 to
* 200 us, so some samples' curves were read there.
vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_source en 1k
iref 0 iref 1u
riref iref 0 1g
vrange range 0 {$upper*vdd}

xbias vdd 0 en iref vbp vbpc iota ivcm sump sumn ds_bias
xvcm vdd 0 en ivcm vcm ds_vcm
xota vdd 0 en iota vcm sump sumn outp outn ds_ota
xfb vdd 0 range sump sumn outp outn ds_feedback

* The arrays' measured total current, half into each summing node, and the differential
* staircase. The arrays are high-impedance sources, so bench current sources feed them.
* The common-mode feed ramps in after EN, as the arrays' own current follows VBP.
icmp 0 sump pwl(0 0 5u 0 25u $common)
icmn 0 sumn pwl(0 0 5u 0 25u $common)
.include staircase.spice

* ADC input load
cloadp outp 0 2p
cloadn outn 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn)
tran $step $stop 0 $max_step
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(outp) v(outn) v(sump) v(sumn)
wrnodev $nodes
.endc
.end
