* Dryspan stimulus: bias, references, arrays, transimpedance stage
.subckt ds_stimulus VDD VSS EN IREF RANGE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45
+ T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18 E19 E20 E21
+ E22 E23 E24 E25 E26 E27 E28 E29 E30 E31 E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43
+ E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59 E60 E61 E62 E63
+ D0 D1 D2 OUTP OUTN READY

* references
xbias VDD VSS EN IREF VBP VBPC IOTA IVCM SUMP SUMN READY ds_bias
xvcm VDD VSS EN IVCM VCM ds_vcm

* current arrays
xmsb VDD VSS VBP VBPC T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40
+ T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62
+ T63 SUMP SUMN ds_msb_array
xfine VDD VSS VBP VBPC E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18
+ E19 E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31 E32 E33 E34 E35 E36 E37 E38 E39 E40
+ E41 E42 E43 E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59 E60 E61 E62
+ E63 SUMP SUMN ds_fine_array
xdither VDD VSS VBP VBPC D0 D1 D2 SUMP SUMN ds_dither_array

* transimpedance stage
xota VDD VSS EN IOTA VCM SUMP SUMN DRVP DRVN ds_ota
xfb VDD VSS RANGE SUMP SUMN DRVP DRVN ds_feedback

* output filter: the loop closes at DRVP and DRVN, the ADC sees OUTP and OUTN
xfilter VSS DRVP DRVN OUTP OUTN ds_filter
.ends ds_stimulus
