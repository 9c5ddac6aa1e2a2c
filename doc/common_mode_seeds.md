# Output common mode over mismatch seeds

Made by `make cm-seeds`, which runs the dc bench on the schematics over fixed mismatch seeds (seed N is sample N) and reads `cm_error_signed_mv` from each run. The limit is 25 mV of the output common mode from 0.6 V over every code, the specification's.

| corner and range | runs | with a figure | worst (mV) | mean (mV) | sigma (mV) | worst seed | verdict |
|---|---|---|---|---|---|---|---|
| slow upper=0 | 30 | 29 | +12.555 | +2.518 | 4.629 | 8 | missed |
| slow upper=1 | 30 | 29 | +13.112 | +2.745 | 4.793 | 8 | missed |
| tt upper=0 | 30 | 30 | +11.067 | +1.161 | 4.241 | 8 | met |
| tt upper=1 | 30 | 30 | +11.755 | +1.258 | 4.690 | 8 | met |

Runs that gave no figure:

- slow upper=0 seed 24: Error: RHS "before + share * (v(outp)[after] - v(outn)[after] - before)" invalid
- slow upper=1 seed 13: Error: RHS "before + share * (v(outp)[after] - v(outn)[after] - before)" invalid
