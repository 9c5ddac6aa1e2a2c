# Model row stretch

The model row model_inl_error asks for at most 0.4 LSB of INL estimation error over all 1023
transitions, 20 mismatch samples at slow, four ADC profiles and both ranges, and its stretch row
for 0.25 LSB. The model bench prints the worse range as inl_error_lsb and is run with
`signoff sim signoff/dryspan.toml model --corner slow --samples 20`. Three designs have been run
against the stretch, and each meets the 0.4 LSB row and misses the stretch.

| attempt | design | 20 samples at slow | outside 0.25 LSB | run |
|---|---|---|---|---|
| 1 | stage revision B, fine bits in the static order | 0.212 to 0.340 LSB | 16 | clean-clone CI run of 3cf0893 |
| 2 | fine rotation, fine and dither arrays as schematics | 0.219 to 0.294 LSB over 19 samples (sample 18 gave no value) | 9 | model bench in build/ on the rotation's first cut, ds_msb_array extracted |
| 3 | fine rotation, all three arrays extracted | 0.202 to 0.295 LSB | 12 | `signoff sim signoff/dryspan.toml model --corner slow --samples 20` in build/ before the final CI |

The first attempt lowered the stimulus noise (revision B of the stage). The second and third
rotate the fine elements with the configuration, which removes the fine bits' mismatch from the
estimate: over 5 samples the fine INL that the estimate carries fell from 0.046 to 0.103 fine
steps to 0.005 to 0.009 (`make fine-rotation`), while the worst error moved by less than the
spread between noise seeds.

What is left is noise. Without mismatch at slow the model reads at most 0.282 LSB over 20 noise
seeds, with a mean of the per-seed worst of 0.240 LSB (`make model-noise-floor` on 082cbbe), so
about one test in two misses 0.25 LSB even with perfect arrays. The ADC's own 0.25 LSB rms is
part of every search, and the stimulus adds 0.087 to 0.110 LSB rms above 32.6 Hz and 0.033 to
0.045 LSB rms of drift at slow. The stretch needs the stimulus noise and drift rows met on the
lower range first (their own attempts record), and the rotating feed for the span line.
