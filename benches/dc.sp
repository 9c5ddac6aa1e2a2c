Dryspan DC transfer: output common mode over every MSB code, full scale and the I-to-V bend

.include ../spice/ds_stimulus.spice
.include fine_static.sp

xdut VDD 0 EN IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44
+ T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 E0 E1 E2 E3 E4 E5 E6
+ E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18 E19 E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31
+ E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43 E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55
+ E56 E57 E58 E59 E60 E61 E62 E63 DITHER DITHER DITHER OUTP OUTN READY ds_stimulus
xstatic FINE FINE FINE FINE FINE FINE 0 E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 E16
+ E17 E18 E19 E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31 E32 E33 E34 E35 E36 E37 E38 E39 E40
+ E41 E42 E43 E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59 E60 E61 E62 E63
+ fine_static

* supply and reference
* The supply ramps up in 10 us with EN following it, as a chip powers up. At full supply from
* time zero the operating point at slow was never found by Newton, gmin or source stepping, and
* ngspice's fallback transient then stalled on the bandgap's diode QA in some mismatch samples.
vdd VDD 0 pwl(0 0 10u {vdd})
ven en_source 0 pwl(0 0 10u {vdd})
ren en_source EN 1k
* the pad's capacitance, as in the function bench and the transfer deck: with gate capacitance
* alone behind 1 kOhm, the operating point's fallback transient at slow on the lower range
* stopped with 'timestep too small' (doc/failures/bench-startup-stall.md)
cen EN 0 1p
iref 0 IREF 1u
riref IREF 0 1g
vrange RANGE 0 {upper*vdd}

* Two staircases of the MSB code, up from 0 to 64 with fine and dither at 0, then down from
* 64 to 0 with fine at 63 and dither at 7, from tools/dsmeas/stairs.py. The controls follow
* v(stair), which the loop below moves on once V_diff has settled.
* A DC sweep stalled in gmin stepping on the upper range, so the codes step in a transient.
* EN rises with the supply, because with EN low the transient at slow on the lower range
* stopped at 94 ns with 'timestep too small'. The first code is read after 80 us, past the
* start-up.
.include ../build/bench/dc_codes.spice

* ADC input load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

* 1 TOhm from every node to ground, as in the function bench and the transfer deck: with the supply
* ramp, slow seed 2 on the upper range stalled at 31 us on the bandgap's diode QB without it.
.options rshunt=1e12

.control
set num_threads=1
save v(outp) v(outn) v(stair)

* One stop a check, exactly at the stair's scheduled end, which is a breakpoint of the stair
* source anyway, so the stop lands on the stair's last sample, the one that the measurement reads
* (a stop a nanosecond before it fired on the first sample of the next edge). The reading one
* interval earlier is interpolated from the vectors already simulated, as the measurement does,
* so the check costs no second stop. A stair whose two readings differ by more than the bound is
* held by moving the rest of the schedule one interval later; one that has lasted its longest is
* left, and the measurement fails it. Each stop and each moved schedule restarts the time step,
* so the dwell is set near the usual settling time and a stair is held as seldom as possible.
let present = 0
let delay = 0
let checks = 0
let edge = first
let begun = first
let now = 0
stop when time = $&edge
run
while present < stairs & checks < most
  let last = length(time) - 1
  let now = time[last]

  * A failed analysis leaves time missing or short of the stop, and resume would start the whole
  * analysis again, so the run ends here. A stop lands on the stair's breakpoint, and 1 ns allows
  * for rounding.
  if now < edge - 1e-9
    echo the transient stopped at $&now s before the stop at $&edge s
    quit 1
  end

  let reading = v(outp)[last] - v(outn)[last]
  let back = last
  while back > 0 & time[back] > now - interval
    let back = back - 1
  end
  let after = back + 1
  let share = (now - interval - time[back]) / (time[after] - time[back])
  let before = v(outp)[back] - v(outn)[back]
  let earlier = before + share * (v(outp)[after] - v(outn)[after] - before)
  let checks = checks + 1
  if abs(reading - earlier) < bound | now - begun > longest
    let present = present + 1
    if present = stairs
      break
    end
    let begun = edge
    let edge = first + present * dwell + delay
  else
    let delay = delay + interval
    alter @vstair[td] = $&delay
    let edge = edge + interval
  end
  delete all
  stop when time = $&edge
  resume
end

set wr_singlescale
set wr_vecnames
wrdata dc.dat v(stair) v(outp) v(outn)
rusage everything
.endc
.end
