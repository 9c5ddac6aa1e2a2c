# Fine rotation in the model

The fine array's 64 elements each have their own steering pair. Under configuration j, element e
takes place (e - 8j) mod 64 of the static order, and place p serves fine bit floor(log2(p + 1)),
so over the eight configurations every element serves every bit. Without the rotation each fine
bit keeps its own elements, and its error is the same under all 64 pairs. Here we run the model
bench's search over the same block simulations with the product controller and with a copy in
build/ whose elements keep the static order, to show what the rotation buys.

Made by `make fine-rotation MODEL_CONFIG=CONFIG`, where CONFIG was a copy of signoff/dryspan.toml whose cell lists also hold ds_fine_element and whose only layout key was ds_msb_array's, so the fine and dither arrays were schematics without wire loads (the signoff step of the target ran in one pass, and the search step was run again by hand with the same command after a fix to its file paths).

The block simulations are those of the model bench at the slow corner over 5 mismatch
samples, each block simulated as the target's configuration gives it (as extracted where it
has a layout key), and each sample's search uses the bench's own noise seeds. Each entry is the largest error of
size of the INL estimate over the 1023 transitions, 4 ADC profiles and both ranges, with
its sign, in LSB, full mode. The span is the fine array's whole current against two mean MSB
units. For the ideal span the elements and the unsteered current are scaled together until
they are exactly two mean MSB units, which leaves the elements' own mismatch in place.

| sample | fine span (%) | rotated | static | rotated, ideal span | static, ideal span |
|---|---|---|---|---|---|
| 1 | -0.186 | -0.237 | -0.242 | -0.228 | +0.253 |
| 2 | +0.028 | -0.249 | -0.267 | -0.248 | -0.266 |
| 3 | -0.025 | +0.279 | -0.240 | +0.279 | -0.244 |
| 4 | -0.719 | +0.286 | -0.281 | -0.263 | -0.275 |
| 5 | -0.079 | -0.248 | -0.283 | -0.246 | -0.294 |
| mean of size | | 0.260 | 0.262 | 0.253 | 0.266 |

The same search on the lower and upper range apart, worst of the samples:

| range | rotated | static | rotated, ideal span | static, ideal span |
|---|---|---|---|---|
| upper | +0.286 | +0.251 | -0.216 | +0.241 |
| lower | +0.279 | -0.283 | +0.279 | -0.294 |

The noise sets most of these figures, so we also take the fine array's INL as the estimate sees
it from each sample's element currents alone. The fine residue of a transition is nearly the
same under every pair, so the estimate carries the fine output averaged over the configurations
that the mode runs. Its INL is taken against the line through fine codes 0 and 63, which
leaves the span error out, and is given in fine steps (one fine step is 0.70 ADC LSB).

| sample | static | rotated, full mode | rotated, quick mode |
|---|---|---|---|
| 1 | 0.067 | 0.007 | 0.016 |
| 2 | 0.046 | 0.009 | 0.021 |
| 3 | 0.057 | 0.007 | 0.013 |
| 4 | 0.048 | 0.005 | 0.008 |
| 5 | 0.103 | 0.006 | 0.018 |

One element 5% high: the ideal stimulus (tests/cases/model_ideal.txt) with element 40 at
1.05 times its current, with the ADC's noise and without stimulus noise. Its fine INL is
0.025 fine steps in the static order, 0.005 rotated over the full mode and 0.006 over
the quick mode. The worst errors of the estimate are:

| stimulus | rotated | static |
|---|---|---|
| ideal | +0.208 | +0.208 |
| element 40 5% high | +0.203 | +0.200 |
