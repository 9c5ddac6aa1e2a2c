# Bandgap released by its start-up circuit before it had started

At slow the stage could come up with both outputs near 0.27 V, a state that the model's transfer deck met when EN was high from time zero (see the note on transfer curves read before the stage had started). The supply-ramp bench starts that way on every run, so the state had to go, not be avoided.

An operating point of the transfer deck's stage at slow with mismatch sample 1 and EN high from time zero showed where it sat: VCM at 0.161 V, the bandgap's core at a quarter of its current, all of it through RAT and RAB, node A at 0.32 V, the diode QA carrying about 3e-17 A, and the amplifier's inputs SA and SB equal. The stage's common-mode loop followed the low VCM, which is why the outputs sat at 0.27 V. The start-up detector MSDT had its gate on A, and an NMOS of 1/1 um already conducts at 0.32 V, so it released the kick device MSKK long before the diodes conduct, about 0.75 V at -40 C. Between those two voltages the amplifier has no restoring force, and the mismatch offset set how long the core took to drift out, 50 to 200 us.

MSDT now compares currents instead of reading A. MSCP copies a quarter of the core's current into node Z against MSRF, a reference from the IVCM line, so the kick is released only once the core carries about three quarters of its current, where the diodes conduct. Sample 1 then lands at VCM = 0.589 V, and sample 2 as well, and the startup bench's final VCM is unchanged within 0.05 mV at tt, slow and fast, with VCM settling 2 to 4 us sooner (scratch copies of the netlists, schematics, before the change was taken in). The supply-ramp bench now fails a run whose VCM or output common mode ends more than 25 mV from 0.6 V.

## A second state, not explained

After the change, the agree bench's transistor deck at slow, which started at full supply with EN high from time zero, still read the outputs' common mode at 0.39 V at its first stair and held it there for the whole 2.5 ms run (agree bench at slow, schematics, ds_msb_array extracted). The operating point of the whole stimulus at slow reached the same way, run on in a short transient of our own, settled to VCM = 0.601 V within 50 us, so the state depends on how the transient starts and was not found. The deck now ramps its supply in 10 us with EN tied to it, as a chip powers up and as the supply-ramp bench does, and its stairs then read a common mode of 0.6 V at every corner. What held the state is found below.

## What holds the second state

Run again on the agree bench's own slow deck (`signoff sim signoff/dryspan.toml agree --corner slow`, schematics, ds_msb_array extracted; the deck copied, the supply at full from time zero with EN tied to it, 150 us of transient and every node written at its end), the state came back: the outputs' common mode 0.3898 V from 40 to 148 us and VCM 0.2726 V, against 0.6020 V and 0.6009 V with the supply ramp. In ds_vcm at the end of that run, the start-up node Y sat at VDD, so the kick device MSKK was on, and it held VG equal to A: A, B, E2 and VG all at 0.5408 V, SA and SB both at 0.3785 V, Z at 0.054 V.

MSKK joins VG to A. Once it is on, MA is a diode-connected PMOS whose current flows into RAT and RAB; at slow and -40 C the two reach balance at 0.54 V, below the 0.77 V at which the diodes conduct. Without diode current the two halves of the core are the same resistors, so SA equals SB and the error amplifier has nothing to correct. MSCP, a quarter of MA, then carries less than MSRF's reference, so Z stays low, MSDT stays off, and Y stays high: the kick holds the very state that it should end. A supply ramp passes through this region with the diodes already conducting, and an EN edge releases VG from VDD, so neither meets it.

With MSKK's source moved from A to VSS in a copy of the same cells, the kick pulls VG towards VSS until the core carries its current. The same full-supply deck then read 0.6020 V of common mode at 40 and 148 us and VCM 0.6009 V, equal within 3 uV to the ramped deck, and the startup bench started the same way (EN high from time zero at full supply, a trial parameter of a copy of the bench) settled at tt, slow and fast within 12.3 us. But once started, that MSKK has its gate and source both at VSS and leaks into VG: at fast (1.32 V, 125 C) the copy's VCM settled at 0.6118 V against 0.5975 V with the source on A, with Y at 1 mV and Z high in both, so the kick was off and the 14 mV came from its leakage alone. The source on A was chosen for exactly this: once started its gate-source voltage is reversed. The change was therefore not taken in.

## Fix

MSKK's source is now the tap SA, at seven tenths of A. While the kick is on it pulls VG below A, so MA is no longer a diode at the balance point and the core's current rises until the diodes conduct; once started, SA sits above VG and the gate at VSS, so MSKK is reverse-biased as before. In the copies, the full-supply deck at slow then read 0.6020 V of common mode and VCM 0.6009 V, as with the supply ramp, and at fast the startup deck started the same way settled at VCM 0.59752 V, within 3 uV of the source on A. The startup bench now also runs started at full supply with EN high from time zero (`full_start = 1`), at every corner, with two project rows: the bias settled within 50 us counted from time zero (startup_full_supply) and the outputs' common mode within 25 mV of 0.6 V at the end of the run (startup_full_supply_cm), which the stray state, at 0.39 V, fails.
