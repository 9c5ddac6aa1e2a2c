# Model noise floor

The model bench's search was run over 20 noise seeds on both ranges with one set of block
parameters, those of one run at the slow corner without mismatch, with ds_msb_array as extracted and
the other blocks as schematics. The table therefore shows the estimate's error from ADC noise
(0.25 LSB rms), stimulus noise, drift and fine quantization, with only the systematic errors of the
blocks beside them. The stimulus noise of these parameters, an estimate from .noise, is
42.5 uV rms (0.087 LSB) per sample and 16.0 uV rms (0.033 LSB) of drift on the upper range, and 26.9 uV rms (0.110 LSB) per sample and 11.0 uV rms (0.045 LSB) of drift on the lower range.
Each entry is the largest error of size over the 1023 transitions, with its sign, in LSB.

Made by `make model-noise-floor`.

| seed | bow upper | bow lower | segments upper | segments lower | random upper | random lower | missing_code upper | missing_code lower | clipped searches |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -0.192 | -0.201 | -0.194 | -0.243 | -0.166 | -0.212 | +0.193 | +0.225 | 0 |
| 2 | +0.176 | -0.211 | +0.196 | -0.232 | +0.179 | +0.204 | +0.201 | +0.215 | 0 |
| 3 | -0.190 | +0.215 | -0.226 | +0.185 | -0.206 | -0.192 | +0.192 | +0.230 | 0 |
| 4 | +0.208 | -0.217 | -0.199 | +0.203 | -0.203 | +0.213 | +0.172 | -0.199 | 0 |
| 5 | -0.171 | -0.232 | -0.190 | +0.211 | -0.183 | +0.222 | +0.186 | +0.197 | 0 |
| 6 | +0.212 | +0.232 | +0.172 | +0.199 | -0.185 | +0.250 | -0.178 | -0.178 | 0 |
| 7 | -0.179 | -0.273 | -0.200 | -0.227 | +0.197 | +0.192 | +0.192 | -0.206 | 0 |
| 8 | +0.190 | -0.213 | +0.160 | -0.222 | -0.168 | +0.192 | -0.193 | -0.189 | 0 |
| 9 | -0.200 | +0.200 | -0.261 | +0.197 | -0.195 | -0.172 | -0.156 | -0.229 | 0 |
| 10 | +0.197 | -0.208 | -0.202 | -0.202 | +0.176 | +0.215 | -0.187 | +0.251 | 0 |
| 11 | -0.181 | -0.189 | +0.190 | +0.182 | -0.168 | +0.188 | +0.205 | -0.218 | 0 |
| 12 | -0.201 | +0.198 | -0.221 | +0.210 | +0.193 | +0.195 | -0.209 | -0.275 | 0 |
| 13 | -0.195 | -0.238 | -0.166 | +0.200 | +0.169 | +0.197 | +0.188 | -0.215 | 0 |
| 14 | +0.219 | -0.198 | -0.173 | -0.215 | -0.192 | -0.200 | +0.189 | +0.187 | 0 |
| 15 | -0.182 | -0.251 | +0.169 | -0.201 | +0.176 | -0.217 | -0.183 | +0.212 | 0 |
| 16 | -0.184 | -0.214 | -0.212 | -0.236 | +0.188 | -0.199 | -0.189 | -0.194 | 0 |
| 17 | +0.148 | +0.185 | +0.173 | -0.229 | -0.202 | -0.254 | +0.155 | +0.220 | 0 |
| 18 | -0.208 | +0.165 | +0.176 | -0.239 | +0.186 | -0.175 | +0.204 | -0.209 | 0 |
| 19 | +0.195 | -0.203 | +0.187 | -0.192 | -0.186 | +0.210 | +0.192 | -0.239 | 0 |
| 20 | -0.178 | +0.171 | -0.192 | -0.212 | +0.204 | +0.230 | -0.160 | +0.258 | 0 |

The worst of all is 0.275 LSB, and the mean of the per-seed worst
is 0.242 LSB.
