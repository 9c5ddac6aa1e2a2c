Dryspan agree bench, transistor side: the stimulus's differential output at the agree codes
* The agree command fills in the corner's header, the cells and the control staircase.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ds_stimulus.spice
.include @ROOT@/benches/fine_static.sp

xdut VDD 0 EN IREF RANGE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44
+ T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 E0 E1 E2 E3 E4 E5 E6
+ E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18 E19 E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31
+ E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43 E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55
+ E56 E57 E58 E59 E60 E61 E62 E63 D0 D1 D2 OUTP OUTN READY ds_stimulus
xstatic F0 F1 F2 F3 F4 F5 0 E0 E1 E2 E3 E4 E5 E6 E7 E8 E9 E10 E11 E12 E13 E14 E15 E16 E17 E18 E19
+ E20 E21 E22 E23 E24 E25 E26 E27 E28 E29 E30 E31 E32 E33 E34 E35 E36 E37 E38 E39 E40 E41 E42 E43
+ E44 E45 E46 E47 E48 E49 E50 E51 E52 E53 E54 E55 E56 E57 E58 E59 E60 E61 E62 E63 fine_static

* supply and reference
* The supply ramps up in 10 us with EN tied to it, as a chip powers up. Started at full supply
* with EN high, the operating point at slow came out with the outputs near 0.39 V, which the
* stage did not leave within the run.
vdd VDD 0 pwl(0 0 10u {vdd})
ren VDD EN 1k
iref 0 IREF 1u
riref IREF 0 1g

* codes of both ranges behind 2 kOhm, following v(stair), and the settle loop's constants
.include @CODES@

* ADC input load
cloadp OUTP 0 2p
cloadn OUTN 0 2p

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(outp) v(outn) v(stair)

* One stop a check, exactly at the stair's scheduled end, which is a breakpoint of the stair
* source anyway, so the stop lands on the stair's last sample, the one that the measurement reads
* (a stop a nanosecond before it fired on the first sample of the next edge). The reading one
* interval earlier is interpolated from the vectors already simulated, as the measurement does,
* so the check costs no second stop. A stair whose two readings differ by more than the bound is
* held by moving the rest of the schedule one interval later; one that has lasted its longest is
* left, and the measurement fails it. A stair whose outputs are off their common mode is held
* too: at slow the stage can sit in a state with its outputs near 0.4 V through the first 80 us.
* Each stop and each moved schedule restarts the time step, so the dwell is set near the usual
* settling time and a stair is held as seldom as possible.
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
  let middle = (v(outp)[last] + v(outn)[last]) / 2
  if abs(reading - earlier) < bound & abs(middle - common) < spread | now - begun > longest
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
wrdata agree.dat v(stair) v(outp) v(outn)
.endc
.end
