# Real-number model

The model is a SystemVerilog model of the stimulus in the form of its equations. `model/ds_stimulus_model.sv` sums the steered currents into one differential current,

    I_diff = sum over the 64 units of (2 T_u - 1) I_u
           + sum over the 3 dither groups of (2 D_g - 1) I_g
           + sum over the 6 fine bits of (2 F_b - 1) I_b
           - I_remainder

and applies the transfer curve of the selected range, a table of V_diff against I_diff with linear interpolation between its points. The remainder is the fine divider's 64th element, which always flows into SUMN. EN low gives a zero output. The model bench drives it with `rtl/ds_controller.sv`, unchanged, and reads its output with `model/ds_adc_model.sv`.

Every parameter comes from block simulations that the model bench runs at its own corner and mismatch sample, with the drawn array as extracted. Nothing is carried over from another run.

## Parameter file

`ds_stimulus_model` reads the file named by `+stimulus=PATH` at time 0. Every line is a name and its values, and `#` starts a comment line. The run stops with `$fatal` when a file is missing, when a name is unknown or given twice, when a value is missing, or when a curve does not rise. `tests/cases/model_ideal.txt` is the ideal set (every unit 250 nA, linear curves of 21.875 and 10.9375 kOhm, no noise).

| name | values | meaning |
|---|---|---|
| unit0 to unit63 | A | thermometer unit currents |
| dither0 to dither2 | A | dither groups of 1, 2 and 4 units |
| fine0 to fine5 | A | fine bits, bit b made of 2^b elements |
| remainder | A | the fine element that always flows into SUMN |
| noise_upper, noise_lower | V rms | stimulus noise of each range, an estimate from .noise |
| curve_upper, curve_lower | A, V | one point of a range's transfer curve, I_diff rising |

With `+stimulus_quiet` the noise term is left out. Otherwise each change of the code draws a new Gaussian value from a seeded xorshift generator (`+stimulus_seed=N`). The controller changes the code once a step, so every sample that a decision uses has its own draw.

## ADC model

`ds_adc_model` spans 0.5 V p-p on the upper range and 0.25 V p-p on the lower one, centred on zero. Transition k lies at (k - 512 + INL_k) LSB, where INL_k comes from the breakpoints of `+adc_profile=PATH` (linear between them, an ideal ADC without the plusarg). Each sample gets Gaussian noise of `+adc_noise_lsb` (0.25 LSB rms by default) from the same generator (`model/ds_random_pkg.sv`), seeded by `+adc_seed`. The ADC samples on the rising edge of CLK and presents the code of the sample taken LATENCY edges earlier, as the controller's own testbench does for latencies 0, 1 and 2. Icarus and Verilator give the same draws.

The model bench runs four profiles, each with a header line:

| file | shape |
|---|---|
| tests/cases/model_adc_bow.txt | bow of 1.5 LSB with its top at k = 400 |
| tests/cases/model_adc_segments.txt | DNL steps at the major carries of a binary converter, -0.8 LSB at 512 |
| tests/cases/model_adc_random.txt | random DNL of 0.2 LSB sigma, from `tools/dsmeas/adcprofile.py` with seed 20261 |
| tests/cases/model_adc_missing_code.txt | code 700 missing |

The true INL of a profile is its transitions by the endpoint fit of T_1 and T_1023.

## Block simulations

`tools/dsmeas/blocks.py` fills the decks in `model/blocks/` with the run's header and cells and runs them in ngspice on one thread.

| deck | what it gives |
|---|---|
| arrays.sp | every unit, dither group and fine bit switched high alone, summing nodes at 0.6 V; each current is half the step of I(SUMP) - I(SUMN), the remainder follows from the all-low point, and half the arrays' total is the common-mode current of the next deck |
| transfer.sp | ds_bias, ds_vcm, ds_ota and ds_feedback with 2 pF per side, fed at the summing nodes with the arrays' common-mode current and a staircase of I_diff from -20 to +20 uA in 33 stairs (the widest code is +-18.25 uA) |
| arrays_noise.sp | .noise of I(SUMP) - I(SUMN) at the top of the ADC span (56 units, dither 3, fine 16), where the bias noise is least balanced |
| stage_noise.sp | .noise of V_diff and the transimpedance of the stage |

The arrays deck is a DC sweep, because a transient over the same 74 codes took 216 s at slow with the extracted array and the sweep takes 12 s. The stage's operating point at slow comes out of gmin and source stepping in a stray state (outputs and summing nodes near 0.27 V), which it leaves only after 50 to 200 us. The transfer deck therefore starts with EN low, raises it at 5 us as the startup bench does, and ramps the arrays' common-mode current in from 5 to 25 us; each stair is read only with the outputs' common mode within 50 mV of 0.6 V (`doc/failures/model-transfer-start.md`). It ends on a stair at zero and writes its settled nodes, and the noise deck starts its operating point from them as `.nodeset` lines. The noise deck checks that its outputs sit together near 0.6 V and fails otherwise.

The stimulus noise is the stage's own output noise plus the arrays' current noise through the stage's transimpedance, integrated from 32.6 Hz (the reciprocal of one full T_k measurement of 1536 cycles at 50 kHz) to 10 MHz, taken as the ADC's track bandwidth. It is an estimate, because ngspice's devices are silent in a transient.

## Model bench

`python3 -m dsmeas.model PROFILE ...` runs as the command of the `model` bench. It runs the block simulations into `$SIGNOFF_DIR/blocks`, builds `model/tb_model.sv` with Verilator in the run's own folder, and runs it once for each profile. Each run searches T_1 and T_1023 eight times and every other transition once, in the full mode (64 pairs), and then again in the quick mode, at ADC_LATENCY = 1 on the upper range. The estimate of INL_k comes from SUM_k by the endpoint fit through the means of the eight sums of T_1 and of T_1023, and its error is the estimate minus the profile's true INL. The ADC and stimulus noise seeds are derived from SIGNOFF_SEED and the profile's place in the list.

| figure | meaning |
|---|---|
| inl_error_lsb | largest error of size over the 1023 transitions and the four profiles, full mode |
| inl_error_signed_lsb | the same error with its sign |
| quick_inl_error_lsb | the same in the quick mode (4 pairs, no dither), printed only |
| clipped_searches | searches that ended at an end of their MSB or fine range |
| noise_upper_lsb, noise_lower_lsb | stimulus noise estimate in ADC LSB rms |
| unit_sigma_pct, fine_span_pct, fine_bits_span_pct | unit sigma, fine total against two mean units, and the span of the fine code 0 to 63 against two mean MSB steps |
| blocks_cpu_s, compile_cpu_s, model_cpu_s | CPU seconds of the block simulations, the Verilator build and the model runs |

Another bench can use the same parts. `dsmeas.blocks.run_blocks(folder)` runs every block simulation at the corner and sample of SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD and returns the parameter file's path with its figures, and `dsmeas.model.evaluate_codes(parameters, codes, folder)` returns the model's V_diff without noise for a list of (range, T as an integer, F, D). The latter runs `model/tb_codes.sv` in Icarus.

## Results

The model bench ran in the sign-off configuration at slow over the 20 mismatch samples of the model_inl_error row (`signoff sim signoff/dryspan.toml model --corner slow --samples 20`), with ds_msb_array as extracted and every other block as its schematic. The largest error of size over the 1023 transitions and the four profiles was 0.12 to 0.31 LSB, the worst -0.314 LSB at sample 8, so every sample meets the 0.4 LSB row and three miss the 0.25 LSB stretch. The quick mode read 0.41 to 0.75 LSB. No search clipped. A sample took 38 to 55 s of CPU for the block simulations, 22 to 26 s to build the model in Verilator and 12 to 13 s for the model's eight runs, with the machine busy.

Outside CI, two samples each at tt and fast (`signoff sim signoff/dryspan.toml model --corner tt,fast --samples 2`) read the figures below. At tt and fast the arrays' DC sweep falls back to gmin stepping at every point, so the block simulations take about three minutes there, against 40 s at slow.

| corner, sample | inl_error_lsb (signed) | quick | noise upper, lower (LSB rms) | fine span | CPU: blocks, build, model |
|---|---|---|---|---|---|
| tt, 1 | +0.282 | 0.689 | 0.292, 0.442 | -0.24% | 191, 23, 13 s |
| tt, 2 | +0.163 | 0.534 | 0.291, 0.439 | -0.04% | 198, 22, 13 s |
| fast, 1 | +0.236 | 0.623 | 0.324, 0.538 | +0.14% | 172, 25, 12 s |
| fast, 2 | +0.150 | 0.372 | 0.323, 0.535 | +0.30% | 189, 22, 12 s |

The stimulus noise is three to five times the 0.1 LSB that the accuracy budget allows it (see `doc/failures/stimulus-noise.md`). The quick mode's error is near one fine step, because four pairs without dither do not average the fine quantization.

`make model-noise-floor` runs the search over 20 noise seeds with the parameters of the slow run without mismatch. Its record, `doc/model_noise_floor.md`, has entries from 0.16 to 0.26 LSB, so noise and fine quantization alone take up most of the 0.4 LSB row.

With the planted fault F2 (`tests/faults/fine_top_bit_three_quarters.patch`, the top fine bit at three quarters of its weight) samples 1 and 2 at slow read 6.15 and 5.82 LSB, in a run made before the transfer deck's start was mended (`doc/failures/model-transfer-start.md`).
