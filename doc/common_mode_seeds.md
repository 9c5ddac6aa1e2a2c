# Output common mode over mismatch seeds

Made by `make cm-seeds`, which runs the dc bench on the schematics over fixed mismatch seeds (seed N is sample N) and reads `cm_error_signed_mv` from each run. The limit is 25 mV of the output common mode from 0.6 V over every code, the specification's.

| corner and range | runs | with a figure | worst (mV) | mean (mV) | sigma (mV) | worst seed | verdict |
|---|---|---|---|---|---|---|---|
| slow upper=0 | 30 | 30 | -27.047 | -4.925 | 9.146 | 16 | missed |
| slow upper=1 | 30 | 30 | -27.363 | -5.297 | 9.613 | 16 | missed |
| tt upper=0 | 30 | 30 | -27.652 | -5.820 | 9.068 | 16 | missed |
| tt upper=1 | 30 | 30 | -27.833 | -6.064 | 9.505 | 16 | missed |

Every run gave its figure.
