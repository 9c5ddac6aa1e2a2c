# Model noise floor

The model bench's search was run over 20 noise seeds with one set of block parameters, those
of one run at the slow corner without mismatch, with ds_msb_array as extracted and the other blocks
as schematics. The table therefore shows the estimate's error from ADC noise (0.25 LSB rms), stimulus
noise and fine quantization, with only the systematic errors of the blocks beside them. The stimulus
noise of these parameters, an estimate from .noise, is 0.137 mV rms (0.281 LSB)
on the upper range and 0.095 mV rms (0.389 LSB) on the lower one. Each
entry is the largest error of size over the 1023 transitions, with its sign, in LSB.

Made by the two steps of `make model-noise-floor`, run by hand with the model bench in a configuration of its own before it joined the sign-off configuration.

| seed | bow | segments | random | missing_code | clipped searches |
|---|---|---|---|---|---|
| 1 | +0.192 | +0.170 | -0.195 | +0.196 | 0 |
| 2 | +0.209 | -0.203 | -0.180 | -0.181 | 0 |
| 3 | +0.240 | +0.189 | -0.202 | +0.209 | 0 |
| 4 | -0.169 | -0.207 | -0.180 | +0.190 | 0 |
| 5 | -0.176 | -0.211 | -0.184 | +0.235 | 0 |
| 6 | +0.225 | -0.185 | -0.188 | +0.173 | 0 |
| 7 | -0.155 | +0.226 | -0.184 | -0.196 | 0 |
| 8 | -0.180 | -0.176 | +0.174 | -0.229 | 0 |
| 9 | -0.176 | -0.176 | +0.205 | -0.203 | 0 |
| 10 | +0.221 | +0.211 | +0.178 | +0.209 | 0 |
| 11 | +0.169 | +0.236 | -0.202 | +0.162 | 0 |
| 12 | -0.183 | +0.176 | -0.201 | -0.177 | 0 |
| 13 | -0.206 | -0.189 | -0.188 | -0.163 | 0 |
| 14 | -0.191 | -0.224 | -0.187 | -0.209 | 0 |
| 15 | -0.260 | -0.182 | -0.203 | -0.200 | 0 |
| 16 | +0.196 | -0.198 | +0.182 | -0.188 | 0 |
| 17 | +0.184 | -0.174 | +0.204 | -0.173 | 0 |
| 18 | -0.196 | -0.212 | +0.188 | -0.171 | 0 |
| 19 | +0.209 | -0.180 | +0.225 | -0.198 | 0 |
| 20 | -0.224 | -0.224 | -0.183 | -0.185 | 0 |

The worst of all is 0.260 LSB, and the mean of the per-seed worst
is 0.219 LSB.
