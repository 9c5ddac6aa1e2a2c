Dryspan DC transfer: output common mode over every MSB code, and full scale

.include ../spice/ds_stimulus.spice

xdut VDD 0 VDD IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 FINE FINE
+ FINE FINE FINE FINE DITHER DITHER DITHER OUTP OUTN ds_stimulus

* supply and reference
vdd VDD 0 {vdd}
iref 0 IREF 1u
riref IREF 0 1g
vrange RANGE 0 {upper*vdd}

* MSB code as a swept level: unit u is on when code > u
vcode code 0 0
bt0 T0 0 v = {vdd} * (v(code) > 0.5)
bt1 T1 0 v = {vdd} * (v(code) > 1.5)
bt2 T2 0 v = {vdd} * (v(code) > 2.5)
bt3 T3 0 v = {vdd} * (v(code) > 3.5)
bt4 T4 0 v = {vdd} * (v(code) > 4.5)
bt5 T5 0 v = {vdd} * (v(code) > 5.5)
bt6 T6 0 v = {vdd} * (v(code) > 6.5)
bt7 T7 0 v = {vdd} * (v(code) > 7.5)
bt8 T8 0 v = {vdd} * (v(code) > 8.5)
bt9 T9 0 v = {vdd} * (v(code) > 9.5)
bt10 T10 0 v = {vdd} * (v(code) > 10.5)
bt11 T11 0 v = {vdd} * (v(code) > 11.5)
bt12 T12 0 v = {vdd} * (v(code) > 12.5)
bt13 T13 0 v = {vdd} * (v(code) > 13.5)
bt14 T14 0 v = {vdd} * (v(code) > 14.5)
bt15 T15 0 v = {vdd} * (v(code) > 15.5)
bt16 T16 0 v = {vdd} * (v(code) > 16.5)
bt17 T17 0 v = {vdd} * (v(code) > 17.5)
bt18 T18 0 v = {vdd} * (v(code) > 18.5)
bt19 T19 0 v = {vdd} * (v(code) > 19.5)
bt20 T20 0 v = {vdd} * (v(code) > 20.5)
bt21 T21 0 v = {vdd} * (v(code) > 21.5)
bt22 T22 0 v = {vdd} * (v(code) > 22.5)
bt23 T23 0 v = {vdd} * (v(code) > 23.5)
bt24 T24 0 v = {vdd} * (v(code) > 24.5)
bt25 T25 0 v = {vdd} * (v(code) > 25.5)
bt26 T26 0 v = {vdd} * (v(code) > 26.5)
bt27 T27 0 v = {vdd} * (v(code) > 27.5)
bt28 T28 0 v = {vdd} * (v(code) > 28.5)
bt29 T29 0 v = {vdd} * (v(code) > 29.5)
bt30 T30 0 v = {vdd} * (v(code) > 30.5)
bt31 T31 0 v = {vdd} * (v(code) > 31.5)
bt32 T32 0 v = {vdd} * (v(code) > 32.5)
bt33 T33 0 v = {vdd} * (v(code) > 33.5)
bt34 T34 0 v = {vdd} * (v(code) > 34.5)
bt35 T35 0 v = {vdd} * (v(code) > 35.5)
bt36 T36 0 v = {vdd} * (v(code) > 36.5)
bt37 T37 0 v = {vdd} * (v(code) > 37.5)
bt38 T38 0 v = {vdd} * (v(code) > 38.5)
bt39 T39 0 v = {vdd} * (v(code) > 39.5)
bt40 T40 0 v = {vdd} * (v(code) > 40.5)
bt41 T41 0 v = {vdd} * (v(code) > 41.5)
bt42 T42 0 v = {vdd} * (v(code) > 42.5)
bt43 T43 0 v = {vdd} * (v(code) > 43.5)
bt44 T44 0 v = {vdd} * (v(code) > 44.5)
bt45 T45 0 v = {vdd} * (v(code) > 45.5)
bt46 T46 0 v = {vdd} * (v(code) > 46.5)
bt47 T47 0 v = {vdd} * (v(code) > 47.5)
bt48 T48 0 v = {vdd} * (v(code) > 48.5)
bt49 T49 0 v = {vdd} * (v(code) > 49.5)
bt50 T50 0 v = {vdd} * (v(code) > 50.5)
bt51 T51 0 v = {vdd} * (v(code) > 51.5)
bt52 T52 0 v = {vdd} * (v(code) > 52.5)
bt53 T53 0 v = {vdd} * (v(code) > 53.5)
bt54 T54 0 v = {vdd} * (v(code) > 54.5)
bt55 T55 0 v = {vdd} * (v(code) > 55.5)
bt56 T56 0 v = {vdd} * (v(code) > 56.5)
bt57 T57 0 v = {vdd} * (v(code) > 57.5)
bt58 T58 0 v = {vdd} * (v(code) > 58.5)
bt59 T59 0 v = {vdd} * (v(code) > 59.5)
bt60 T60 0 v = {vdd} * (v(code) > 60.5)
bt61 T61 0 v = {vdd} * (v(code) > 61.5)
bt62 T62 0 v = {vdd} * (v(code) > 62.5)
bt63 T63 0 v = {vdd} * (v(code) > 63.5)

* fine and dither at their ends: every bit low, or every bit high
vfine_select fine_select 0 0
vdither_select dither_select 0 0
bfine FINE 0 v = {vdd} * (v(fine_select) > 0.5)
bdither DITHER 0 v = {vdd} * (v(dither_select) > 0.5)

* ADC input load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
alter vfine_select dc = 0
alter vdither_select dc = 0
dc vcode 0 64 1
wrdata dc_fine0_dither0.dat v(outp) v(outn)
alter vfine_select dc = 0
alter vdither_select dc = 1
dc vcode 0 64 1
wrdata dc_fine0_dither1.dat v(outp) v(outn)
alter vfine_select dc = 1
alter vdither_select dc = 0
dc vcode 0 64 1
wrdata dc_fine1_dither0.dat v(outp) v(outn)
alter vfine_select dc = 1
alter vdither_select dc = 1
dc vcode 0 64 1
wrdata dc_fine1_dither1.dat v(outp) v(outn)
.endc
.end
