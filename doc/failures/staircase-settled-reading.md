# Staircases read before they had settled

The dc bench held every MSB code for 5 us and read its last sample, and the model's transfer deck and the agree bench's transistor deck did the same with 5 us and 12 us. Read again by hand, the dc bench's own data (`signoff sim signoff/dryspan.toml dc --corner tt --samples 0` on the schematics of commit afc0482, ds_msb_array extracted) shows that V_diff was still moving when each code was read: by 18 uV (median) and up to 44 uV over the last 2 us on the lower range, and 32 uV and up to 82 uV on the upper one. Only the first code (80 us) and the turn at code 64 (20 us) had settled, to 0.2 uV. The lag grows with |V_diff| (about 200 ppm of V_diff over 2 us), which points to the bias lines recovering from each unit's switching rather than the loop itself, so the endpoint fit takes most of it out. With the band-limited stage the same fixed dwell read a false bend of 0.26 to 0.38 LSB (dc-bench-dwell).

## Fix

Each of the three decks now reads a stair once it has settled. v(stair) comes from one PWL source with every stair scheduled 8 us after the last (5 ns edges), and the controls, or the transfer deck's currents, follow it through behavioural sources whose corners fall on those edges. A `.control` loop stops the transient 2 us before each scheduled edge and again at the edge, and compares the two readings of V_diff. It lets the edge happen when they differ by less than 1 uV (dc bench and transfer deck) or 0.25 uV (agree bench), and otherwise holds the stair by moving the rest of the schedule 2 us later through the source's delay (`alter @vstair[td]`), reading again at the new edge. For a settling time constant up to 2 us what is left in a reading is then at most e^-1 / (1 - e^-1) of the bound, 0.6 uV or 0.0024 LSB of the lower range against the 0.04 LSB bend row. A stair that has lasted 40 us (60 us in the agree bench) is left unsettled, and the measurement fails it: `tools/dsmeas/stairs.py` checks every stair's drift over its last 2 us from the saved waveform and names the worst.

Several ways of moving the stair in the paused transient failed in ngspice 45, each with 'timestep too small' at the next step and a restart of the run from zero at the next `resume`. Altering the points of the stair's PWL source, or its DC value, failed within one to a few stairs, because the source schedules no breakpoints once it has passed its last point and the edge was then stepped over. A stair set by altering a divider resistor, smoothed by 5 ns to 1 us, failed after up to 64 stairs (the turn at code 64, where fine and dither switch together), as did a tanh step without breakpoints and no pause at all. Altering a source that drives nothing, and pausing every 2 us with the old PWL staircase, never failed. Moving the delay of a schedule that is known from the start keeps every corner a breakpoint.

## The deck's check against the measurement's

On the revised stage the agree bench at fast (`signoff sim signoff/dryspan.toml agree --corner fast --samples 0`, schematics, ds_msb_array extracted) failed one stair of 40: the deck had moved on after two readings within 0.25 uV, and the measurement, which interpolates the saved samples over the stair's last 2 us, read 0.273 uV. The deck now moves on at 80% of the bound that the measurement then judges (`DECK_SHARE` in `tools/dsmeas/stairs.py`), so a stair that only just passes the deck's two readings is held a little longer instead of being failed. The judged bound is unchanged.
