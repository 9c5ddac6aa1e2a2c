# Stimulus noise read over part of the band

The noise rows read 0.29 and 0.44 LSB rms at tt on the upper and lower range (agree bench, commit afc0482), from two decks: the arrays' current noise, and the stage's noise with ideal current sources at the summing nodes, combined and integrated from 32.6 Hz to 10 MHz. The whole stimulus in one .noise deck (bias, references, the three arrays at the top of the ADC span, stage and 2 pF per side), integrated from 32.6 Hz to 1 GHz on the same netlists, reads 0.40 and 0.69 LSB rms at tt. Below 32.6 Hz, where nothing was counted, it holds a further 0.085 and 0.129 LSB rms down to 0.03 Hz.

## Cause

The stage deck left out the arrays' capacitance at the summing nodes, which raises the OTA's noise gain near the loop's crossover. The 10 MHz limit was taken as the ADC's track bandwidth, but a sampler sees the stage's noise up to its own bandwidth, and above the loop's crossover each driver output integrates to a few kT/C of its load. Noise below one T_k measurement is constant during a search and drifts over the 32 s of a whole test, so it must be counted as well, as its own figure.

## Fix

The block simulations now run `model/blocks/stimulus_noise.sp`, the .noise of V(OUTP, OUTN) of `spice/ds_stimulus.spice` itself at MSB 56, dither 3 and fine 16, so that the deck follows the stimulus when a block is added. Its operating point starts from the settled end of the transfer deck, with the nodes moved into the stimulus instance, and is checked for the outputs' common mode, V_diff at the top of the span and the summing nodes together. The spectrum runs from 0.01 Hz to 2 GHz at 20 points a decade. It is integrated with the power density taken as a power law between points, which is exact for flat and 1/f parts, from 32.6 Hz to 1 GHz for stimulus_noise and stimulus_noise_lower, and from 0.03 to 32.6 Hz for the new rows stimulus_drift and stimulus_drift_lower (at most 0.03 LSB rms). The parameter file gives the model the noise and the drift in six bands. Both rows stay open on the stage as built.

The figures above come from the block simulations run by hand at tt on the schematics of commit afc0482 with ds_msb_array as extracted (`tools/dsmeas/blocks.py`, one thread, 6.2 and 5.0 s of CPU for the two noise decks).

## Operating point of the noise deck at slow

On the revised stage the agree bench at slow failed before its transistor deck: the noise deck's operating point came out with the outputs at 0.90 and 0.77 V and the summing nodes near 0.80 V, and the check stopped the run (`signoff sim signoff/dryspan.toml agree --corner slow --samples 0`, schematics). gmin and source stepping failed, and ngspice's fallback transient of 10 us ended with the bandgap still starting, VCM near 0.87 V. The same state, run on in a transient, settles to VCM = 0.601 V within 50 us. The deck now sets the fallback transient to 100 us (`optran 1 1 1 100n 100u 0`), and the operating point then has its outputs at 0.734 and 0.469 V, a common mode of 0.602 V, and the summing nodes within 0.1 mV of each other. The fallback costs about a minute of CPU at slow, for each range.
