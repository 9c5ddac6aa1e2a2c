# Output common mode over mismatch seeds

Made by `make cm-seeds`, which runs the dc bench over fixed mismatch seeds (seed N is sample N) with the blocks as signoff/dryspan.toml simulates them, ds_msb_array extracted from its layout and the others schematic, and reads `cm_error_signed_mv` from each run. The limit is 25 mV of the output common mode from 0.6 V over every code, the specification's.

| corner and range | runs | with a figure | worst (mV) | mean (mV) | sigma (mV) | worst seed | verdict |
|---|---|---|---|---|---|---|---|
| tt upper=0 | 9 | 3 | -19.686 | -6.719 | 14.785 | 3 | missed |

Runs that gave no figure:

- tt upper=0 seed 1: no post.log: the simulation did not finish
- tt upper=0 seed 5: no post.log: the simulation did not finish
- tt upper=0 seed 6: no post.log: the simulation did not finish
- tt upper=0 seed 7: no post.log: the simulation did not finish
- tt upper=0 seed 8: no post.log: the simulation did not finish
- tt upper=0 seed 9: no post.log: the simulation did not finish
