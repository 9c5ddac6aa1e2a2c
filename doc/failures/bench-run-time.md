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

## The function bench

The function bench is the longest run of CI. In the clean-clone run of 3cf0893 its six runs took 20 to 24 minutes each, and the three with the missing-code case are the last that the sign-off starts, so they set the end of the spec group. The runs below were made on the tree of 8fb123b with ds_msb_array extracted, on the bow case, one thread each and three runs at a time (`signoff sim signoff/dryspan.toml function --corner tt --samples 0 --at adc_case=0`, and slow). The shorter variants are copies of that run's deck cut to 0.6 ms (30 clock periods, the start-up and the first 24 periods of the first search), run directly with ngspice 45.

### Where the time goes

At tt the bench took 598 s of analysis for `tran 1u 6.2m`: 36984 time points, of which 4495 were rejected, and 123945 Newton iterations. Of that, 521 s went into loading the matrix, which is the model evaluation of about 1300 PSP devices (the extracted MSB array, the fine and dither arrays, the OTA, the bias and the bandgap), and only 54 s into factoring and solving. Each iteration costs the same whatever the circuit does, so the run time follows the number of iterations, 3.4 a time point. At slow the figures were 605 s, 37948 points and 125558 iterations.

A clock period of 20 us took 96 accepted points on average. In the short copy they fall as follows.

| part of the period | points |
|---|---|
| first 20 ns after the rising edge, where the controller's new trial switches the arrays | 35 |
| 20 ns to 2 us after it, the output settling | 19 |
| the rest of the high half, at the largest step of 1 us | 10 |
| first 200 ns after the falling edge, which only the bench ADC uses | 20 |
| the rest of the low half | 12 |

Every corner of a source and every bridge edge is a breakpoint, after which ngspice restarts the step at a tenth of the interval to the next one and can at most double it each point. A 5 ns clock edge therefore costs about 20 points before the step is back at 1 us, even in a waiting cycle in which nothing else moves. On top of this, ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, which makes the step control about twice as strict as in the benches without bridges.

### What was cut

Each change was run on the short copy and judged by the held samples, v(held2) 300 ns after every falling edge, which is what the bench ADC quantizes. A copy with a largest step of 0.25 us served as the reference.

| short copy (0.6 ms, tt) | time points | iterations | held samples against the deck, largest difference | against the reference |
|---|---|---|---|---|
| deck as it was | 3769 | 12137 | | 0.61 uV |
| trtol back at 7 (`set xtrtol=7`) | 2618 | 8553 | 0.07 uV | 0.54 uV |
| trtol at 7 and a largest step of 5 us | 2295 | 7795 | 7.8 uV | 7.7 uV |
| trtol at 7, clock edges of 100 ns, code edges of 200 ns and a largest step of 2 us | 2227 | 7582 | 2.0 uV | 1.9 uV |
| trtol at 7, clock falling edge and ADC code edges of 1 us | 2416 | 8116 | 0.06 uV | 0.55 uV |
| the same with the KLU solver | 2418 | 8064 | 0.13 uV | 0.55 uV |
| reference, largest step 0.25 us | 5364 | 15755 | 0.61 uV | |

The deck now sets `xtrtol=7`, the default of every bench without bridges, and uses KLU, which halves the time spent factoring and solving, about 4% of the run. The deck has no .noise, which KLU breaks. The clock's falling edge takes 1 us and the bench ADC's code edges take 1 us, because only the bench ADC's hold and latch use that edge and the controller reads the code half a period later. The rising edge, which the controller and the first stage of the hold use, stays at 5 ns. The largest step stays at 1 us, because 2 us moved the held samples by up to 2 uV, three times the deck's own difference from the reference, and that can move a decision that sits near a code edge.

The whole bench on the same tree then read the same figures at both corners, in a third fewer iterations. Its analysis time also depends on how busy the machine was. The load time per iteration was 4.2 ms in the runs before, and 4.4 to 4.9 ms in the runs after.

| run, bow case | before | after |
|---|---|---|
| tt: found, SUM of T_1, T_512, T_1023, INL error | 12, 1724, 4680, 7616, 0.2633 LSB | 12, 1724, 4680, 7616, 0.2633 LSB |
| tt: time points (rejected), iterations | 36984 (4495), 123945 | 24039 (2581), 80462 |
| tt: analysis time, of it factoring and solving | 598 s, 54 s | 441 s, 22 s |
| slow: found, SUM of T_1, T_512, T_1023, INL error | 12, 1900, 4680, 7440, 0.1531 LSB | 12, 1900, 4680, 7440, 0.1531 LSB |
| slow: time points (rejected), iterations | 37948 (4575), 125558 | 24431 (2663), 81102 |
| slow: analysis time, of it factoring and solving | 605 s, 54 s | 443 s, 22 s |

Before KLU was taken in, the same runs took 405 and 395 s of analysis with 80509 and 80659 iterations, at 4.4 ms of load per iteration. The deck without KLU also read the same figures at fast (found 12, INL error 0.2088 LSB) and with the missing-code case at tt and slow (12 found, 0.1536 and 0.1315 LSB), as CI 3cf0893 did (0.21, 0.15 and 0.13 LSB), in 80208 to 83790 iterations.

### Tried and left

The other candidates made no difference, each on a run of the short copy:

- A second copy of the bench ADC's quantizer (position, code and the ten floor() bit sources, driving nothing) left the points and iterations exactly as they were, so the quantizer's steps cost nothing. The tracking sources follow the clock smoothly and are two sources beside 1300 transistors.
- Removing the 1 TOhm shunt (rshunt) gave 7930 iterations against 7958 with it, so it stays for the start-up stall it was put in for (bench-startup-stall).
- Saving three more vectors (OUTP, OUTN and the held sample) left the points and iterations the same. The deck saves only the 31 nodes that the measurement reads.
- Controller output edges of 20 ns rather than 2 ns (in the top's bridges, `spice/dryspan.spice`) took 8257 iterations against 7958, so the edge rate of the logic is not what costs.
- Clock edges of 100 ns on both sides took 7958 iterations, 2% fewer than the chosen shape, and a falling edge of 200 ns with code edges of 200 ns took 8366. We kept the 5 ns rising edge, on which the ADC samples and the controller acts.

The controller's idle time costs little. The start-up before the first search and the waits from each DONE to the next change of K take 0.29 ms of the 6.2 ms, and 6% of the points. Running the three searches as three runs side by side would cut the run's wall time to about a third, at 6% more CPU for the start-up that each run repeats, but the rows count all twelve searches of one run, so that needs rows per search.

## The loop bench at slow

The bandgap's two AC runs now find their operating point with the stage switched off (vcm-margin-range), so at slow they no longer go through the fallback transient. A run at slow took 170 s against 224 to 229 s for the bench as it was, and tt and fast, where gmin stepping finds the point, are unchanged (`signoff sim signoff/dryspan.toml loop --corner slow --samples 0 --at upper=0,1`, and the same deck before the change run directly with ngspice, one thread each). The differential and common-mode margins read the same, 98.71 and 81.72 deg on the lower range and 98.46 and 81.83 deg on the upper one.

## The settle and unit benches, tried and left

The settle bench's largest step is its 20 ns print step. With larger steps the same run at tt read a shorter settling time, because the band crossing is interpolated between points further apart. A copy with a 5 ns step served as the reference.

| settle bench, tt, upper range | points | t_settle_us |
|---|---|---|
| largest step 5 ns | 18073 | 11.2663 |
| 20 ns, as the deck is | 4599 | 11.2657 |
| 50 ns | 1920 | 11.2633 |
| 100 ns | 1042 | 11.2531 |

A 50 ns step would take 2.4 times fewer points and read 3 ns short, five times the present step's own difference from the reference, so the deck stays at 20 ns.

The unit bench was also tried as a DC sweep of one unit at a time, as the arrays deck does it. Every one of its 65 points needed dynamic gmin stepping, so two samples at tt took 63 and 53 s against 40 and 41 s for the transient, and the sigma read 0.42277% and 0.41759% against 0.42628% and 0.41821%. The transient was kept.

## The model, dc and agree benches

The model bench was run at slow for two samples (`signoff sim signoff/dryspan.toml model --corner slow --samples 2`, one run at a time beside two others). A sample took 32 to 42 s in its block simulations, 9 to 11 s in the Verilator build and 10 to 13 s in the model's runs. Of the block simulations, the arrays deck took 15 s: its 74 DC points need 36 Newton iterations each, because every point switches one element off and the next one on by a whole supply step. The transfer deck took 8 s on the upper range and 11 s on the lower one, and the whole-stimulus noise deck 5 and 4 s. No single deck dominates, and nothing was cut.

The dc bench at tt took 8123 time points (1245 rejected) and 26755 iterations on the lower range, and 11283 points and 33599 iterations on the upper one, with the array extracted. Each iteration costs about 40% more with the extracted array than with its schematic, at the same number of iterations, which is the cost of the extraction's 2113 capacitors and their nodes. The dwell and the 1 uV bound leave no step to take out.

The agree bench at tt (`signoff sim signoff/dryspan.toml agree --corner tt --samples 0`) took 201 s: 102 s in the arrays deck, 16 s in the transfer and noise decks of both ranges, and 83 s in its transistor staircase. At tt the arrays deck needs dynamic gmin stepping at 68 of its 74 DC points, where at slow Newton converges from the last point at all but the first, so it takes 82 to 102 s against 15 s. A copy with the DC iteration limit raised to 200 (`itl2`) still stepped gmin at the same 68 points and took longer, and so did a copy that swept in half steps, so that each point switches one element only. That deck is shared with the model bench, which runs it at slow only, and nothing was changed in it.

## Planted faults

A planted fault reruns its row at every corner, or over all its samples. Two of the three faults reran long benches in CI: F1 the dc bench at every corner on both ranges (6 runs) and F2 the model bench's 20 samples. Both faults were also run against a shorter row on the same figure, on patched copies of the tree of 8fb123b.

| fault | row | faulty copy | clean tree |
|---|---|---|---|
| F1, CMFB inputs swapped | startup_full_supply_cm (startup bench, full_start = 1), tt | 580.8 mV, against 25 mV | 1.1 mV (CI 3cf0893) |
| F2, fine top bit at three quarters | model.inl_error_lsb at slow without mismatch, a row added to a copy of the configuration | 6.19 LSB, against 0.4 LSB | 0.227 LSB |

The startup bench takes about a minute a corner and the model bench one run, against six dc runs of up to 7 minutes and twenty model runs.

## Run time, bench by bench

The table gives CPU minutes summed over a bench's runs in the clean-clone CI run of 3cf0893 and an estimate for the present decks, scaled by the ratio of analysis time measured here at tt and slow (function 0.65 in iterations, loop at slow 0.75 in run time). The benches not listed are unchanged.

| bench | runs | minutes, all runs, before | minutes, all runs, after (estimate) | minutes, longest run, before | minutes, longest run, after (estimate) |
|---|---|---|---|---|---|
| function | 6 | 136.7 | 89 | 23.9 | 16 |
| loop | 6 | 19.8 | 15 | 8.8 | 6.6 |

Signoff starts the runs in the order of the rows, those of the locked file first, so the three function runs with the missing-code case, a project row, start after every other run of the spec group. Replaying that order on 8 cores with the minutes above gives 51.5 minutes for the spec group before, against the 51.2 that CI measured, and about 40 minutes after, of which the last function run takes the final 15.
