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

xbias vdd 0 en iref vbp vbpc iota ivcm sump sumn ready ds_bias
xvcm vdd 0 en ivcm vcm ds_vcm
xota vdd 0 en iota vcm sump sumn drvp drvn ds_ota
xfb vdd 0 range sump sumn drvp drvn ds_feedback
xfilter 0 drvp drvn outp outn ds_filter

* The arrays' measured total current, half into each summing node, and the differential
* staircase, which follows v(stair). The arrays are high-impedance sources, so bench current
* sources feed them. The common-mode feed ramps in after EN, as the arrays' own current
* follows VBP.
icmp 0 sump pwl(0 0 5u 0 25u $common)
icmn 0 sumn pwl(0 0 5u 0 25u $common)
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

* Read V_diff one interval before each scheduled stair edge and again at the edge. A stair whose
* two readings differ by more than the bound is held by moving the rest of the schedule one
* interval later, and read again at the new edge; one that has lasted its longest is left,
* and the measurement fails it.
let present = 0
let begun = first
let delay = 0
let earlier = 0
let early = 1
let checks = 0
let edge = first
let target = first - interval
stop when time > $$&target
run
while present < stairs & checks < most
  let last = length(time) - 1
  let now = time[last]
  let reading = v(outp)[last] - v(outn)[last]
  let checks = checks + 1
  if early
    let early = 0
  else
    if abs(reading - earlier) < bound | now - begun > longest
      let present = present + 1
      if present = stairs
        break
      end
      let begun = now
      let edge = now + dwell
      let early = 1
    else
      let delay = delay + interval
      alter @vstair[td] = $$&delay
      let edge = now + interval
    end
  end
  let earlier = reading
  delete all
  if early
    let target = edge - interval
    stop when time > $$&target
  else
    stop when time = $$&edge
  end
  resume
end

set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(stair) v(outp) v(outn)
wrnodev $nodes
.endc
.end
