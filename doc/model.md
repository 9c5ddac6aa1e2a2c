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

`ds_adc_model` spans 0.5 V p-p on the upper range and 0.25 V p-p on the lower one, centred on zero. Transition k lies at (k - 512 + INL_k) LSB, where INL_k comes from the breakpoints of `+adc_profile=PATH` (linear between them, an ideal ADC without the plusarg). Each sample gets Gaussian noise of `+adc_noise_lsb` (0.25 LSB rms by default) from the same kind of generator, seeded by `+adc_seed`. The ADC samples on the rising edge of CLK and presents the code of the sample taken LATENCY edges earlier, as the controller's own testbench does for latencies 0, 1 and 2. Icarus and Verilator give the same draws.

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

The arrays deck is a DC sweep, because a transient over the same 74 codes took 216 s at slow with the extracted array and the sweep takes 12 s. The stage's operating point at slow comes out of gmin and source stepping in a stray state (SUMP at 0.26 V), so the transfer deck ends on a stair at zero and writes its settled nodes, and the noise deck starts its operating point from them as `.nodeset` lines. The noise deck checks that its outputs sit together near 0.6 V and fails otherwise.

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

The model bench was run in a configuration of its own with the sign-off's cells, at slow with two mismatch samples (`signoff sim CONFIG model --corner slow --samples 2`). The arrays are ds_msb_array as extracted and every other block as its schematic.

| sample | inl_error_lsb | signed | quick | noise upper, lower (LSB rms) | unit sigma | CPU: blocks, build, model |
|---|---|---|---|---|---|---|
| 1 | 0.305 | -0.305 | 0.924 | 0.280, 0.389 | 0.47% | 33, 17, 11 s |
| 2 | 0.231 | +0.231 | 0.830 | 0.280, 0.387 | 0.49% | 43, 18, 11 s |

Both samples meet the 0.4 LSB row and miss the 0.25 LSB stretch. The stimulus noise is near three times the 0.1 LSB that the accuracy budget allows it (see `doc/failures/stimulus-noise.md`). The quick mode's error is close to one fine step, because four pairs without dither do not average the fine quantization.

Without mismatch, one run at each corner (`--corner tt,fast --samples 0`, and the noise-floor run at slow) read the figures below. At tt the arrays' DC sweep falls back to gmin stepping at every point and takes about 175 s of the 180 s of block simulations, against 12 s at slow.

| corner | inl_error_lsb | quick | noise upper, lower (LSB rms) | fine span | CPU: blocks, build, model |
|---|---|---|---|---|---|
| tt | 0.209 | 0.852 | 0.293, 0.441 | -0.16% | 180, 20, 11 s |
| slow | 0.198 | 0.762 | 0.281, 0.389 | -0.09% | 36, 20, 13 s |
| fast | 0.197 | 0.835 | 0.324, 0.537 | +0.21% | 43, 22, 13 s |

`make model-noise-floor` runs the search over 20 noise seeds with the parameters of the slow run without mismatch. Its record, `doc/model_noise_floor.md`, has entries from 0.16 to 0.26 LSB, so noise and fine quantization alone take up most of the 0.4 LSB row.

With the planted fault F2 (`tests/faults/fine_top_bit_three_quarters.patch`, the top fine bit at three quarters of its weight) the same two samples read 6.15 and 5.82 LSB.
