# Output common mode over mismatch seeds

Made by `make cm-seeds`, which runs the dc bench on the schematics over fixed mismatch seeds (seed N is sample N) and reads `cm_error_signed_mv` from each run. The limit is 25 mV of the output common mode from 0.6 V over every code, the specification's.

| corner and range | runs | with a figure | worst (mV) | mean (mV) | sigma (mV) | worst seed | verdict |
|---|---|---|---|---|---|---|---|
| slow upper=0 | 30 | 30 | -10.082 | -2.597 | 3.333 | 16 | met |
| slow upper=1 | 30 | 30 | -10.370 | -3.050 | 3.744 | 16 | met |
| tt upper=0 | 30 | 30 | -9.632 | -2.471 | 3.236 | 16 | met |
| tt upper=1 | 30 | 30 | -9.822 | -2.742 | 3.698 | 16 | met |

Every run gave its figure.
