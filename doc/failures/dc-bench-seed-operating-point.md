# dc bench: no operating point at slow for two mismatch seeds

In `make cm-seeds` on commit 3cf0893 (120 dc runs on the schematics, 30 seeds at tt and slow on both ranges), two runs gave no figure: seed 24 at slow on the lower range and seed 13 at slow on the upper range. In both, ngspice's operating point failed in every form it tries: dynamic and true gmin stepping, source stepping, and the transient fallback, which stopped with 'Timestep too small; initial timepoint: trouble with' the bandgap's unit diode QA (ds_vcm). The operating point of seed 13 alone (`op` on a copy of its deck, ngspice 45, one thread) failed the same way, with every node voltage nan. The other 118 runs, and every corner of the clean-clone CI run of 3cf0893, found their operating points.

## A second fault, in the deck

After the failed `run`, the dc deck's control loop went on: its readings of `time` and `v(outp)` failed, it counted the check, and `resume` started the whole analysis again, operating point first. Each run repeated the failed operating point 134 to 135 times until signoff's 60-minute limit for the bench ended it, so each of the two runs cost an hour of a core. The model's transfer deck and the agree bench's transistor deck carry the same loop.

## Status

Not fixed. The cause of the failed operating point was not found; the dc bench starts with EN high at full supply, where the bandgap's start-up has the least help, and the two failures come at slow only. The loop should end at once when the transient gives no samples, so that such a run fails within a minute. Both stay on the pending list (common_mode_seeds).
