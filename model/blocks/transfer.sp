Dryspan model blocks: transimpedance stage, V_diff against a staircase of I_diff
.include $header
.include $netlist

* supply and reference, IREF with a finite source resistance
* $$supply is the start: full supply with EN high from time zero, so that the power-on reset is
* already released at the operating point, or, where that operating point fails at slow in a few
* mismatch samples, a 10 us supply ramp with EN following it (tools/dsmeas/blocks.py,
* doc/failures/dc-bench-seed-operating-point.md). The first stair is read at 80 us either way.
vdd vdd 0 $supply
ven en_source 0 $supply
ren en_source en 1k
* the pad's capacitance, as in the function bench: with only gate capacitance on EN, its 1 kOhm
* made a pole near a femtosecond, and slow samples stopped with 'timestep too small' on node en
cen en 0 1p
iref 0 iref 1u
riref iref 0 1g
vrange range 0 {$upper*vdd}

xbias vdd 0 en iref vbp vbpc iota ivcm sump sumn ready ds_bias
xvcm vdd 0 en ivcm vcm ds_vcm
xota vdd 0 en iota vcm sump sumn drvp drvn ds_ota
xfb vdd 0 range sump sumn drvp drvn ds_feedback
xfilter 0 drvp drvn outp outn ds_filter

* The arrays' measured total current, half into each summing node, and the differential
* staircase, which follows v(stair). The arrays are high-impedance sources, so bench current
* sources feed them, the common-mode feed following the supply as the bias does.
icmp 0 sump $feed
icmn 0 sumn $feed
.include staircase.spice

* ADC input load
cloadp outp 0 2p
cloadn outn 0 2p

* A 1 TOhm shunt at every node, as in the function bench: without it a slow sample stopped with
* 'timestep too small' in the bandgap's PNP while it started (doc/failures/bench-startup-stall.md)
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
* left, and the measurement fails it. Each stop and each moved schedule restarts the time step,
* so the dwell is set near the usual settling time and a stair is held as seldom as possible.
let present = 0
let delay = 0
let checks = 0
let edge = first
let begun = first
let now = 0
stop when time = $$&edge
run
while present < stairs & checks < most
  let last = length(time) - 1
  let now = time[last]

  * A failed analysis leaves time missing or short of the stop, and resume would start the whole
  * analysis again, so the run ends here. A stop lands on the stair's breakpoint, and 1 ns allows
  * for rounding.
  if now < edge - 1e-9
    echo the transient stopped at $$&now s before the stop at $$&edge s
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
    alter @vstair[td] = $$&delay
    let edge = edge + interval
  end
  delete all
  stop when time = $$&edge
  resume
end

set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(stair) v(outp) v(outn)
* ngspice lowercases a path in a control command, so the file is named within the run folder
wrnodev $nodes
.endc
.end
