* Dryspan top: stimulus and search controller (controller as d_cosim in simulation)
.subckt dryspan VDD VSS IREF CLK EN RANGE QUICK K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 ADC0 ADC1 ADC2
+ ADC3 ADC4 ADC5 ADC6 ADC7 ADC8 ADC9 OUTP OUTN SUM0 SUM1 SUM2 SUM3 SUM4 SUM5 SUM6 SUM7 SUM8 SUM9
+ SUM10 SUM11 SUM12 SUM13 SUM14 SUM15 SUM16 SUM17 DONE CLIP

* logic inputs
* One threshold at vdd/2: a band between two thresholds reads as X, and 0-X-1 is two rising
* edges in Verilog, so the controller would count each clock edge twice.
apins_in [ VSS READY CLK EN RANGE QUICK K9 K8 K7 K6 K5 K4 K3 K2 K1 K0 ADC9 ADC8 ADC7 ADC6 ADC5 ADC4 ADC3
+ ADC2 ADC1 ADC0 ]
+ [ spare_d ready_d clk_d en_d range_d quick_d k9_d k8_d k7_d k6_d k5_d k4_d k3_d k2_d k1_d k0_d adc9_d adc8_d
+ adc7_d adc6_d adc5_d adc4_d adc3_d adc2_d adc1_d adc0_d ] ds_logic_in
.model ds_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n

* search controller
acontroller [ spare_d spare_d spare_d spare_d spare_d spare_d spare_d ready_d clk_d en_d range_d quick_d k9_d k8_d k7_d k6_d k5_d k4_d k3_d k2_d k1_d k0_d
+ adc9_d adc8_d adc7_d adc6_d adc5_d adc4_d adc3_d adc2_d adc1_d adc0_d ]
+ [ t63_d t62_d t61_d t60_d t59_d t58_d t57_d t56_d t55_d t54_d t53_d t52_d t51_d t50_d t49_d
+ t48_d t47_d t46_d t45_d t44_d t43_d t42_d t41_d t40_d t39_d t38_d t37_d t36_d t35_d t34_d
+ t33_d t32_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d
+ t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d
+ t1_d t0_d spare_out2_d spare_out1_d spare_out0_d f5_d f4_d f3_d f2_d f1_d f0_d d2_d d1_d d0_d sum17_d sum16_d sum15_d sum14_d sum13_d
+ sum12_d sum11_d sum10_d sum9_d sum8_d sum7_d sum6_d sum5_d sum4_d sum3_d sum2_d sum1_d sum0_d
+ done_d clip_d ] ds_controller_cosim
.model ds_controller_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ds_controller_cosim.vvp"]

* logic outputs
* Flip-flop outputs of the logic: 2 ns edges behind 2 kOhm, as a small driver would give.
apins_out [ t63_d t62_d t61_d t60_d t59_d t58_d t57_d t56_d t55_d t54_d t53_d t52_d t51_d t50_d
+ t49_d t48_d t47_d t46_d t45_d t44_d t43_d t42_d t41_d t40_d t39_d t38_d t37_d t36_d t35_d
+ t34_d t33_d t32_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d
+ t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d
+ t2_d t1_d t0_d f5_d f4_d f3_d f2_d f1_d f0_d d2_d d1_d d0_d sum17_d sum16_d sum15_d sum14_d
+ sum13_d sum12_d sum11_d sum10_d sum9_d sum8_d sum7_d sum6_d sum5_d sum4_d sum3_d sum2_d sum1_d
+ sum0_d done_d clip_d ]
+ [ t63_a t62_a t61_a t60_a t59_a t58_a t57_a t56_a t55_a t54_a t53_a t52_a t51_a t50_a t49_a
+ t48_a t47_a t46_a t45_a t44_a t43_a t42_a t41_a t40_a t39_a t38_a t37_a t36_a t35_a t34_a
+ t33_a t32_a t31_a t30_a t29_a t28_a t27_a t26_a t25_a t24_a t23_a t22_a t21_a t20_a t19_a
+ t18_a t17_a t16_a t15_a t14_a t13_a t12_a t11_a t10_a t9_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a
+ t1_a t0_a f5_a f4_a f3_a f2_a f1_a f0_a d2_a d1_a d0_a SUM17 SUM16 SUM15 SUM14 SUM13 SUM12
+ SUM11 SUM10 SUM9 SUM8 SUM7 SUM6 SUM5 SUM4 SUM3 SUM2 SUM1 SUM0 DONE CLIP ] ds_logic_out
.model ds_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rt0 t0_a T0 2k
rt1 t1_a T1 2k
rt2 t2_a T2 2k
rt3 t3_a T3 2k
rt4 t4_a T4 2k
rt5 t5_a T5 2k
rt6 t6_a T6 2k
rt7 t7_a T7 2k
rt8 t8_a T8 2k
rt9 t9_a T9 2k
rt10 t10_a T10 2k
rt11 t11_a T11 2k
rt12 t12_a T12 2k
rt13 t13_a T13 2k
rt14 t14_a T14 2k
rt15 t15_a T15 2k
rt16 t16_a T16 2k
rt17 t17_a T17 2k
rt18 t18_a T18 2k
rt19 t19_a T19 2k
rt20 t20_a T20 2k
rt21 t21_a T21 2k
rt22 t22_a T22 2k
rt23 t23_a T23 2k
rt24 t24_a T24 2k
rt25 t25_a T25 2k
rt26 t26_a T26 2k
rt27 t27_a T27 2k
rt28 t28_a T28 2k
rt29 t29_a T29 2k
rt30 t30_a T30 2k
rt31 t31_a T31 2k
rt32 t32_a T32 2k
rt33 t33_a T33 2k
rt34 t34_a T34 2k
rt35 t35_a T35 2k
rt36 t36_a T36 2k
rt37 t37_a T37 2k
rt38 t38_a T38 2k
rt39 t39_a T39 2k
rt40 t40_a T40 2k
rt41 t41_a T41 2k
rt42 t42_a T42 2k
rt43 t43_a T43 2k
rt44 t44_a T44 2k
rt45 t45_a T45 2k
rt46 t46_a T46 2k
rt47 t47_a T47 2k
rt48 t48_a T48 2k
rt49 t49_a T49 2k
rt50 t50_a T50 2k
rt51 t51_a T51 2k
rt52 t52_a T52 2k
rt53 t53_a T53 2k
rt54 t54_a T54 2k
rt55 t55_a T55 2k
rt56 t56_a T56 2k
rt57 t57_a T57 2k
rt58 t58_a T58 2k
rt59 t59_a T59 2k
rt60 t60_a T60 2k
rt61 t61_a T61 2k
rt62 t62_a T62 2k
rt63 t63_a T63 2k
rf0 f0_a F0 2k
rf1 f1_a F1 2k
rf2 f2_a F2 2k
rf3 f3_a F3 2k
rf4 f4_a F4 2k
rf5 f5_a F5 2k
rd0 d0_a D0 2k
rd1 d1_a D1 2k
rd2 d2_a D2 2k

* stimulus
xstimulus VDD VSS EN IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17
+ T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40
+ T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 F0
+ F1 F2 F3 F4 F5 D0 D1 D2 OUTP OUTN READY ds_stimulus
.ends dryspan
