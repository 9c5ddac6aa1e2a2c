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
| 1 | -0.197 | -0.214 | -0.205 | -0.235 | -0.164 | +0.207 | +0.186 | +0.207 | 0 |
| 2 | +0.170 | -0.205 | -0.192 | -0.225 | +0.183 | +0.223 | +0.207 | +0.213 | 0 |
| 3 | -0.191 | +0.200 | -0.216 | +0.193 | -0.215 | -0.184 | +0.195 | +0.228 | 0 |
| 4 | +0.241 | -0.203 | -0.199 | +0.184 | -0.192 | -0.217 | +0.171 | -0.185 | 0 |
| 5 | -0.177 | -0.238 | -0.192 | +0.199 | -0.190 | +0.221 | +0.204 | +0.200 | 0 |
| 6 | +0.227 | +0.229 | +0.176 | +0.202 | -0.197 | +0.260 | -0.173 | -0.187 | 0 |
| 7 | -0.178 | -0.250 | -0.215 | -0.229 | +0.195 | +0.196 | +0.195 | -0.195 | 0 |
| 8 | +0.196 | -0.227 | +0.157 | -0.213 | +0.165 | -0.188 | -0.197 | -0.191 | 0 |
| 9 | -0.204 | +0.198 | -0.229 | +0.189 | -0.192 | -0.173 | +0.163 | -0.224 | 0 |
| 10 | +0.203 | -0.214 | -0.202 | -0.188 | +0.175 | +0.212 | -0.171 | +0.236 | 0 |
| 11 | -0.209 | -0.198 | +0.188 | +0.184 | +0.167 | +0.184 | +0.189 | -0.207 | 0 |
| 12 | -0.211 | +0.191 | -0.207 | +0.220 | +0.188 | +0.213 | -0.219 | -0.282 | 0 |
| 13 | -0.201 | -0.236 | -0.177 | +0.217 | -0.182 | +0.190 | +0.180 | -0.222 | 0 |
| 14 | +0.227 | -0.208 | +0.184 | -0.227 | -0.189 | +0.214 | +0.193 | -0.194 | 0 |
| 15 | -0.182 | -0.249 | +0.173 | -0.193 | -0.170 | -0.217 | -0.192 | +0.200 | 0 |
| 16 | -0.175 | -0.214 | -0.208 | -0.246 | +0.198 | -0.210 | +0.195 | -0.214 | 0 |
| 17 | +0.145 | +0.196 | +0.168 | -0.231 | -0.211 | -0.249 | +0.157 | +0.219 | 0 |
| 18 | -0.214 | +0.180 | -0.160 | -0.232 | +0.203 | +0.182 | +0.191 | +0.198 | 0 |
| 19 | +0.190 | -0.195 | +0.185 | -0.186 | -0.184 | +0.205 | +0.183 | -0.253 | 0 |
| 20 | -0.189 | +0.164 | -0.202 | -0.208 | +0.196 | +0.237 | -0.154 | +0.248 | 0 |

The worst of all is 0.282 LSB, and the mean of the per-seed worst
is 0.240 LSB.
