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
from -40 to 125 C. It draws 126 uW at 1.2 V and 27 C.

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
exactly two MSB steps, and the 3-bit dither array adds 0 to 7 whole MSB steps.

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
| EN | in | 1 powers the bias and the OTA; 0 powers them down and resets the controller at once |
| RANGE | in | 1 selects the 0.7 V p-p range, 0 the 0.35 V p-p range |
| QUICK | in | 1 runs configurations 0, 2, 4 and 6 with zero dither, 0 runs all 8 x 8 pairs |
| K[9:0] | in | preset code k, 1 to 1023 |
| ADC_CODE[9:0] | in | the ADC's code for the sample taken ADC_LATENCY cycles earlier on the rising edge of CLK |
| OUTP, OUTN | out | differential stimulus, 0.6 V common mode, for 2 pF per side |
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
time (6.9 us at the worst corner). After EN rises the controller waits two synchroniser edges and
IDLE_CYCLES cycles before the first trial, and those (2 + IDLE_CYCLES) periods must cover the
bias start-up of 50 us at most, so the period must be 8.4 us or more with the default of 4.

K, RANGE and QUICK are captured at the start of a measurement and must be held until DONE. A
change drops DONE at once and restarts the measurement two clock edges later. EN low powers the
stimulus down and clears the controller at once, with or without a clock.

## Test procedure

The full mode is the test mode. We measure T_1 and T_1023 eight times each and take the endpoint
fit through the means of their sums, S_1 and S_1023, because any error in an endpoint tilts the
fit line under every transition. Each other transition is measured once. With S_k the sum for
preset code k, the estimated INL is

    INL_k = (S_k - S_1 - (k - 1) (S_1023 - S_1) / 1022) / ((S_1023 - S_1) / 1022)    in LSB.

Measuring all 1023 transitions and the 14 extra endpoint runs takes 1037 x 30.7 ms = 31.9 s at
50 kHz. The quick mode is for a short in-field check of a few transitions; its error is larger,
because it averages only 4 configurations and no dither.

CLIP high means that a search did not bracket its transition, and the sum must not be used. That
happens for k = 0, and when the ADC's transition lies outside the stimulus's span, for instance
with an ADC whose offset exceeds about 50 mV on the upper range (the lowest code under dither 7 and the highest under dither 0 reach about 0.3 V either side of zero).

## Integration

- OUTP and OUTN drive the ADC's input directly. The stage was verified into 2 pF per side; a
  larger load needs its settling and phase margin checked again.
- The output common mode is 0.6 V from an internal bandgap, within 25 mV over corners and
  mismatch.
- IREF must flow into the pin. Its accuracy sets the full scale, which the endpoint fit removes.
- The stimulus adds its own noise to the ADC's. Its estimate is given below on both ranges.
