Dryspan function: quick searches of T_1, T_512 and T_1023 against a bench ADC with a known INL

.include ../spice/ds_stimulus.spice
.include ../spice/dryspan.spice
.include ../build/bench/bench_adc.spice

xdut VDD 0 IREF CLK EN RANGE QUICK K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 ADC0 ADC1 ADC2 ADC3 ADC4 ADC5
+ ADC6 ADC7 ADC8 ADC9 OUTP OUTN SUM0 SUM1 SUM2 SUM3 SUM4 SUM5 SUM6 SUM7 SUM8 SUM9 SUM10 SUM11
+ SUM12 SUM13 SUM14 SUM15 SUM16 SUM17 DONE CLIP dryspan

* supply and reference
vdd VDD 0 {vdd}
iref 0 IREF 1u
riref IREF 0 1g

* clock and controls, 50 kHz, 5 ns rising edge
* The falling edge takes 1 us, because only the bench ADC's hold and output latch use it, and each
* corner of a 5 ns edge restarts the time step at 0.5 ns for the whole circuit.
vclk CLK 0 pulse(0 {vdd} 10u 5n 1u 9.995u 20u)
* EN through 1 kOhm into its pad capacitance: with only gate capacitance on the pin, the
* picosecond pole slowed the transient several times over
ven en_source 0 pwl(0 0 15u 0 15.005u {vdd})
ren en_source EN 1k
cen EN 0 1p
vrange RANGE 0 {vdd}
vquick QUICK 0 {vdd}

* K: 1 from the start, 512 at 2.16m, 1023 at 4.18m; each change restarts the search, which takes
* 98.5 clock periods (1.97 ms), and the first one starts about 0.12 ms after time zero, so each
* search ends at least 50 us before the next change (function.dat of the clean-clone run of fbdd760)
vk0 K0 0 pwl(0 {1*vdd} 2.16m {1*vdd} 2.160005m {0*vdd} 4.18m {0*vdd} 4.180005m {1*vdd})
vk1 K1 0 pwl(0 {0*vdd} 2.16m {0*vdd} 2.160005m {0*vdd} 4.18m {0*vdd} 4.180005m {1*vdd})
vk2 K2 0 pwl(0 {0*vdd} 2.16m {0*vdd} 2.160005m {0*vdd} 4.18m {0*vdd} 4.180005m {1*vdd})
vk3 K3 0 pwl(0 {0*vdd} 2.16m {0*vdd} 2.160005m {0*vdd} 4.18m {0*vdd} 4.180005m {1*vdd})
vk4 K4 0 pwl(0 {0*vdd} 2.16m {0*vdd} 2.160005m {0*vdd} 4.18m {0*vdd} 4.180005m {1*vdd})
vk5 K5 0 pwl(0 {0*vdd} 2.16m {0*vdd} 2.160005m {0*vdd} 4.18m {0*vdd} 4.180005m {1*vdd})
vk6 K6 0 pwl(0 {0*vdd} 2.16m {0*vdd} 2.160005m {0*vdd} 4.18m {0*vdd} 4.180005m {1*vdd})
vk7 K7 0 pwl(0 {0*vdd} 2.16m {0*vdd} 2.160005m {0*vdd} 4.18m {0*vdd} 4.180005m {1*vdd})
vk8 K8 0 pwl(0 {0*vdd} 2.16m {0*vdd} 2.160005m {0*vdd} 4.18m {0*vdd} 4.180005m {1*vdd})
vk9 K9 0 pwl(0 {0*vdd} 2.16m {0*vdd} 2.160005m {1*vdd} 4.18m {1*vdd} 4.180005m {1*vdd})

* ADC input load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* Bench ADC
* A master-slave track-and-hold takes OUTP - OUTN on the rising edge of CLK, so the quantizer
* below sees a value that moves only just after each rising edge. Quantizing the live output
* flipped the code bits between edges, and all ten at once where the output rested on a code
* boundary, which stalled the transient. The two stages never track together.
bdiff vdiff 0 v = v(OUTP) - v(OUTN)
btrack1 0 held1 i = 5e-4 * (v(vdiff) - v(held1)) * max(0, min(1, (0.3 * {vdd} - v(CLK)) / (0.2 * {vdd})))
chold1 held1 0 1p
rhold1 held1 0 1e12
btrack2 0 held2 i = 5e-4 * (v(held1) - v(held2)) * max(0, min(1, (v(CLK) - 0.7 * {vdd}) / (0.2 * {vdd})))
chold2 held2 0 1p
rhold2 held2 0 1e12

* Upper range: 0.5 V p-p over 1024 codes. Each bench_adc_caseN maps the position in LSB to the
* code axis through the inverse of k + INL(k) of its case, so the code is the number of
* transitions below the input. adc_case picks the case; the data file records it.
.param adc_case = 0
vcase adc_case 0 {adc_case}
bposition position 0 v = (v(held2) + 0.25) / (0.5 / 1024)
bcode code 0 v = min(max(floor({adc_case} > 0.5 ? bench_adc_case1(v(position)) : bench_adc_case0(v(position))), 0), 1023)
bbit0 bit0 0 v = {vdd} * (floor(v(code) / 1) - 2 * floor(v(code) / 2))
bbit1 bit1 0 v = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bbit2 bit2 0 v = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bbit3 bit3 0 v = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bbit4 bit4 0 v = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
bbit5 bit5 0 v = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
bbit6 bit6 0 v = {vdd} * (floor(v(code) / 64) - 2 * floor(v(code) / 128))
bbit7 bit7 0 v = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
bbit8 bit8 0 v = {vdd} * (floor(v(code) / 256) - 2 * floor(v(code) / 512))
bbit9 bit9 0 v = {vdd} * (floor(v(code) / 512) - 2 * floor(v(code) / 1024))

* Code out with one cycle of latency: the sample of rising edge n settles in the second stage
* within nanoseconds, is latched on the falling edge, and the controller reads it on edge n + 1.
* Driven straight onto the pins, every code that the second stage passed on its way drove
* an analog edge into the whole circuit, which doubled the run time.
abits [ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 ]
+ [ bit0_d bit1_d bit2_d bit3_d bit4_d bit5_d bit6_d bit7_d bit8_d bit9_d ] bench_level
aclock [CLK] [clk_d] bench_level
.model bench_level adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
aclockbar clk_d clkbar_d bench_invert
.model bench_invert d_inverter rise_delay=1n fall_delay=1n
alatch0 bit0_d clkbar_d null null adc0_d null bench_latch
alatch1 bit1_d clkbar_d null null adc1_d null bench_latch
alatch2 bit2_d clkbar_d null null adc2_d null bench_latch
alatch3 bit3_d clkbar_d null null adc3_d null bench_latch
alatch4 bit4_d clkbar_d null null adc4_d null bench_latch
alatch5 bit5_d clkbar_d null null adc5_d null bench_latch
alatch6 bit6_d clkbar_d null null adc6_d null bench_latch
alatch7 bit7_d clkbar_d null null adc7_d null bench_latch
alatch8 bit8_d clkbar_d null null adc8_d null bench_latch
alatch9 bit9_d clkbar_d null null adc9_d null bench_latch
.model bench_latch d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n
aadc [ adc0_d adc1_d adc2_d adc3_d adc4_d adc5_d adc6_d adc7_d adc8_d adc9_d ]
+ [ ADC0 ADC1 ADC2 ADC3 ADC4 ADC5 ADC6 ADC7 ADC8 ADC9 ] bench_out
* The controller reads the code half a period after it changes, so its edges take 1 us, which the
* step control passes at far larger steps than 2 ns edges.
.model bench_out dac_bridge out_low=0 out_high={vdd} t_rise=1u t_fall=1u

* A 1 TOhm shunt at every node, because without it the transient stopped with 'timestep too
* small' at the slow corner while the bandgap started (doc/failures/bench-startup-stall.md).
* KLU factors the matrix in half the time of the default solver. This deck runs no .noise, which
* KLU breaks.
.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
save v(adc_case) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(sum0) v(sum1) v(sum2) v(sum3) v(sum4) v(sum5) v(sum6) v(sum7) v(sum8) v(sum9) v(sum10) v(sum11) v(sum12) v(sum13) v(sum14) v(sum15) v(sum16) v(sum17) v(done) v(clip)
* XSPICE devices make ngspice lower trtol to 1. It is set back to its default of 7, as in the
* benches without bridges: the held samples moved by less than 0.1 uV in a third fewer iterations.
* The largest step stays at 1 us, because 2 us moved them by up to 2 uV.
set xtrtol=7
tran 1u 6.2m
set wr_singlescale
set wr_vecnames
wrdata function.dat v(adc_case) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(k8) v(k9) v(sum0) v(sum1) v(sum2) v(sum3) v(sum4) v(sum5) v(sum6) v(sum7) v(sum8) v(sum9) v(sum10) v(sum11) v(sum12) v(sum13) v(sum14) v(sum15) v(sum16) v(sum17) v(done) v(clip)
rusage everything
.endc
.end
