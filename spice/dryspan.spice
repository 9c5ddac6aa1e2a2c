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
acontroller [ spare_d spare_d spare_d spare_d spare_d spare_d spare_d ready_d clk_d en_d range_d quick_d
+ k9_d k8_d k7_d k6_d k5_d k4_d k3_d k2_d k1_d k0_d adc9_d adc8_d adc7_d adc6_d adc5_d adc4_d
+ adc3_d adc2_d adc1_d adc0_d ]
+ [
+ t63_d t62_d t61_d t60_d t59_d t58_d t57_d t56_d t55_d t54_d t53_d t52_d t51_d t50_d t49_d t48_d
+ t47_d t46_d t45_d t44_d t43_d t42_d t41_d t40_d t39_d t38_d t37_d t36_d t35_d t34_d t33_d t32_d
+ t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d
+ t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d e63_d
+ e62_d e61_d e60_d e59_d e58_d e57_d e56_d e55_d e54_d e53_d e52_d e51_d e50_d e49_d e48_d e47_d
+ e46_d e45_d e44_d e43_d e42_d e41_d e40_d e39_d e38_d e37_d e36_d e35_d e34_d e33_d e32_d e31_d
+ e30_d e29_d e28_d e27_d e26_d e25_d e24_d e23_d e22_d e21_d e20_d e19_d e18_d e17_d e16_d e15_d
+ e14_d e13_d e12_d e11_d e10_d e9_d e8_d e7_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d spare_out8_d
+ spare_out7_d spare_out6_d spare_out5_d spare_out4_d spare_out3_d spare_out2_d spare_out1_d
+ spare_out0_d d2_d d1_d d0_d sum17_d sum16_d sum15_d sum14_d sum13_d sum12_d sum11_d sum10_d
+ sum9_d sum8_d sum7_d sum6_d sum5_d sum4_d sum3_d sum2_d sum1_d sum0_d done_d clip_d ] ds_controller_cosim
.model ds_controller_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ds_controller_cosim.vvp"]

* logic outputs
* Flip-flop outputs of the logic: 2 ns edges behind 2 kOhm, as a small driver would give.
apins_out [
+ t63_d t62_d t61_d t60_d t59_d t58_d t57_d t56_d t55_d t54_d t53_d t52_d t51_d t50_d t49_d t48_d
+ t47_d t46_d t45_d t44_d t43_d t42_d t41_d t40_d t39_d t38_d t37_d t36_d t35_d t34_d t33_d t32_d
+ t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d
+ t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d e63_d
+ e62_d e61_d e60_d e59_d e58_d e57_d e56_d e55_d e54_d e53_d e52_d e51_d e50_d e49_d e48_d e47_d
+ e46_d e45_d e44_d e43_d e42_d e41_d e40_d e39_d e38_d e37_d e36_d e35_d e34_d e33_d e32_d e31_d
+ e30_d e29_d e28_d e27_d e26_d e25_d e24_d e23_d e22_d e21_d e20_d e19_d e18_d e17_d e16_d e15_d
+ e14_d e13_d e12_d e11_d e10_d e9_d e8_d e7_d e6_d e5_d e4_d e3_d e2_d e1_d e0_d d2_d d1_d d0_d
+ sum17_d sum16_d sum15_d sum14_d sum13_d sum12_d sum11_d sum10_d sum9_d sum8_d sum7_d sum6_d
+ sum5_d sum4_d sum3_d sum2_d sum1_d sum0_d done_d clip_d ]
+ [
+ t63_a t62_a t61_a t60_a t59_a t58_a t57_a t56_a t55_a t54_a t53_a t52_a t51_a t50_a t49_a t48_a
+ t47_a t46_a t45_a t44_a t43_a t42_a t41_a t40_a t39_a t38_a t37_a t36_a t35_a t34_a t33_a t32_a
+ t31_a t30_a t29_a t28_a t27_a t26_a t25_a t24_a t23_a t22_a t21_a t20_a t19_a t18_a t17_a t16_a
+ t15_a t14_a t13_a t12_a t11_a t10_a t9_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a e63_a
+ e62_a e61_a e60_a e59_a e58_a e57_a e56_a e55_a e54_a e53_a e52_a e51_a e50_a e49_a e48_a e47_a
+ e46_a e45_a e44_a e43_a e42_a e41_a e40_a e39_a e38_a e37_a e36_a e35_a e34_a e33_a e32_a e31_a
+ e30_a e29_a e28_a e27_a e26_a e25_a e24_a e23_a e22_a e21_a e20_a e19_a e18_a e17_a e16_a e15_a
+ e14_a e13_a e12_a e11_a e10_a e9_a e8_a e7_a e6_a e5_a e4_a e3_a e2_a e1_a e0_a d2_a d1_a d0_a
+ SUM17 SUM16 SUM15 SUM14 SUM13 SUM12 SUM11 SUM10 SUM9 SUM8 SUM7 SUM6 SUM5 SUM4 SUM3 SUM2 SUM1
+ SUM0 DONE CLIP ] ds_logic_out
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
re0 e0_a E0 2k
re1 e1_a E1 2k
re2 e2_a E2 2k
re3 e3_a E3 2k
re4 e4_a E4 2k
re5 e5_a E5 2k
re6 e6_a E6 2k
re7 e7_a E7 2k
re8 e8_a E8 2k
re9 e9_a E9 2k
re10 e10_a E10 2k
re11 e11_a E11 2k
re12 e12_a E12 2k
re13 e13_a E13 2k
re14 e14_a E14 2k
re15 e15_a E15 2k
re16 e16_a E16 2k
re17 e17_a E17 2k
re18 e18_a E18 2k
re19 e19_a E19 2k
re20 e20_a E20 2k
re21 e21_a E21 2k
re22 e22_a E22 2k
re23 e23_a E23 2k
re24 e24_a E24 2k
re25 e25_a E25 2k
re26 e26_a E26 2k
re27 e27_a E27 2k
re28 e28_a E28 2k
re29 e29_a E29 2k
re30 e30_a E30 2k
re31 e31_a E31 2k
re32 e32_a E32 2k
re33 e33_a E33 2k
re34 e34_a E34 2k
re35 e35_a E35 2k
re36 e36_a E36 2k
re37 e37_a E37 2k
re38 e38_a E38 2k
re39 e39_a E39 2k
re40 e40_a E40 2k
re41 e41_a E41 2k
re42 e42_a E42 2k
re43 e43_a E43 2k
re44 e44_a E44 2k
re45 e45_a E45 2k
re46 e46_a E46 2k
re47 e47_a E47 2k
re48 e48_a E48 2k
re49 e49_a E49 2k
re50 e50_a E50 2k
re51 e51_a E51 2k
re52 e52_a E52 2k
re53 e53_a E53 2k
re54 e54_a E54 2k
re55 e55_a E55 2k
re56 e56_a E56 2k
re57 e57_a E57 2k
re58 e58_a E58 2k
re59 e59_a E59 2k
re60 e60_a E60 2k
re61 e61_a E61 2k
re62 e62_a E62 2k
re63 e63_a E63 2k
rd0 d0_a D0 2k
rd1 d1_a D1 2k
rd2 d2_a D2 2k

* stimulus
xstimulus VDD VSS EN IREF RANGE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25
+ T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49
+ T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11
+ E12 E13 E14 E15 E16 E17 E18 E19 E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31 E32 E33 E34 E35
+ E36 E37 E38 E39 E40 E41 E42 E43 E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59
+ E60 E61 E62 E63 D0 D1 D2 OUTP OUTN READY ds_stimulus
.ends dryspan
