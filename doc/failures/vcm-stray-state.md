# Bandgap released by its start-up circuit before it had started

At slow the stage could come up with both outputs near 0.27 V, a state that the model's transfer deck met when EN was high from time zero (see the note on transfer curves read before the stage had started). The supply-ramp bench starts that way on every run, so the state had to go, not be avoided.

An operating point of the transfer deck's stage at slow with mismatch sample 1 and EN high from time zero showed where it sat: VCM at 0.161 V, the bandgap's core at a quarter of its current, all of it through RAT and RAB, node A at 0.32 V, the diode QA carrying about 3e-17 A, and the amplifier's inputs SA and SB equal. The stage's common-mode loop followed the low VCM, which is why the outputs sat at 0.27 V. The start-up detector MSDT had its gate on A, and an NMOS of 1/1 um already conducts at 0.32 V, so it released the kick device MSKK long before the diodes conduct, about 0.75 V at -40 C. Between those two voltages the amplifier has no restoring force, and the mismatch offset set how long the core took to drift out, 50 to 200 us.

MSDT now compares currents instead of reading A. MSCP copies a quarter of the core's current into node Z against MSRF, a reference from the IVCM line, so the kick is released only once the core carries about three quarters of its current, where the diodes conduct. Sample 1 then lands at VCM = 0.589 V, and sample 2 as well, and the startup bench's final VCM is unchanged within 0.05 mV at tt, slow and fast, with VCM settling 2 to 4 us sooner (scratch copies of the netlists, schematics, before the change was taken in). The supply-ramp bench now fails a run whose VCM or output common mode ends more than 25 mV from 0.6 V.

## A second state, not explained

After the change, the agree bench's transistor deck at slow, which started at full supply with EN high from time zero, still read the outputs' common mode at 0.39 V at its first stair and held it there for the whole 2.5 ms run (agree bench at slow, schematics, ds_msb_array extracted). The operating point of the whole stimulus at slow reached the same way, run on in a short transient of our own, settled to VCM = 0.601 V within 50 us, so the state depends on how the transient starts and was not found. The deck now ramps its supply in 10 us with EN tied to it, as a chip powers up and as the supply-ramp bench does, and its stairs then read a common mode of 0.6 V at every corner. The state stays on the open list.
