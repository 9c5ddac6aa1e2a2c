# Model: transfer curves read before the stage had started

The first 20-seed run of the model bench at slow gave 0.12 to 0.31 LSB for 14 seeds and 1.1 to 16.4 LSB for four others, and two seeds stopped in the block simulations. The curve of seed 5 had one stair 9 mV below its neighbours, where the error of 16.4 LSB sat.

The transfer deck started with EN high and the arrays' common-mode current fed in by current sources from time zero. At slow the operating point then came out with both outputs near 0.27 V, a state that the stage left only after 50 to 200 us depending on the seed. Most stairs of those curves were read in that state, and the stair during the escape was wrong by 9 mV. One seed's operating point did not converge at all, and another's noise deck, which starts from the transfer deck's last state, found its outputs at 0.28 V and stopped.

The deck now raises EN at 5 us, as the startup bench does, and ramps the common-mode current in from 5 to 25 us, as the arrays' own current follows VBP. The stage then settles by about 21 us at slow. Each stair is read only with the outputs' common mode within 50 mV of 0.6 V, and the agree bench reads its transistor codes the same way, so a stage that has not started stops the run instead of giving a curve. The same 20 seeds then read 0.12 to 0.31 LSB, and the seeds that had been right before gave the same figures.
