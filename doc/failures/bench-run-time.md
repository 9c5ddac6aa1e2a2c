# Benches that spent their run time on restarts of the time step

The settled staircases (staircase-settled-reading) stopped the transient twice a check: once one interval before the stair's scheduled end, with `stop when time >`, and once at the end, with `stop when time =`. In the dc bench's own data of the clean-clone run of fbdd760 (tt, lower range, ds_msb_array extracted), one stair of 16 us took 116 time points: 36 to follow the switching and settle, and about 14 after each of the four extra checks that held it, because an exact stop is a breakpoint and ngspice restarts the step at about 1 ns after it, and because moving the schedule with `alter @vstair[td]` leaves the corner that was passed over as a stale breakpoint. The run took 15090 time points and 709 s of analysis, 116 a stair.

Three variants of the dc deck were run on that run's deck and cells, at tt on the lower range, one thread each:

- both stops made non-exact (`stop when time >` a twentieth of an interval before the end): 13047 points, still about 12 a check, since the stale corners remain;
- one stop a check, at the end, with the reading one interval earlier taken from the vectors already simulated, and the dwell raised from 8 to 12 us so that a stair is held less often: 7183 points and 253 s of analysis, 55 a stair;
- the same with the stair's edge slowed from 5 ns to 200 ns: slower than the 5 ns edge, and dropped.

## Fix

The dc bench, the model's transfer deck and the agree bench's transistor deck stop once a check, exactly at the stair's scheduled end, and interpolate the reading one interval earlier from the saved vectors. Their dwells are 12 us.

The first form of this, in the clean-clone run of 0c1db54, stopped at a twentieth of an interval before the end and took the earlier reading as the last sample at or before one interval back, up to a whole time step earlier than the measurement's. Where V_diff rings by a few uV as it settles, the two disagreed: the dc bench at tt on the upper range let 19 stairs go that the measurement then failed (stair 14 moved 1.69 uV in its last 2 us against the 1 uV bound; the deck had compared samples 3 us apart, 0.16 uV), and the agree bench's transfer deck at tt failed the same way. A stop a nanosecond before the end was tried next and fired on the first sample of the next edge, so a held stair came back as two runs of samples. The exact stop lands on the corner, which is a breakpoint of the stair source in any case, so it costs nothing more, and the deck now judges the same two readings as the measurement. The judged bound is unchanged: `tools/dsmeas/stairs.py` still measures every stair's drift over its last 2 us from the saved waveform. On the variant above the measurement read the same full scale (0.34802 V) and common-mode error (1.225 mV) as the run of fbdd760, and an I-to-V bend of 0.0037 against 0.0008 LSB, both far under the 0.04 LSB row; each stair is read within the same 1 uV bound, at a different point of its settling.

## The unit benches

The unit and array_unit benches ran `tran 10n 65u`, whose largest step is then the 10 ns print step, 6500 points at the least for 65 slots of 1 us. With a largest step of 50 ns, tt sample 1 of the unit bench (deck and cells of the clean-clone run of fbdd760) read a sigma of 0.42628% against 0.42625%, with the same mean (248.58 nA) and spread (2.0256%), in 3203 points and 83 s of analysis against 8318 points and 127 s. Both decks now set the 50 ns step.

## The loop bench

The loop bench's operating point converges only through ngspice's fallback transient, which each of its five ac analyses runs again; it ran for 300 us, and a run at slow took about 11 minutes. With 100 us, four times the start-up at slow, the bench at slow on the upper range (`signoff sim signoff/dryspan.toml loop --corner slow --at upper=1`, schematics, a copy of the deck) read the same margins, 98.46, 81.83 and 62.07 degrees, in about half the time, and its own check of the operating point against a short transient passed. The fallback is now 100 us.
