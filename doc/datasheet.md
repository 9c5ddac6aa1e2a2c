# Dryspan datasheet

Dryspan is a linearity self-test stimulus for a 10-bit ADC on IHP SG13G2 at 1.2 V. It drives the
ADC's differential input with a current-steering DAC behind a transimpedance stage, and its
controller binary-searches, for a preset code k, the DAC code that sits just below the ADC's
transition T_k. The search is repeated under 8 rotations of the 64-unit thermometer array
(deterministic dynamic element matching) and 8 dither levels, and the 64 codes found are summed.
The sum is the estimate of T_k, and the tester takes INL_k from it by an endpoint fit. The method
follows "High-Resolution ADC Linearity Testing Using a Fully Digital-Compatible BIST Strategy"
(IEEE Transactions on Instrumentation and Measurement, 2009), Sections III and IV.

The IP needs a 1 uA reference current, one supply of 1.08 to 1.32 V and a clock, and it works
from -40 to 125 C. It draws 108 uW at 1.2 V and 27 C.

## How it works

Each array unit steers 250 nA into one of the two summing nodes, SUMP or SUMN, so the current
into the stage never changes and NMOS sinks take half of it from each node. A unit whose control
bit is 1 goes to SUMP, and SUMP's feedback resistor returns from OUTN, so OUTP - OUTN rises by
2 I_u Rf for every unit moved. The ADC's code therefore rises with every DAC code.

| quantity | upper range (RANGE = 1) | lower range (RANGE = 0) |
|---|---|---|
| MSB step | 10.94 mV | 5.47 mV |
| fine step (MSB step / 32) | 0.342 mV | 0.171 mV |
| span of the 64 MSB units | 0.70 V p-p | 0.35 V p-p |
| ADC span it is made for | 0.5 V p-p | 0.25 V p-p |
| ADC LSB | 0.488 mV | 0.244 mV |

The fine step is 0.70 ADC LSB and the MSB step 22.4 ADC LSB on both ranges. The fine array spans
two MSB steps, and the 3-bit dither array adds 0 to 7 whole MSB steps.

The fine array is a feed of two unit sources split into 64 equal elements, each with its own
steering pair on one of the lines E[63:0]. The fine code d_L is still searched as 6 bits, but
which elements carry each bit rotates with the configuration: element e takes place
e' = (e - 8j) mod 64, place e' serves bit floor(log2(e' + 1)) (bit 0 is place 0, bit 1 places 1
and 2, up to bit 5 on places 31 to 62), and place 63 always goes to SUMN. For example, under
configuration 1 with d_L = 1 only element 8 is on. Over the 8 configurations bits 3, 4 and 5 take
exactly 1/8, 1/4 and 1/2 of the feed, so the fine bits' mismatch averages out as the MSB
array's does, and the quick mode keeps bits 4 and 5 exact. What remains is the feed's own
difference from two MSB units, a span error that repeats every MSB step.

For each pair of configuration j and dither level i the controller runs 6 MSB trials with the
fine code held at 16, then 6 fine trials. Configuration j switches unit u on when
(u - 8j) mod 64 < d_M, where d_M is the MSB code. A trial bit is kept when ADC_CODE < k. The pair's
result d = 32 d_M + d_L is added to SUM. Holding the fine code at 16 during the MSB trials lets
the fine search correct an MSB decision by half a step either way. After the last pair DONE rises
and the arrays park at mid-scale, which is a differential output of zero.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| IREF | in | 1 uA reference current into the pin |
| CLK | in | search clock, 50 kHz nominal |
| EN | in | 1 powers the bias and the OTA; 0 powers them down and resets the controller at once. EN may be tied to VDD only where VDD rises within 10 us (see Integration) |
| RANGE | in | 1 selects the 0.7 V p-p range, 0 the 0.35 V p-p range |
| QUICK | in | 1 runs configurations 0, 2, 4 and 6 with zero dither, 0 runs all 8 x 8 pairs |
| K[9:0] | in | preset code k, 1 to 1023 |
| ADC_CODE[9:0] | in | the ADC's code for the sample taken ADC_LATENCY cycles earlier on the rising edge of CLK |
| OUTP, OUTN | out | differential stimulus, 0.6 V common mode, for 2 pF per side, behind the output filter (27.4 kOhm per side, 28 pF across) |
| SUM[17:0] | out | sum of the codes d of all pairs, valid while DONE |
| DONE | out | every pair searched, and K, RANGE and QUICK still equal the values captured at the start |
| CLIP | out | a search ended at the lowest or highest code of its MSB or fine range, or k = 0 |

| parameter | default | meaning |
|---|---|---|
| ADC_LATENCY | 1 | cycles from the ADC's sampling edge to the edge that reads its code |
| IDLE_CYCLES | 4 | cycles after the reset synchroniser before the first trial |

## Modes and timing

| mode | QUICK | pairs | cycles per T_k (ADC_LATENCY = 1) | time at 50 kHz |
|---|---|---|---|---|
| full | 0 | 64 | 1536 | 30.7 ms |
| quick | 1 | 4 | 96 | 1.92 ms |

A step takes 1 + ADC_LATENCY cycles: the trial code is applied on a rising edge of CLK, the ADC
samples on the next rising edge, and the decision is taken ADC_LATENCY cycles later. The stimulus
therefore has one clock period to settle, so the period must not be shorter than the settling
time (14 us at the worst corner, most of it the output filter's). The bias holds a power-on reset,
READY, which stays low while EN is low and rises about 36 us after the bias starts to run (36 to
40 us over the corners, after the bias has settled). It senses no supply level, so it holds the
controller through a supply ramp only when the ramp is fast (see Integration). The controller is
held in reset while EN or READY is low. After the later of the two rises, it waits two
synchroniser edges and IDLE_CYCLES cycles before the first trial. READY's rise shifts the bias
slightly, so the differential output reaches the 0.05% settling band only after READY. The wait
of 2 + IDLE_CYCLES periods after READY covers this.

K, RANGE and QUICK are captured at the start of a measurement and must be held until DONE. A
change drops DONE at once, passes two synchroniser flip-flops, and the new measurement's first
trial is applied on the third rising edge of CLK after it. EN low powers the
stimulus down and clears the controller at once, with or without a clock.

## Test procedure

The full mode is the test mode. We measure T_1 and T_1023 eight times each and take the endpoint
fit through the means of their sums, S_1 and S_1023, because any error in an endpoint tilts the
fit line under every transition. The eight pairs are spread through the test: one before the
first inner transition, one after the last and six at even intervals between, with the inner
transitions in rising order, about 146 of them from one pair to the next. The stimulus's noise
below 32.6 Hz is nearly constant during one measurement and wanders over the 32 s of a test, so
the endpoint means must hold that drift averaged over the whole test, not its value at the start.
Each other transition is measured once. With S_k the sum for preset code k, the estimated INL is

    INL_k = (S_k - S_1 - (k - 1) (S_1023 - S_1) / 1022) / ((S_1023 - S_1) / 1022)    in LSB.

Measuring all 1023 transitions and the 14 extra endpoint runs takes 1037 x 30.7 ms = 31.9 s at
50 kHz. The quick mode is for a short in-field check of a few transitions; its error is larger,
because it averages only 4 configurations and no dither.

CLIP high means that a search did not bracket its transition, and the sum must not be used. That
happens for k = 0, and when the ADC's transition lies outside the stimulus's span, for instance
with an ADC whose offset exceeds about 50 mV on the upper range (the lowest code under dither 7 and the highest under dither 0 reach about 0.3 V either side of zero).

## Integration

- OUTP and OUTN drive the ADC's input through the output filter, 27.4 kOhm per side and 28 pF
  across the pins, whose corner is near 100 kHz. The settling was simulated into 2 pF per side,
  and a larger load, or a sampler's kickback, needs it run again.
- The stage adds 20,030 um2 of MIM capacitor over the earlier design: 18,660 um2 in the output
  filter and 1,370 um2 in the power-on reset. MIM lies above Metal5, so it can be placed over the
  arrays and the bias.
- The output common mode is 0.6 V from an internal bandgap. It stays within 25 mV at every
  corner and crossing without mismatch; over 30 mismatch seeds at tt and slow it was shown on the
  stage before revision B, and that record has not been made again.
- The dither array's units need no particular match to the MSB units. A dither error shifts
  the estimate of every transition alike, and the endpoint fit removes it.
- IREF must flow into the pin. Its accuracy sets the full scale, which the endpoint fit removes.
- The stimulus adds its own noise to the ADC's, and a slower drift below 32.6 Hz. Both are
  estimates from ngspice's .noise of the whole stimulus at the top of the ADC span, and both are
  given below on both ranges. The model of the test treats the noise above 32.6 Hz as an
  independent draw at every code change and the drift as a slow process over the whole test,
  which is why the endpoints are measured at intervals (Test procedure).
- READY is a delay of about 36 us that starts once the bias runs, and nothing in it senses the
  supply, so it holds the controller through a supply ramp only when the ramp is as fast as the
  ramp bench's 10 us. A slower ramp, such as 1 ms, releases READY while VDD is still far below
  1.08 V, and the first SUM can then be taken during the ramp with DONE high. Tie EN to VDD only
  with such a fast ramp, and otherwise hold EN low until VDD is within 1.08 to 1.32 V. With EN
  tied to VDD on a 10 us ramp the first trial follows READY and the idle wait. The bias also
  starts when the supply is already up with EN high: the startup bench started that way settles
  within 50 us at every corner with the outputs' common mode within 25 mV of 0.6 V (rows
  startup_full_supply and startup_full_supply_cm). The controller is cleared by a supply ramp,
  through the power-on reset, or by EN low, so after a start that was neither, EN low once clears
  it.

## Results

Every figure below comes from ngspice or from the real-number model fed by ngspice at the same
corner. In the transistor rows the MSB, fine and dither arrays are simulated as extracted from
their layouts and every other block as its schematic with estimated wire loads. The corners are tt (1.2 V, 27 C), slow
(ss, 1.08 V, -40 C, resistors and capacitors high) and fast (ff, 1.32 V, 125 C, low). A figure
under both ranges is the worse of the two.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| function: searches found (of 12), bow case | at least 12 | 12 | 12 | 12 | CI 56a6532 |
| function: mid-scale INL estimate error, bow case | at most 1.0 LSB | 0.26 | 0.15 | 0.21 | CI 56a6532 |
| function: searches found (of 12), missing code 511 (project row) | at least 12 | 12 | 12 | 12 | CI 56a6532 |
| function: mid-scale INL estimate error, missing code 511 (project row) | at most 1.0 LSB | 0.15 | 0.13 | 0.19 | CI 56a6532 |
| dc: upper-range full scale | at least 0.55 V p-p | 0.694 | 0.738 | 0.630 | CI 56a6532 |
| dc: output common-mode error, both ranges | at most 25 mV | 1.1 | 2.2 | 1.5 | CI 56a6532 |
| dc: I-to-V bend over the ADC span, both ranges (project row) | at most 0.04 LSB | 0.0037 | 0.0006 | 0.053 (pending) | CI 56a6532 |
| settle: 32-unit step to 0.05%, both ranges | at most 20 us | 11.3 | 13.6 | 9.2 | CI 56a6532 |
| loop: differential phase margin, both ranges | at least 55 deg | 81.3 | 85.3 | 77.3 | loop 5218dc4 |
| loop: common-mode phase margin, both ranges | at least 50 deg | 78.1 | 81.7 | 73.7 | CI 56a6532 |
| loop: bandgap loop phase margin (project row) | at least 50 deg | 64.1 | 55.7 | 72.2 | CI 56a6532 |
| startup: bias settled after EN (VBP, VBPC, VCM and output common mode within 1% or 2 mV) | at most 50 us | 24.0 | 22.3 | 27.4 | CI 56a6532 |
| startup: started at full supply with EN high, bias settled from time zero (project row) | at most 50 us | 6.6 | 12.3 | 0 | CI 56a6532 |
| startup: the same run, output common mode from 0.6 V at its end (project row) | at most 25 mV | 1.1 | 2.0 | 1.0 | CI 56a6532 |
| ramp: bias settled after a 10 us supply ramp, EN tied high (project row) | at most 50 us | 12.9 | 12.9 | 14.8 | CI 56a6532 |
| ramp: trials before the idle wait (project row) | 0 | 0 | 0 | 0 | CI 56a6532 |
| carry: fine carry error without mismatch (project row) | within 0.05 fine step | +0.0015 | +0.0019 | +0.0014 | CI 56a6532 |
| carry: fine span without mismatch (project row) | within 0.27% | -0.16 | -0.09 | +0.55 (pending) | CI 56a6532 |
| power at 1.2 V, 27 C | at most 150 uW (90 uW stretch) | 107.5 | | | CI 56a6532 |
| carry: fine carry error, sigma of 30 samples | at most 0.1 fine step | 0.085 | | | CI 56a6532 |
| carry: fine span, 30 samples (project row, pending) | within 0.27% | -0.73 to +0.72% | | | CI 56a6532 |
| unit: unit-current sigma, worst of 10 samples | at most 1% | 0.43 | | | CI 56a6532 |
| model: INL estimation error, full mode, worse range, 20 samples | at most 0.4 LSB (0.25 stretch) | | 0.202 to 0.295 | | CI 56a6532 |
| model: the same, quick mode (printed) | | | 0.65 to 0.86 | | CI 56a6532 |
| model: INL estimation error without mismatch (project row) | at most 0.4 LSB | 0.221 | 0.225 | 0.332 | CI 56a6532 |
| agree: model against transistors, 16 codes per range | at most 0.1% of full scale | 0.0019 | 0.0003 | 0.0031 | CI 56a6532 |
| agree: fine span, model against transistors (project row) | within 0.05% | +0.0072 | +0.0076 | -0.0155 | CI 56a6532 |
| agree: stimulus noise, upper range, 32.6 Hz to 1 GHz (project row, pending) | at most 0.1 LSB rms | 0.093 | 0.087 | 0.101 | CI 56a6532 |
| agree: stimulus noise, lower range (project row, pending) | at most 0.1 LSB rms | 0.124 | 0.110 | 0.147 | CI 56a6532 |
| agree: drift, upper range, 0.03 to 32.6 Hz (project row, pending) | at most 0.03 LSB rms | 0.033 | 0.033 | 0.033 | CI 56a6532 |
| agree: drift, lower range (project row, pending) | at most 0.03 LSB rms | 0.048 | 0.045 | 0.054 | CI 56a6532 |
| logic: failures of the self-checking bench, T, E and D checked every cycle | 0 | 0 of 621320 | | | CI 56a6532 |
| reset: unknown output bits after reset, EN from an edge and tied high | 0 | 0 | | | CI 56a6532 |
| flow: routing and DRC violations, worst setup and hold slack of slow and fast | 0, at least 0, at least 0 | 0, 19.50 ns, 0.092 ns | | | CI 56a6532 |
| ds_msb_array: unit-current sigma of the extracted array, worst of 10 samples (own sign-off) | at most 1% | 0.47 | | | CI 56a6532 |
| ds_fine_array: element-current sigma of the extracted array, worst of 10 samples (own sign-off) | at most 1.25% | 1.10 | | | CI 56a6532 |
| ds_dither_array: unit-current sigma from its groups, worst of 10 samples (own sign-off) | at most 1% | 0.63 | | | CI 56a6532 |

"CI 56a6532" is the clean-clone `.ci/run` of commit 56a6532 with an empty HOME, and "loop
5218dc4" the loop bench run alone at tt, slow and fast on commit 5218dc4 (see the README's
results). The noise and drift are estimates from ngspice's .noise at a fixed code, because
ngspice's devices are silent in a transient. The plots below were drawn by `make plots` from the
run folders of CI 56a6532, except the loop gain, which `tools/datasheet_plots.py`'s loop plot drew
from the run folders of loop 5218dc4.

The quick mode's error is near one LSB, because four pairs without dither do not average the
noise and the fine quantization. Use the full mode for a linearity test.

## Plots

The DC transfer over the MSB code at tt, and its deviation from the endpoint line inside the ADC
span at every corner:

![DC transfer and bend](plots/dc_transfer.png)

32-unit steps up and down into 2 pF per side at slow:

![settling](plots/settling.png)

The differential loop gain, both ranges, every corner:

![loop gain](plots/loop_gain.png)

The model's INL estimate against the ADC model's own INL over all 1023 transitions, for the bow
profile at slow, sample 1, with the error beneath:

![INL estimate](plots/inl_estimate.png)

The estimation error of every one of the 20 samples at slow:

![estimation error over the samples](plots/inl_error_seeds.png)

The drawn arrays: the MSB array, 64 units in an 8 x 8 common-centroid grid inside a ring of
dummies; the fine array, 64 elements in two mirrored columns with the feed pair in the centre row
and every class e mod 8 point-symmetric about it; and the dither array, seven units in a 3 x 3
grid inside a ring of dummies:

| ds_msb_array | ds_fine_array | ds_dither_array |
|---|---|---|
| ![ds_msb_array](ds_msb_array.png) | ![ds_fine_array](ds_fine_array.png) | ![ds_dither_array](ds_dither_array.png) |
