# Stimulus noise

The project rows stimulus_noise and stimulus_noise_lower hold the model bench's estimate of the stimulus noise to 0.1 LSB rms on each range, at slow over the model bench's samples. The estimate is the .noise output of the stage plus the arrays' current noise through its transimpedance, integrated from 32.6 Hz to 10 MHz (`doc/model.md`). Every figure below has ds_msb_array as extracted and the other blocks as schematics.

| attempt | design | upper range | lower range | run |
|---|---|---|---|---|
| 1 | the stimulus as designed, no change for noise | 0.280 LSB rms | 0.389 LSB rms | model bench, slow, samples 1 and 2, and once without mismatch |

The first record is the design as it stands, measured once the model bench existed. `doc/failures/stimulus-noise.md` gives the contributors and the routes to a fix.
