# Real-number model

The model is a SystemVerilog model of the stimulus in the form of its equations. `model/ds_stimulus_model.sv` sums the steered currents into one differential current,

    I_diff = sum over the 64 units of (2 T_u - 1) I_u
           + sum over the 3 dither groups of (2 D_g - 1) I_g
           + sum over the 64 fine elements of (2 E_e - 1) I_e
           - I_unsteered

and applies the transfer curve of the selected range, a table of V_diff against I_diff with linear interpolation between its points. The model takes E[63:0] from the controller as the hardware does, so the fine rotation is in the model without a rule of its own: under configuration j, element e serves place (e - 8j) mod 64 of the static order, place p serves fine bit floor(log2(p + 1)), and the controller keeps the element in place 63 low, in SUMN. The unsteered current is whatever part of the fine array's current no element moves, which is a few picoamperes of leakage in a sound array and a whole element's current for an element whose switch is wired to SUMN. Two noise terms are added to V_diff, a fresh draw at every change of the code and a slow drift (see below). EN low gives a zero output. The model bench drives it with `rtl/ds_controller.sv`, unchanged, and reads its output with `model/ds_adc_model.sv`.

Every parameter comes from block simulations that the model bench runs at its own corner and mismatch sample, with the drawn array as extracted. Nothing is carried over from another run.

## Parameter file

`ds_stimulus_model` reads the file named by `+stimulus=PATH` at time 0. Every line is a name and its values, and `#` starts a comment line. The run stops with `$fatal` when a file is missing, when a name is unknown or given twice, when a value is missing or extra, when a drift line's band is not one of the six, or when a curve does not rise. `tests/cases/model_ideal.txt` is the ideal set (every unit 250 nA, every fine element 7.8125 nA, linear curves of 21.875 and 10.9375 kOhm, no noise). `tests/cases/model_drift.txt` is the same set with noise and drift of the size that the Design review of the Dryspan plan estimated at tt (Review after the specification stood, cases G3 and G4).

| name | values | meaning |
|---|---|---|
| unit0 to unit63 | A | thermometer unit currents |
| dither0 to dither2 | A | dither groups of 1, 2 and 4 units |
| element0 to element63 | A | fine element currents, each steered by its own E[e] |
| fine_unsteered | A | current of the fine array that flows into SUMN whatever E says |
| noise_upper, noise_lower | V rms | noise of V(OUTP, OUTN) from 32.6 Hz to 1 GHz on each range |
| drift_upper, drift_lower | Hz, Hz, V rms | F_LOW, F_HIGH and the noise of V(OUTP, OUTN) in that band, one line for each of the bands 0.03, 0.1, 0.3, 1, 3, 10 and 32.6 Hz |
| curve_upper, curve_lower | A, V | one point of a range's transfer curve, I_diff rising |

A band's edges must match the list within 1%, so the top edge can be written as 32.552 Hz, the reciprocal of 1536 cycles at 50 kHz.

## Noise and drift

Both noise terms of the model come from the .noise analysis of the whole stimulus at the top of the ADC span, because ngspice's devices are silent in a transient, and both are therefore estimates. The split between them is set by the length of one T_k measurement, 1536 cycles at 50 kHz or 30.7 ms, which is 32.6 Hz.

Noise above 32.6 Hz changes from one sample to the next, and the 128 to 1536 samples of a measurement average it. The model draws it as an independent Gaussian value, of the rms of `noise_upper` or `noise_lower`, at every change of the code. The controller changes the code once a step, so every sample that a decision uses has its own draw.

Noise below 32.6 Hz is nearly constant during one measurement, and it wanders over the 32 s of a whole test of 1023 transitions, so no average removes it. The endpoint fit removes only what T_1 and T_1023 saw, and INL_k carries the drift at its own measurement less the drift at the endpoints. The model adds this drift as a slow process in simulated time. Each of the six bands becomes one first-order (Ornstein-Uhlenbeck) process with its corner at the band's geometric centre, so a time constant from 2.9 s (0.03 to 0.1 Hz) to 8.8 ms (10 to 32.6 Hz), and with the band's power as its variance. The drift is the sum of the six, so its rms is the root of the bands' summed power. A flicker spectrum, which puts about the same power in each of the half-decade bands, is then followed within the spread of one band. The processes start from their stationary spread, and each is advanced exactly over the time since its last update, at most every 0.5 ms. Each range has its own six processes.

Both terms are seeded from `+stimulus_seed=N`, from two generators. `+stimulus_no_drift` leaves out the drift alone, and `+stimulus_quiet` leaves out both terms (the agree bench and `tb_codes` use it).

### Order of the test

The endpoints are measured at intervals through the test. In each mode the model bench measures the pair T_1, T_1023 eight times: before the first inner transition, after the last and at six even intervals between, with the inner transitions in rising order between them (about 146 transitions, or 4.5 s in the full mode, from one pair to the next). The estimate takes the mean of the eight sums of each endpoint. These means then hold the drift averaged over the whole test, and not the drift at its start, so the error that a transition measured late carries is smaller.

The order was compared in the model at slow, sample 1, with one noise seed, the block parameters of that sample, and the drift of `tests/cases/model_drift.txt` (0.08 and 0.12 LSB rms) in place of the block simulations' own drift. The eight endpoint pairs measured first read 0.46 and 0.67 LSB at worst on the upper and lower range, and measured at intervals 0.41 and 0.61 LSB. Without the drift term the same run read 0.30 and 0.41 LSB. Taking each transition's endpoints from the pairs on either side of it in time, in place of the means, read 0.48 and 0.66 LSB, because each endpoint then carries the noise of one measurement and not of eight.

## ADC model

`ds_adc_model` spans 0.5 V p-p on the upper range and 0.25 V p-p on the lower one, centred on zero. Transition k lies at (k - 512 + INL_k) LSB, where INL_k comes from the breakpoints of `+adc_profile=PATH` (linear between them, an ideal ADC without the plusarg). Each sample gets Gaussian noise of `+adc_noise_lsb` (0.25 LSB rms by default), seeded by `+adc_seed`. The ADC samples on the rising edge of CLK and presents the code of the sample taken LATENCY edges earlier, as the controller's own testbench does for latencies 0, 1 and 2.

Every generator is an xorshift state of the model's own, advanced by the functions of `model/ds_random_pkg.sv`, so Icarus and Verilator give the same draws. The step must stay a function that returns the new state, because Verilator zeroed a state that was passed to a task as `inout` (`doc/failures/model-noise-constant.md`).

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
| arrays.sp | every unit, dither group and fine element switched high alone, summing nodes at 0.6 V; each current is half the step of I(SUMP) - I(SUMN), the unsteered current follows from the all-low point, and half the arrays' total is the common-mode current of the next deck |
| transfer.sp | ds_bias, ds_vcm, ds_ota and ds_feedback with 2 pF per side, fed at the summing nodes with the arrays' common-mode current and a staircase of I_diff from -20 to +20 uA in 33 stairs (the widest code is +-18.25 uA), each stair read once settled |
| stimulus_noise.sp | .noise of V(OUTP, OUTN) of the whole stimulus on each range, arrays included, at the top of the ADC span (56 units, dither 3, fine 16), from 0.01 Hz to 2 GHz |

The arrays deck is a DC sweep, because a transient over the same 74 codes took 216 s at slow with the extracted array and the sweep takes 12 s. It now has 132 points, one for each of the 64 units, 3 dither groups and 64 fine elements after the all-low one. A fine element may read anything from zero to 1.5 times its design value of 7.8 nA, so that an element that steers nothing reaches the model as it is, while a unit or dither group must be within a factor of 1.5 of its own. Each element is read with the others in SUMN, and its current moves a little with the mismatch of its own switch, so the 64 readings can add up to slightly more than the all-low total. The unsteered current then comes out negative, -1.2 nA in two slow samples, and it is allowed down to minus one element. The stage's operating point at slow once came out of gmin and source stepping in a stray state (outputs and summing nodes near 0.27 V), which the bandgap's start-up kick held; the kick now pulls VG towards the tap SA and the state is gone (`doc/failures/vcm-stray-state.md`). The transfer deck starts with EN high from time zero behind 1 kOhm and 1 pF, with the arrays' common-mode current on from time zero, so the run begins at the operating point with the power-on reset already released; with EN rising at 5 us some slow samples stopped with 'timestep too small' around READY's release (`doc/failures/bench-startup-stall.md`). Each stair is still read only with the outputs' common mode within 50 mV of 0.6 V (`doc/failures/model-transfer-start.md`). It ends on a stair at zero and writes its settled nodes, and the noise deck starts its operating point from them as `.nodeset` lines and fails unless its outputs sit near 0.6 V.

The noise spectrum is integrated from 32.6 Hz to 1 GHz into `noise_upper` and `noise_lower`, because the ADC's sampler sees the stage's noise up to its own bandwidth, and over each of the six bands from 0.03 to 32.6 Hz into the drift lines.

## Model bench

`python3 -m dsmeas.model PROFILE ...` runs as the command of the `model` bench. It runs the block simulations into `$SIGNOFF_DIR/blocks`, builds `model/tb_model.sv` with Verilator in the run's own folder, and runs it for each profile on the upper and then the lower range (`+lower`), 16 runs in all. Each run searches every transition once and T_1 and T_1023 eight times in the order above, in the full mode (64 pairs), and then again in the quick mode, at ADC_LATENCY = 1. The estimate of INL_k comes from SUM_k by the endpoint fit through the means of the eight sums of T_1 and of T_1023, and its error is the estimate minus the profile's true INL. The ADC and stimulus noise seeds are derived from SIGNOFF_SEED, the profile's place in the list and the range.

| figure | meaning |
|---|---|
| inl_error_lsb | largest error of size over the 1023 transitions, the four profiles and both ranges, full mode |
| inl_error_signed_lsb | the same error with its sign |
| inl_error_upper_lsb, inl_error_lower_lsb | the same on one range |
| quick_inl_error_lsb | the same in the quick mode (4 pairs, no dither), printed only, and quick_inl_error_upper_lsb and quick_inl_error_lower_lsb for each range |
| clipped_searches | searches that ended at an end of their MSB or fine range |
| noise_upper_lsb, noise_lower_lsb | stimulus noise from 32.6 Hz to 1 GHz in ADC LSB rms |
| drift_upper_uv, drift_lower_uv | rms of the drift term, 0.03 to 32.6 Hz, in uV, and drift_upper_lsb and drift_lower_lsb in ADC LSB |
| unit_sigma_pct, fine_span_pct | unit sigma, and the fine array's whole current against two mean units |
| fine_elements_span_pct, fine_element_sigma_pct | the 64 elements' sum against two mean units, and the elements' sigma |
| blocks_cpu_s, compile_cpu_s, model_cpu_s | CPU seconds of the block simulations, the Verilator build and the model runs |

Another bench can use the same parts. `dsmeas.blocks.run_blocks(folder)` runs every block simulation at the corner and sample of SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD and returns the parameter file's path with its figures, and `dsmeas.model.evaluate_codes(parameters, codes, folder)` returns the model's V_diff without noise for a list of (range, T and E as integers, D). `dsmeas.model.fine_elements(code, configuration)` gives E for a fine code under a configuration, and the agree bench uses configuration 0, because its transistor deck drives the fine array in the static order. The latter runs `model/tb_codes.sv` in Icarus.

## Tests

`make test` builds the model image as the model bench does and runs it in Verilator, and in Icarus, on eight pairs of T_1 and T_1023 under the noise of `tests/cases/model_drift.txt`. Each test fails when two seeds give the same sums, or when the eight sums of T_1 or of T_1023 of one run are all equal, for the stimulus noise, the ADC noise and the drift each alone. A testbench of its own (`tests/model/tb_drift.sv`) reads V_diff in time: one band alone must give its variance within 15 to 20% and a correlation of 1/e at one time constant within 0.07 to 0.08 (3 to 10 Hz on the upper range over 60 s, 0.03 to 0.1 Hz on the lower one over 4000 s), the six bands together their summed power, and the fast term its sigma with no correlation from one code to the next. A missing, repeated or garbled drift line must stop the model in both simulators.

## Results

Every figure of this document before the generators were repaired was made with a noise that never changed, which the endpoint fit removes, so none of them stands (`doc/failures/model-noise-constant.md`). The noise-floor record, `doc/model_noise_floor.md`, was made again with the repaired generators on the revised stage: over 20 noise seeds at slow without mismatch, the largest error of any profile and range is 0.28 LSB, and every seed gives different figures.

The figures below come from the model, run by hand at slow on mismatch samples 1 and 2 with one noise seed each (the bench's seeds for SIGNOFF_SEED 1 and 2), and the block parameters of the same samples with ds_msb_array as extracted and the other blocks as schematics. Those block parameters were made by the block simulations as they stood before the noise was taken over the whole stimulus, so their noise is integrated from 32.6 Hz to 10 MHz only (0.28 and 0.39 LSB rms on the upper and lower range) and they hold no drift. The drift lines were therefore taken from `tests/cases/model_drift.txt` (0.08 and 0.12 LSB rms). Each entry is the largest error of size over the 1023 transitions and the four profiles, in LSB, and no search clipped.

| sample | drift term, order | upper | lower | quick, upper | quick, lower |
|---|---|---|---|---|---|
| 1 | none | 0.301 | 0.408 | 0.966 | 1.144 |
| 1 | endpoints at intervals (the bench's order) | 0.413 | 0.609 | 1.033 | 1.160 |
| 1 | endpoints first | 0.462 | 0.675 | 1.048 | 1.259 |
| 2 | none | 0.235 | 0.248 | 0.926 | 1.001 |
| 2 | endpoints at intervals (the bench's order) | 0.341 | 0.536 | 0.860 | 1.010 |
| 2 | endpoints first | 0.343 | 0.561 | 0.867 | 1.114 |

The lower range is the worse one, and with the drift of the design review's estimate it misses the 0.4 LSB row on both samples. That drift belonged to the stage before its revision B. The same two samples run through the model bench itself on the revised stage, whose block simulations integrate the noise of the whole stimulus to 1 GHz and write its drift (`signoff sim signoff/dryspan.toml model --corner slow --samples 2`, ds_msb_array extracted, the other blocks schematics), read 0.21 and 0.27 LSB on the upper range and 0.22 and 0.31 LSB on the lower one, quick mode 0.61 to 0.89 LSB, with a stimulus noise of 0.087 and 0.110 LSB rms and a drift of 0.033 and 0.045 LSB rms on the upper and lower range. The quick mode's error is near one LSB, because four pairs without dither average neither the noise nor the fine quantization.

### With the fine rotation

The model row was run again once the fine array had its 64 steered elements and the controller rotated them (`signoff sim signoff/dryspan.toml model --corner slow --samples 20`, on a copy of the configuration whose cell lists hold the new ds_fine_element, with ds_msb_array as extracted and the other blocks, the fine array included, as schematics). Over the 19 samples that gave a figure the model read 0.219 to 0.294 LSB, 0.187 to 0.286 LSB on the upper range and 0.201 to 0.294 LSB on the lower one, so the 0.4 LSB row is met and the 0.25 LSB stretch in 10 of the 19 samples. The quick mode read 0.66 to 0.93 LSB, and no search clipped. Before the rotation the same row read 0.212 to 0.340 LSB, with the stretch missed in 16 of 20 samples. Sample 18 gave no figure: the transfer deck's operating point failed at slow in every form ngspice tries, and the deck's loop ran the failed analysis again until the run was stopped, as in `doc/failures/dc-bench-seed-operating-point.md`. The transfer deck does not contain the fine array, and sample 18 passed before the fine array changed, so the new devices most likely moved that sample's mismatch draws onto a stage that does not start.

The elements themselves read 0.85 to 1.30% sigma at slow, and the fine array's whole current lies within -0.72 to +0.33% of two mean units. `make fine-rotation` runs the same search with a copy of the controller that keeps the static order, and its record, `doc/fine_rotation.md`, gives what the rotation buys. With the noise of the model bench the difference hides under the noise in five samples, but the fine INL that the estimate carries falls by about a factor of ten.

With the planted fault F2 (`tests/faults/fine_elements_to_sumn.patch`, eight elements whose SUMP-side switch is wired to SUMN) applied to a copy of the same tree, the model bench over the same 20 samples at slow read the eight elements at zero, so the 64 elements' sum came out 12.0 to 13.2% short of two mean units, and the model read 2.18 to 3.46 LSB over the 19 samples that gave a figure. Sample 10 gave none there, because its transfer deck stopped with 'timestep too small' on the lower range at slow, while sample 18 ran.

In the run with the fine rotation a sample took 47 to 150 s of CPU for its block simulations (the arrays deck now has 132 points), 17 to 23 s to build the model in Verilator and 14 to 19 s for the 16 runs of the controller.
