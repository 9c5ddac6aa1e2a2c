Design review
=============

The plan was reviewed twice by readers who had no part in it, working concrete cases by hand
calculation. Every finding below was accepted. The first review's findings are R1 to R9 and the
second's are S1 to S5. The first working circuit was then reviewed from its netlists, benches and
a few short runs outside the locked corners (D1 to D7), and the revised plan once more (E1 to E5).
Once the whole specification stood, the stimulus was read again as a design, with runs in copies
of the project (G1 to G9), and the plan's revision B was reviewed (H1 to H5). G5, G8, G9 and H3
were taken with the fine rotation, after revision B of the stage. P1 was found later, by runs of
the project's own. No requirement was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The output's sign was not fixed. With SUMP fed back from OUTP, the first trial for k = 512
       under configuration 2 reads code 601, every bit is dropped and d = 0 with CLIP set.
     - Blocks the function
     - A 1 steers a unit into SUMP, whose Rf returns from OUTN, so OUTP - OUTN rises 2 I_u Rf per
       unit.
     - The dc bench prints fs_vpp = Vdiff(MSB 64) - Vdiff(MSB 0) signed, held by full_scale;
       ``tests/test_dc.py`` checks that an inverted transfer reads negative.
   * - R2
     - One step per cycle with ADC_CODE read on the next edge judges each trial on the previous
       trial's sample: k = 512 under configuration 2 returns 1536 instead of 1167, with CLIP low.
     - Blocks the function
     - A step is 1 + L cycles: trial on an edge, sample on the next edge, decision L cycles later.
     - Controller testbench at L = 0, 1 and 2 against a behavioural ADC of the same latency; the
       function bench's ADC samples on CLK with one cycle of latency.
   * - R3
     - After DONE, a change of K is seen only at a later edge, so for up to a cycle SUM of the old
       k reads as T of the new one.
     - Blocks the function (silent wrong record)
     - K, RANGE and QUICK are captured at the start and DONE is gated by their equality with the
       captured values.
     - Controller testbench changes each of K, RANGE and QUICK 1 ns after an edge with DONE high
       and requires DONE low at once and at the next edge.
   * - R4
     - An EN low of 2 to 17 us between edges, or with CLK stopped, is never sampled, and the
       search resumes on a collapsed output.
     - Blocks the function
     - EN low resets the controller asynchronously, the release passes two flip-flops and four
       idle cycles follow.
     - Controller testbench: a 15 us EN low between edges and an EN low with CLK stopped, each
       requiring DONE = 0 and SUM = 0 at once and the first trial on the sixth edge after EN.
   * - R5
     - The bandgap multiplies its amplifier offset by about 5, so a small input pair misses the
       25 mV common-mode row on real parts, and CI judges output_cm without mismatch.
     - Misses output_cm
     - N = 24 diodes. The first design (8/9 um pair) missed at -27.8 mV over 30 seeds, so the
       pair is now 16/16 um and the bandgap mirrors 12/24 um, and the OTA's common-mode path was
       sized up too (doc/failures/common-mode-mismatch.md).
     - dc bench at every corner in CI; `make cm-seeds` over 30 seeds at tt and slow, both ranges,
       on the schematics of 3cf0893 (revision B): worst +13.1 mV in 118 runs; two runs at slow
       found no operating point and gave no figure, an open item
       (doc/common_mode_seeds.md, doc/failures/dc-bench-seed-operating-point.md).
   * - R6
     - A fine array fed by two unit cells has a span error of 1.3 to 2.1% at 3 sigma, a sawtooth
       of up to 0.24 LSB that DDEM and dither do not remove.
     - Misses the model row's margin
     - The feed was 18 unit devices (6 parallel by 3 series). D1 and E1 replaced it with two
       single unit devices.
     - carry bench prints span_error_pct on each of its 30 samples; the model bench comes later.
   * - R7
     - The accuracy budget summed to 0.59 LSB.
     - Misses model_inl_error
     - Re-budgeted to 0.36 LSB.
     - The model bench over 20 seeds at the slow corner; it comes with the model and stands in
       the pending list.
   * - R8
     - A 1/8 um unit source has 0.81 to 0.93% sigma, and the worst of 10 samples reads about
       1.06%.
     - Misses array_unit_sigma
     - Unit source 2/16 um.
     - unit bench, 10 samples, on the schematic now and on the extracted array once it is drawn.
   * - R9
     - With bit 5 a unit cell and bits 0 to 4 from another, the carry error is 0.37 fine step
       sigma.
     - Misses fine_carry
     - A MOS divider built from one device geometry. Since D1 it is 64 equal 0.5/40 um elements,
       of which bit k takes 2^k.
     - carry bench, 30 samples: sigma 0.059 fine step (fine_carry).
   * - S1
     - An OTA gain that falls from 60 dB at mid-scale to 44 dB at the ends bends the transfer by
       about 1 LSB in an odd S, which the INL check at k = 512 and the model's straight line both
       miss.
     - Silent estimate error
     - The dc bench measures the I-to-V curve over the ADC span on both ranges and prints its
       endpoint-fit nonlinearity, held by the project row iv_nonlinearity at the 0.04 LSB budget.
       Applying the measured curve in the model comes with the model.
     - dc bench, every corner, both ranges.
   * - S2
     - A signed figure held only by a maximum passes a large negative error (an output common
       mode of 0.55 V prints -50 mV).
     - Silent row pass
     - cm_error_mv and both inl_error_lsb figures print the error of largest size as a magnitude;
       the signed value is printed beside it. agree.error_pct will do the same.
     - ``tests/test_dc.py`` and ``tests/test_function.py`` put a negative error larger than the
       positive one in both orders.
   * - S3
     - A faster permitted clock starts the search before the bias has settled.
     - Wrong SUM with DONE high
     - The idle count is the controller parameter IDLE_CYCLES, and the pin table requires
       (2 + IDLE_CYCLES) clock periods to cover 50 us, so CLK must be 8.4 us or slower with the
       default of 4, besides the settling time.
     - Controller testbench checks the sixth edge; startup bench holds the 50 us.
   * - S4
     - The bandgap's error amplifier and a replica-bias loop had no stability check.
     - Oscillating bias on real parts
     - The loop bench measures the bandgap loop by double injection at the amplifier output
       (pm_vcm_deg, project row of 50 degrees). ds_bias has no replica amplifier: its replica is
       a self-biased cascode, so there is no second loop.
     - loop bench, every corner.
   * - S5
     - K written just before an edge can leave the captured K updated but the restart missed, so
       DONE returns with the old SUM.
     - Silent wrong record
     - The mismatch of K, RANGE or QUICK against the captured values passes two flip-flops before
       it restarts the measurement, and still gates DONE directly. K, RANGE and QUICK must be held
       until DONE.
     - Controller testbench writes K 1 ps before an edge and requires DONE low and then the new
       k's SUM.
   * - D1
     - The fine array failed at hot: without mismatch the span error read +0.76% at tt, +1.24% at
       slow and +6.4% at fast, and the carry error -1.22 fine step at fast. Its divider took
       about 35 nA of junction leakage from the n-well at ff, 125 C, and lost gate current to
       VBPC at 27 C; the 3-series feed read 1.4% high at every corner.
     - Misses the model row at hot; misses fine_span
     - Feed of two single 2/16 um devices at a unit's drain voltage, split by 64 equal 0.5/40 um
       elements with their gates at VBPC, so leakage and gate current divide with the bit
       weights. Fed by an ideal 500 nA at ff, 1.32 V, 125 C it delivers 502.5 nA.
     - carry bench without mismatch at every corner, project rows fine_span_corners (within
       0.27%) and fine_carry_mean (within 0.05 fine step): -0.16, -0.09 and +0.16% and -0.0001,
       +0.013 and -0.003 step at tt, slow and fast on the schematic. fine_span over 30 samples
       stays pending (E1).
   * - D2
     - The I-to-V bend read 0.14 LSB at fast and 0.18 LSB at ff, 1.08 V, 125 C on the upper
       range. The off range switch leaked a current that follows OUTN - SUMP, and the loop gain
       fell at the ends of the swing.
     - Misses the I-to-V budget at hot
     - A T-switch whose middle node is held at VSS when off, so that the gate at the summing
       node sees fixed voltages; a second stage at 30 uA per side with an 8/2 um driver, which
       halves the first stage's swing. doc/failures/iv-bend-hot.md has the run that separated
       the two causes.
     - iv_nonlinearity at every corner on both ranges: 0.006 LSB at fast, 0.009 at ff, 1.08 V,
       125 C (schematic).
   * - D3
     - The loop bench's AC analyses linearised about an operating point that nothing checked.
     - Weakens a test
     - The loop bench prints OUTP, OUTN, SUMP, SUMN and VCM, and its measurement gives no margin
       unless the point agrees with the end of a transient within 2 mV and sits at mid-scale.
       At slow the fallback transient had not settled the bandgap; it now runs 100 us (300 us gave the
       same margins at slow, doc/failures/bench-run-time.md).
     - loop bench at every corner; ``tests/test_loop.py`` moves each node by 50 mV and must fail.
   * - D4
     - benches/dc.sp and benches/power.sp held about 600 lines of generated PWL sources with no
       generator in the project.
     - Weakens a test
     - ``tools/dsmeas/stairs.py`` writes build/bench/dc_codes.spice and power_codes.spice, which
       make builds and the decks include; each says that it is generated.
     - make all from a clean clone; ``tests/test_stairs.py``.
   * - D5
     - ds_bias kept a VCM port that nothing inside used.
     - Misleading
     - Port removed; ds_stimulus and the benches follow. The dc measurement also accepts
       SIGNOFF_UPPER written as 1.0.
     - Reading of the netlist; ``tests/test_dc.py`` for the parameter.
   * - D6
     - The dc bench ran about 17 minutes on the upper range at tt and set the length of the sign-off
       run.
     - Weakens CI
     - Two staircases instead of four (up with fine and dither low, down with both high), 5 us a
       code: 740 us of transient instead of 1450 us, about half the time points.
     - The sign-off run's wall time in the README.
   * - D7
     - The function bench's ADC quantized the live output, so its bits switched between clock
       edges, and with a missing code at mid-scale the transient stopped with 'timestep too
       small'.
     - The function bench fails on a real ADC fault
     - A master-slave track-and-hold samples the output on the rising edge of CLK, and the code
       is latched onto the pins on the falling edge (doc/failures/bench-adc-live-quantizer.md).
     - function bench with both cases of ``tests/cases``, the bow and the missing code 511, at
       every corner (rows function_missing_code_found and function_missing_code_inl).
   * - E1
     - A feed of two unit devices has about 0.30% sigma, and a split of a larger feed keeps one
       branch's error, so a static feed cannot hold 30 samples within 0.27%.
     - Misses a budget
     - The static feed was made free of systematic error (D1). Three recorded attempts
       (doc/attempts/fine-span.md) miss the 30-sample row, the best with -0.55 to +0.25%;
       the feed taken from the thermometer's next two units is the route, and it waits until
       the whole specification stands.
     - carry bench's span_error_pct over 30 samples (fine_span, pending); the model bench over 20
       seeds at slow, once built.
   * - E2
     - The accuracy budget does not close. Per pair the found code carries 0.25 LSB of ADC noise,
       0.21 LSB of fine quantization and up to 0.2 LSB of stimulus noise, and after 64 pairs and
       the endpoint fit the worst of about 20,000 values is near 0.25 LSB, so with the span line
       the lines add to 0.44 LSB.
     - Misses a budget
     - T_1 and T_1023 are measured eight times each and the endpoint fit runs through their
       means. The stimulus noise is held to 0.1 LSB rms on both ranges as project rows, an
       estimate from .noise integrated from 32.6 Hz to 10 MHz.
     - model bench over 20 seeds at slow (model_inl_error); `make model-noise-floor`, the model
       without mismatch over 20 noise seeds (doc/model_noise_floor.md); the agree bench prints
       the noise of both ranges at every corner (stimulus_noise, stimulus_noise_lower, pending:
       0.28 and 0.39 LSB rms at slow).
   * - E3
     - No CI run measured the fine array at fast.
     - Weakens a test
     - Carry without mismatch at every corner (D1's rows); the model bench once at tt and once at
       fast, outside CI.
     - fine_span_corners and fine_carry_mean at tt, slow and fast; the model runs at tt and fast in
       doc/model.md.
   * - E4
     - The agreement row (0.1% of full scale, 0.70 mV) cannot see a wrong fine array in the model.
       A fine span 6% off moves the output by at most 0.66 mV, yet it is a 1.3 LSB sawtooth in the
       estimate, and a carry two steps off is 0.68 mV.
     - Weakens a test
     - The agree bench also compares, at MSB 32 and dither 4 on both ranges, the fine span
       (F = 0 to 63) of model and transistors to 0.05% and the major carry step (F = 31 to 32) to
       0.02 fine step, as project rows.
     - model_fine_span and model_carry at every corner. ``tests/test_agree.py`` scales the fine
       array by 1.02 and sees error_pct under 0.1 with a 2% span error. The same scaling of the
       fine bits in the parameter file of an agree run at slow read error_pct 0.031, a span error
       of 2.00% and a carry error of 0.0196 fine step: the span row fails, and the carry row, which
       a uniform scale moves by exactly 2% of a step, sits at its edge.
   * - E5
     - F4, configuration j started at unit 4j instead of 8j, is invisible to a bench that checks
       SUM with equal unit currents, because the output depends only on how many units are on.
     - Weakens a test
     - The logic bench checks T, D and, since the fine rotation, every element line E at every
       cycle against the rules (u - 8j) mod 64 < d_M and e' = (e - 8j) mod 64, and also runs the
       model with unit 5 10% high and predicts every pair's code and SUM exactly.
     - logic bench (logic_bench row): 0 failures in 621320 checks on the controller with the
       rotation (run in build/ on the schematics); with the F4 patch, which now moves the start
       of both T and E, the bench fails; planted fault F4 in the sign-off.
   * - G1
     - The model's noise never varied. In the Verilator build both seeded generators returned one
       constant draw, because Verilator hands a package task's ``inout`` state to the task as a
       zeroed local, so the endpoint fit removed the noise and every model figure carried none.
     - The headline figure was never measured
     - The generator is a function that returns the new state, and each model updates its own state
       (failure note model-noise-constant).
     - ``make test`` runs the Verilator and the Icarus model with two seeds and fails when their
       sums agree, and fails when the eight sums of T_1 or T_1023 of one run under noise are all
       equal, for the stimulus noise, the ADC noise and the drift term alone; model_inl_error rerun
       in CI with working noise.
   * - G2
     - The model bench ran the upper range only, yet the lower range has about 1.5 times the
       stimulus noise in its own LSB.
     - Misses model_inl_error
     - The model bench runs the full and the quick mode on both ranges, and inl_error_lsb is the
       worse range.
     - model bench, 20 samples at slow, prints inl_error_upper_lsb and inl_error_lower_lsb beside
       inl_error_lsb (row model_inl_error).
   * - G3
     - The stimulus-noise estimate left out the arrays' capacitance at the summing nodes and
       stopped at 10 MHz, although the ADC's sampler sees the stage's noise up to its own
       bandwidth: 0.69 LSB rms on the lower range from 32.6 Hz to 1 GHz at tt.
     - Misses the noise rows by more than thought
     - The noise rows take the .noise of V(OUTP, OUTN) of the whole stimulus, arrays included, with
       2 pF per side, from 32.6 Hz to 1 GHz. The stage's revision B adds an RC filter at the
       outputs and resizes the flicker sources (H1).
     - stimulus_noise and stimulus_noise_lower at tt, slow and fast, from the agree bench's block
       simulations; the attempts record on stimulus noise.
   * - G4
     - Nothing below 32.6 Hz was in the model, yet a whole test takes 32 s, and a drift between the
       endpoints, measured first, and the later transitions is not averaged.
     - The estimate is optimistic
     - The model adds the spectrum from 0.03 to 32.6 Hz as a slow term, one first-order process per
       half decade, and measures T_1 and T_1023 at intervals through each mode.
     - model bench (drift_upper_uv and drift_lower_uv printed); ``tests/test_stimulus_model.py``
       checks the drift's variance and correlation time and its variation with the seed; the
       datasheet's test procedure.
   * - G5
     - The fine array's bit errors were not averaged: the fine residue of a transition is nearly the
       same under all 64 pairs, so an error of a fine bit lands in every pair and no rotation of
       the MSB array removes it.
     - Misses the stretch row
     - Every one of the fine divider's 64 elements has its own steering pair, driven by E[63:0].
       Under configuration j element e serves bit floor(log2(e' + 1)) of the rotated order
       e' = (e - 8j) mod 64, and e' = 63 is the remainder, low, so over the 8 configurations bits
       3 to 5 take exactly 1/8, 1/4 and 1/2 of the feed. The search and the sum are unchanged. The
       drawn array centres every class e mod 8 (ds_fine_array sign-off).
     - model row, 20 samples at slow on both ranges, and model_inl_error_corners; the logic bench
       checks E at every trial; ``make fine-rotation`` (the fine INL that the estimate carries
       falls from 0.046 to 0.103 fine steps in the static order to 0.005 to 0.009 rotated over 5
       samples, and one element 5% high from 0.025 to 0.005 fine steps).
   * - G6
     - Power was 126 uW against the 90 uW stretch row, 72 uW of it in two class-A output stages
       of 30 uA each.
     - Misses the stretch row
     - Not fixed. Output stages of 12 and 14 uA read 83 uW but an I-to-V bend of 0.58 to 0.70 LSB
       at fast, because the weaker driver lets the first stage's output swing until the folded
       branch's sink leaves saturation. 30 uA lost the top of the span in the function bench at
       slow. The stages run 22 uA, with a bend of 0.053 LSB at fast (pending), and a class-AB
       stage is the route (attempts record on stimulus noise).
     - power row at tt (power_stretch, printed); iv_nonlinearity at every corner (pending at
       fast); function rows at slow.
   * - G7
     - At slow the stage could rest with both outputs near 0.27 V. The cause was the bandgap: its
       start-up detector read node A, which an NMOS already sees at 0.32 V, so the kick was
       released before the diodes conducted and VCM sat at 0.16 V.
     - May not start
     - The start-up detector compares a copy of the core current against a reference from the IVCM
       line, so the kick ends only once the core runs. A second state, met when a run starts at
       full supply with EN high, was held by the kick itself: it joined VG to A, where the core
       balanced at 0.54 V below the diodes with the amplifier's inputs equal. The kick now joins VG
       to the tap SA, below A, and is reverse-biased once started (failure note vcm-stray-state).
     - the supply-ramp bench at tt, slow and fast (rows ramp_startup and ramp_early_trials), which
       fails a run whose VCM or output common mode ends more than 25 mV from 0.6 V; the startup
       bench started at full supply with EN high at every corner (rows startup_full_supply and
       startup_full_supply_cm); startup and loop at every corner.
   * - G8
     - A clean-clone .ci/run took 74 to 79 minutes, most of it six function runs of 23 to 26
       CPU minutes, and every block drawn later adds an extraction.
     - CI at risk
     - The function bench's time is model evaluation at about 3.4 iterations a time point. It now
       keeps ngspice's own transient tolerance with its bridges present (xtrtol 7), gives the
       falling clock edge and the bench ADC's code edges 1 us, and uses KLU, with every figure
       unchanged; the bandgap's AC runs in the loop bench skip the fallback transient. F1 is
       judged on the startup bench's common-mode row and F2 on the model row without mismatch at
       every corner, which reruns 3 short runs in place of 6 and 20, and the drawn arrays' own
       sign-offs run beside the stimulus's (failure note bench-run-time).
     - the README's CI time from a clean-clone run, bench by bench.
   * - G9
     - Two results were unexplained: at slow the bandgap loop's margin differed between the
       ranges, and the I-to-V bend rose from 0.003 to 0.020 LSB at tt with the extracted array.
     - Unexplained margin
     - The margin: at slow every operating point came from ngspice's fallback transient, whose
       last steps stayed in the AC matrix at the bandgap's high-impedance gate node, and RANGE
       changed those steps. The bandgap's copy now has its own supply and EN, the stage is held
       off for its AC runs, and the margin reads 55.7 deg on both ranges at slow (failure note
       vcm-margin-range). The bend: the dc bench of that time read every code after 5 us, before
       the stage had settled with the extracted array's loads; held 20 us it read 0.001 LSB, and
       the settled staircase reads the same bend extracted and as a schematic (failure note
       iv-bend-extracted).
     - vcm_phase_margin at every corner on both ranges; iv_nonlinearity at every corner.
   * - H1
     - The 0.1 LSB row on the lower range lies below the floor that 2 pF per side sets, because
       above the loop's crossover each driver is a diode through its Miller capacitor and its noise
       reaches the output up past 10 MHz.
     - Misses the noise rows whatever the loop does
     - An RC filter between the stage and the pins, 27.4 kOhm per side and 28 pF across OUTP and
       OUTN, with the loop closed at the stage's side. The flicker sources were lengthened, the
       bias reference's NMOS family made 1/32 um and the replica doubled. The rows are still missed
       on the lower range and at fast on the upper range, after seven recorded attempts of revision
       B.
     - stimulus_noise_lower and stimulus_noise at every corner (pending with the best figure); the
       attempts record on stimulus noise.
   * - H2
     - Noise below 32.6 Hz had no row: about 0.12 LSB rms on the lower range from 0.03 to 32.6 Hz.
     - Can fail the model row on the lower range
     - Project rows stimulus_drift and stimulus_drift_lower at 0.03 LSB rms, the flicker sources
       sized for them, the model's slow term, and the endpoints measured at intervals.
     - stimulus_drift and stimulus_drift_lower at every corner (pending where missed); model bench
       with its slow term.
   * - H3
     - The rotation makes every fine bit an exact share of the feed, but the feed, two unit
       devices, still differs from two mean MSB units, a sawtooth that the budget had dropped.
     - The stretch row's support
     - The span line is back in the budget. The rotating feed is the step after this one, and
       fine_span stays pending with its best figure.
     - ``make fine-rotation``: over the same 5 samples at slow the rotated estimate reads a mean
       worst of 0.260 LSB as built and 0.253 LSB with the span made ideal (the fine array as a
       schematic); the model row.
   * - H4
     - With EN tied high the controller was never cleared, so after a supply ramp it could skip its
       idle wait or raise DONE on a random SUM.
     - A safety self-test gives a false result after power-up
     - A power-on reset in ds_bias gives READY, low while EN is low and for about 36 us after the
       bias starts; the controller is held in reset while EN or READY is low (failure note
       controller-reset-enable-tied). READY senses no supply level, so EN may be tied high only
       where VDD rises as fast as the ramp bench's 10 us. There are no bias-line filters for it to
       bypass, because a filter resistor of megaohms carries the gates' leakage (attempts record
       on stimulus noise).
     - the reset test with EN high from time zero and READY released alone, and its test bug
       ``tests/faults/reset_ignores_ready.patch``; the supply-ramp bench with the controller
       present at every corner (ramp_early_trials).
   * - H5
     - A narrower loop breaks the benches that read a staircase after a fixed dwell: a 5 us stair
       read a false bend of 0.26 and 0.38 LSB at 160 kHz.
     - False bend; CI time
     - The dc bench, the model's transfer deck and the agree bench's transistor deck move to the
       next stair only once two readings agree within a stated bound. They stop once a check,
       exactly at the stair's end, and interpolate the reading one interval earlier as the
       measurement does, so the deck and the measurement judge the same two readings (failure
       note bench-run-time).
     - iv_nonlinearity and model_agreement at every corner; ``tests/test_dc.py`` and
       ``tests/test_stairs.py``; the README's CI time.
   * - P1
     - The loop deck's current ratio had the wrong sign, so the differential margins of every
       earlier record read 8 to 10 deg high.
     - False margin
     - The current into the forward side is -i(vzp).
     - the known-loop case in ``tests/test_loop.py``
