# Dryspan

Dryspan is an on-chip stimulus for the linearity self-test of a 10-bit ADC, on IHP SG13G2 at
1.2 V. A current-steering DAC drives a fully differential transimpedance stage, and a small
controller binary-searches, for a preset code k, the DAC code that sits just below the ADC's
transition T_k. The 64-unit thermometer array is rotated through 8 evenly spaced start points
(deterministic dynamic element matching, DDEM) and shifted by 8 dither levels, and the codes
found are summed. The sum estimates T_k, and the tester takes INL_k from the sums of k, 1 and
1023 by the endpoint fit. The method follows "High-Resolution ADC Linearity Testing Using a
Fully Digital-Compatible BIST Strategy" (IEEE Transactions on Instrumentation and Measurement,
2009), Sections III and IV.

```
 IREF 1 uA --> ds_bias -- VBP, VBPC --+--> ds_msb_array (64) ---+
                |  sinks I_A/2 at      +--> ds_fine_array -------+--> SUMP --> (+) ds_ota --> OUTP --+ 2 pF
                |  SUMP and SUMN       +--> ds_dither_array -----+--> SUMN --> (-)        --> OUTN --+ each
                +--> ds_vcm -- VCM --> ds_ota common-mode loop
                     ds_feedback: Rf from OUTN to SUMP and from OUTP to SUMN, halved when RANGE = 0

 CLK, EN, RANGE, QUICK, K[9:0] --> ds_controller <-- ADC_CODE[9:0] (sampled on CLK, latency L)
                                    +--> T[63:0], E[63:0], D[2:0] to the arrays
                                    +--> SUM[17:0], DONE, CLIP
```

A control bit at 1 steers its unit into SUMP, so OUTP - OUTN rises by 2 I_u Rf (10.94 mV on the
upper range) for each unit moved. Every unit always flows into one summing node or the other, so
the current into the stage is constant and the NMOS sinks take half of it from each node.

## Results

The figures below come from ngspice, or from the real-number model fed by ngspice at the same
corner and sample. They come from a run of `.ci/run` on a clean clone of commit 56a6532 with an
empty HOME ("CI 56a6532"): `signoff run signoff/dryspan.toml` ended SIGNOFF OPEN, with the rows of
signoff/pending missed and the three planted faults F1, F2 and F4 caught, and the sign-offs of
the three drawn arrays ended SIGNOFF PASS. The differential phase margins come instead from the
loop bench run alone at tt, slow and fast on commit 5218dc4 ("loop 5218dc4", `signoff sim
signoff/dryspan.toml loop --corner tt,slow,fast --samples 0`), whose loop deck takes the current
into the forward side of its break with the right sign. Apart from that deck and its test, the
commits after 56a6532 change only documents. In every transistor figure ds_msb_array, ds_fine_array
and ds_dither_array are simulated as extracted from their layouts and every other block as its
schematic with estimated wire loads. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C,
resistors and capacitors high) and fast (ff, 1.32 V, 125 C, low). Rows with samples use the kit's
mismatch models with fixed seeds. A figure under both ranges is the worse of the two.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| function: searches found (of 12), bow case | at least 12 | 12 | 12 | 12 | CI 56a6532 |
| function: mid-scale INL estimate error, bow case | at most 1.0 LSB | 0.26 | 0.15 | 0.21 | CI 56a6532 |
| function: searches found (of 12), missing code 511 (project row) | at least 12 | 12 | 12 | 12 | CI 56a6532 |
| function: mid-scale INL estimate error, missing code 511 (project row) | at most 1.0 LSB | 0.15 | 0.13 | 0.19 | CI 56a6532 |
| dc: upper-range full scale | at least 0.55 V p-p | 0.694 | 0.738 | 0.630 | CI 56a6532 |
| dc: output common-mode error, both ranges | at most 25 mV | 1.1 | 2.2 | 1.5 | CI 56a6532 |
| dc: I-to-V bend over the ADC span, both ranges (project row) | at most 0.04 LSB | 0.0037 | 0.0006 | 0.053 (pending) | CI 56a6532 |
| settle: 32-unit step to 0.05%, both ranges | at most 20 us | 11.3 | 13.6 | 9.2 | CI 56a6532 |
| loop: differential phase margin, both ranges | at least 55 deg | 81.3 | 85.3 | 77.3 | loop 5218dc4 |
| loop: common-mode phase margin, both ranges | at least 50 deg | 78.1 | 81.7 | 73.7 | CI 56a6532 |
| loop: bandgap loop phase margin (project row) | at least 50 deg | 64.1 | 55.7 | 72.2 | CI 56a6532 |
| startup: bias settled after EN (VBP, VBPC, VCM and output common mode within 1% or 2 mV) | at most 50 us | 24.0 | 22.3 | 27.4 | CI 56a6532 |
| startup: started at full supply with EN high, bias settled from time zero (project row) | at most 50 us | 6.6 | 12.3 | 0 | CI 56a6532 |
| startup: the same run, output common mode from 0.6 V at its end (project row) | at most 25 mV | 1.1 | 2.0 | 1.0 | CI 56a6532 |
| ramp: bias settled after a 10 us supply ramp, EN tied high (project row) | at most 50 us | 12.9 | 12.9 | 14.8 | CI 56a6532 |
| ramp: trials before the idle wait (project row) | 0 | 0 | 0 | 0 | CI 56a6532 |
| carry: fine carry error without mismatch (project row) | within 0.05 fine step | +0.0015 | +0.0019 | +0.0014 | CI 56a6532 |
| carry: fine span without mismatch (project row) | within 0.27% | -0.16 | -0.09 | +0.55 (pending) | CI 56a6532 |
| power at 1.2 V, 27 C | at most 150 uW (90 uW stretch) | 107.5 | | | CI 56a6532 |
| carry: fine carry error, sigma of 30 samples | at most 0.1 fine step | 0.085 | | | CI 56a6532 |
| carry: fine span, 30 samples (project row, pending) | within 0.27% | -0.73 to +0.72% | | | CI 56a6532 |
| unit: unit-current sigma, worst of 10 samples | at most 1% | 0.43 | | | CI 56a6532 |
| model: INL estimation error, full mode, worse range, 20 samples | at most 0.4 LSB (0.25 stretch) | | 0.202 to 0.295 | | CI 56a6532 |
| model: the same, quick mode (printed) | | | 0.65 to 0.86 | | CI 56a6532 |
| model: INL estimation error without mismatch (project row) | at most 0.4 LSB | 0.221 | 0.225 | 0.332 | CI 56a6532 |
| agree: model against transistors, 16 codes per range | at most 0.1% of full scale | 0.0019 | 0.0003 | 0.0031 | CI 56a6532 |
| agree: fine span, model against transistors (project row) | within 0.05% | +0.0072 | +0.0076 | -0.0155 | CI 56a6532 |
| agree: stimulus noise, upper range, 32.6 Hz to 1 GHz (project row, pending) | at most 0.1 LSB rms | 0.093 | 0.087 | 0.101 | CI 56a6532 |
| agree: stimulus noise, lower range (project row, pending) | at most 0.1 LSB rms | 0.124 | 0.110 | 0.147 | CI 56a6532 |
| agree: drift, upper range, 0.03 to 32.6 Hz (project row, pending) | at most 0.03 LSB rms | 0.033 | 0.033 | 0.033 | CI 56a6532 |
| agree: drift, lower range (project row, pending) | at most 0.03 LSB rms | 0.048 | 0.045 | 0.054 | CI 56a6532 |
| logic: failures of the self-checking bench, T, E and D checked every cycle | 0 | 0 of 621320 | | | CI 56a6532 |
| reset: unknown output bits after reset, EN from an edge and tied high | 0 | 0 | | | CI 56a6532 |
| flow: routing and DRC violations, worst setup and hold slack of slow and fast | 0, at least 0, at least 0 | 0, 19.50 ns, 0.092 ns | | | CI 56a6532 |
| ds_msb_array: unit-current sigma of the extracted array, worst of 10 samples (own sign-off) | at most 1% | 0.47 | | | CI 56a6532 |
| ds_fine_array: element-current sigma of the extracted array, worst of 10 samples (own sign-off) | at most 1.25% | 1.10 | | | CI 56a6532 |
| ds_dither_array: unit-current sigma from its groups, worst of 10 samples (own sign-off) | at most 1% | 0.63 | | | CI 56a6532 |

The function bench runs the whole stimulus on transistors with the controller in d_cosim
(Icarus), QUICK = 1, L = 1, upper range, and k = 1, 512 and 1023 in turn against a bench ADC with
a known INL (a bow of 2.0 LSB at mid-scale, and a missing code 511, both typed into
`tests/cases/`). The element-current limit of the fine array follows from the carry row: the
major carry sets 32 elements against the other 31 and the remainder, so its sigma in fine steps
is about eight element sigmas, and 0.1 fine step allows 1.25% an element.

With the fine rotation the estimate no longer carries the fine bits' mismatch: over 5 samples at
slow the fine INL that it sees fell from 0.046 to 0.103 fine steps in the static order to 0.005
to 0.009 rotated, and one element 5% high from 0.025 to 0.005 fine steps (`make fine-rotation`,
`doc/fine_rotation.md`, on the rotation's first cut with the fine array as a schematic). The worst
estimate error moved by less than the spread between noise seeds, because the noise now sets it:
the model row reads 0.202 to 0.295 LSB against 0.212 to 0.340 LSB before, and its 0.25 LSB
stretch is missed in 12 of the 20 samples (`doc/attempts/model-stretch.md`).

The rows on the pending list are the noise and drift rows on both ranges, the fine span over 30
samples and, since every fine element has its own steering pair, at fast without mismatch
(`doc/failures/fine-span-hot.md`, cause not yet found), the I-to-V bend at fast, and three open
items without a colon: the 30-seed common-mode record and the two stretch rows of power (107.5
against 90 uW) and of the model. The bandgap's margin at slow reads 55.7 deg where CI 3cf0893
printed 60.9 deg: the older figure came through ngspice's fallback transient, whose last steps
stayed in the AC matrix (`doc/failures/vcm-margin-range.md`).

A run that starts at full supply with EN high once left the bandgap at VCM = 0.27 V at slow,
because its start-up kick joined the core's gate line to the diode node and held the core as a
diode-connected mirror below the diodes' turn-on. The kick now goes to the 0.7 V_BE tap, and the
startup bench started that way settles at every corner (`doc/failures/vcm-stray-state.md`).

`make model-noise-floor` was run on commit 082cbbe, before the fine rotation (`doc/model_noise_floor.md`). Over 20 noise seeds at slow without mismatch the model reads at most 0.282 LSB, with a mean of the per-seed worst of 0.240 LSB.

`make crossings` was run on commit 5218dc4, whose benches and circuits are those of the final commit, for all five of its benches (`doc/crossings.md`, every block as its schematic). Settling stays within 14.0 us, the differential, common-mode and bandgap loop margins at least 77.1, 73.9 and 55.8 deg, the bias settles within 31.9 us of EN, the common-mode error stays within 4.2 mV and the carry error within its row. The bandgap's thinnest margin is at fs, 1.32 V, -40 C. The fine span reads +0.32 to +0.55% at the four hot crossings, over the 0.27% row as at fast, and the I-to-V bend reads 0.057 and 0.046 LSB at ff, 1.08 V, 125 C, over the 0.04 LSB row as at fast.

`make cm-seeds` was run on commit 3cf0893 (`doc/common_mode_seeds.md`). Of its 120 dc runs over 30 seeds at tt and slow on both ranges, 118 read the output common mode within the 25 mV row, the worst +13.1 mV at slow on the upper range (seed 8). Seed 24 at slow on the lower range and seed 13 at slow on the upper range found no operating point, and the dc deck then ran the failed analysis again until the bench's limit. The dc deck now starts from a 10 us supply ramp with a 1 TOhm shunt and ends a run whose transient stops short, and the two seeds then read -1.8 and -7.0 mV in direct runs; the record has not been made again (`doc/failures/dc-bench-seed-operating-point.md`). The model's transfer deck starts at full supply and, where that start fails, from the same ramp.

### Run time, bench by bench

Minutes of wall time a bench took in the clean-clone CI run of de24f7c, whose benches and circuits
are those of 56a6532 apart from the transfer deck's node file name, summed over its runs and for its longest run, with 8 runs at a time on the
8 cores of this machine; each run is one ngspice or command on one thread. A run's time is taken
from its folder, from its command file to its last file. The numbers before the cuts are those
of CI 3cf0893.

| bench | runs | minutes, all runs | minutes, longest run | all runs in CI 3cf0893 |
|---|---|---|---|---|
| function | 6 | 60.9 | 11.6 | 136.7 |
| model | 23 | 54.0 | 3.8 | 50.1 (20 runs) |
| dc | 6 | 28.9 | 5.8 | 35.4 |
| loop | 6 | 12.4 | 5.1 | 19.8 |
| agree | 3 | 12.2 | 4.5 | 17.9 |
| settle | 6 | 9.2 | 2.1 | 12.8 |
| unit | 10 | 8.1 | 0.9 | 19.9 |
| carry | 33 | 5.7 | 0.2 | 8.0 |
| flow | 1 | 3.8 | 3.8 | 7.8 |
| startup | 6 | 2.5 | 0.7 | 2.9 |
| ramp | 3 | 1.8 | 0.7 | 2.7 |
| logic | 1 | 1.6 | 1.6 | 1.5 |
| power | 1 | 0.7 | 0.7 | 0.9 |
| reset | 1 | 0.0 | 0.0 | 0.0 |

The whole `.ci/run` of de24f7c took 34 minutes, against 79.4 for CI 3cf0893: the spec group 29,
the three planted faults 4 and the drawn arrays' sign-offs beside them. CI 56a6532 took 37
minutes, the spec group 31.5 and the faults 4.7. The function bench runs
with ngspice's own transient tolerance although bridges are present (`set xtrtol=7`), a 1 us
falling clock edge and 1 us edges on the bench ADC's code outputs, and KLU, with every figure
unchanged; the bandgap's AC runs in the loop bench skip the fallback transient. F1 is judged on
the startup bench's common-mode row and F2 on the model row without mismatch, three short runs
each in place of 6 and 20 (`doc/failures/bench-run-time.md`).

## Design notes

The unit source is a 2/16 um PMOS (32 um2, about 0.4% current sigma) with a 2/4 um cascode and a
2/0.25 um steering pair. The fine array is fed by two single 2/16 um devices, the unit's own
source, so that its total has no systematic error against two units. Its feed splits into 64
equal 0.5/40 um elements whose gates sit at VBPC, so the elements are also the feed's cascode and
hold it within 5 mV of a unit's source drain voltage. Every element has its own steering pair
(two equal 0.15/0.13 um switches) and inverter, on its own line of E[63:0]. In configuration j,
element e takes place (e - 8j) mod 64 of the bit order, in which bit k takes 2^k places and the
last place always goes to SUMN, so over the 8 configurations every element serves every bit and
the fine bits' mismatch averages out as the MSB array's does. Every element has the same
diffusions and the same oxide, so junction leakage and gate current divide with the bit weights
and leave the carry alone at 125 C.

ds_bias derives VBP and VBPC from a replica of 16 units in a self-biased wide-swing cascode. The
replica's drain sits at VBP (0.48 to 0.85 V over the corners) rather than at VCM, so there is no
replica amplifier and no second loop to stabilise. Every NMOS on its reference line is a 1/32 um
unit at 125 nA. The reference's relative noise is repeated by every unit, and at the top of the
ADC span 48 units are out of balance, so the reference is built from long devices at low gm/I
and the replica carries 4 uA. ds_bias also holds the power-on reset. A 31 nA copy of the
reference charges 2 pF of MIM, so READY stays low while EN is low and for about 36 us after the
bias starts to run, which clears the controller. Nothing in it senses the supply, so it holds the
controller through a supply ramp only when the ramp is as fast as the ramp bench's 10 us. With a
slower ramp EN must be held low until VDD is within 1.08 to 1.32 V (datasheet, Integration).
There are no RC filters on the bias lines, because
their resistors would carry the thin-oxide gates' leakage, 3.3 nA on VBP at tt, and shift the
bias by millivolts that move with temperature.

ds_vcm is a current-mode bandgap with 24:1 pnpMPA diodes whose error amplifier senses a tap at
0.7 V_BE, which keeps its 16/16 um input pair saturated at 1.08 V and -40 C. Its start-up kick pulls the
core's gate line VG towards the tap at 0.7 V_BE and is released by a current comparison, only
once the core carries about three quarters of its current. Joined to the diode's node instead,
the kick held the core as a diode-connected mirror below the diodes' turn-on when a run started
at full supply with EN high (`doc/failures/vcm-stray-state.md`). ds_ota is a folded cascode with a class-A second
stage at 22 uA per side (8/2 um driver), Miller compensation with a nulling resistor, and
common-mode feedback from a 250 kOhm rhigh sense into a degenerated differential-pair error
amplifier. Its input pair (40/4 um), fold sources and mirrors are long for flicker noise.
ds_feedback holds 21.875 kOhm of rppd per side and switches a second equal resistor in for the
lower range through a T-switch at the summing-node end. On the upper range the T-switch's middle
node is held at VSS, so the gate at the summing node sees fixed voltages and its leakage at 125 C
does not follow the output.

ds_filter sits between the stage and the pins: 27.4 kOhm of rppd per side and 28 pF of MIM
across OUTP and OUTN, a corner near 100 kHz. The loop closes at the stage's side, so its margins
do not see the filter, while the noise of every source in the stage, which reaches the output up
past 10 MHz above the loop's crossover, ends at the filter's corner. The filter leaves its own
kT/C, about 12 uV across 29 pF, and its 28 pF takes 18,660 um2 of MIM. With the power-on reset's
2 pF the stage adds 20,030 um2 of capacitor, under the drawn MSB array's 21,480 um2.

The common mode is sized against mismatch. The bandgap multiplies its amplifier's offset by 5.8
and its mirrors' by 5 to 7, so its pair is 16/16 um and its mirrors 12/24 um. The CMFB amplifier
has diode loads and so little gain into the folded branches, so every NMOS on the OTA's VBN line
is long (8 um now), and the CMFB pair is 8/4 um (`doc/failures/common-mode-mismatch.md`).

## Drawn arrays

ds_msb_array is drawn by `layout/ds_msb_array.tcl`, a Magic script that `make layout` runs into
`build/layout/ds_msb_array.gds`. One unit cell (23.0 x 8.6 um) is placed 64 times in an 8 x 8 grid
inside a ring of dummy units, 236 x 91 um in all. Unit 8g + i sits at column g xor i and at row
(2g in GF(8)) xor i, so each class of units with the same index modulo 8, and each group of 8
consecutive units, has exactly one unit in every row and every column, and its centroid at the
array's centre. The script prints the offset of every class and group, all zero. VBP and VBPC run
along the rows on Metal2, SUMP and SUMN along both sides of each column on Metal3 with equal
lengths, and the 64 control lines enter from the bottom edge.

ds_fine_array (`layout/ds_fine_array.tcl`, 103 x 109 um) holds its 64 elements in two mirrored
columns of 32 rows, with the two feed devices in the centre row and a dummy row at the top and
bottom. The even groups of 8 fill the lower half and each odd group is their mirror through the
centre, so every class of elements e mod 8, which the rotation moves through the bit order
together, is point-symmetric about the feed pair. The script prints each class's centroid
offset, all zero. Each element's E line enters on Metal2 at its own row's outer edge.

ds_dither_array (`layout/ds_dither_array.tcl`, 121 x 50 um) places seven units of the MSB array's
cell in a 3 x 3 grid inside a ring of dummies: D0 in the centre, D1's two units beside it and
D2's four at the corners, with dummies in the grid's two free places, so every group's centroid is at the centre. Its units need no match to
the MSB units, because a dither error shifts every estimate alike and the endpoint fit removes it.

| ds_msb_array | ds_fine_array | ds_dither_array |
|---|---|---|
| ![ds_msb_array](doc/ds_msb_array.png) | ![ds_fine_array](doc/ds_fine_array.png) | ![ds_dither_array](doc/ds_dither_array.png) |

Each array is signed off on its own by `signoff/ds_msb_array.toml`, `signoff/ds_fine_array.toml`
and `signoff/ds_dither_array.toml`: DRC, LVS, extraction, the unit or element currents of the
extracted array over 10 mismatch samples and without mismatch at every corner, and a planted
layout fault that LVS must catch. In `signoff/dryspan.toml` every bench simulates the three
extracted arrays with the other blocks as schematics.

## Datasheet, model and controller

`doc/datasheet.md` is the datasheet for a chip team that integrates the IP: pins, modes, timing,
the test procedure and the results with their plots. `doc/model.md` describes the real-number
model, its block simulations and its bench, and `doc/flow.md` the controller's run through the
stock OpenROAD flow with its constraints.

## Using it

The project needs the `signoff` command of this machine: it is the sign-off of every row, and a
run is signed off only when its last line reads SIGNOFF PASS. SIGNOFF OPEN means that every
failure is on the list `signoff/pending`. It also needs xschem, ngspice 45 with d_cosim, Icarus
Verilog, Verilator, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD with the OpenROAD
flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`.

Build the netlists, the layout, the controller and the bench data, then run the function bench
at typical:

    make all && signoff sim signoff/dryspan.toml function --corner tt

Run the tests of the measurement code, the models and the controller (the controller's
testbench runs at ADC latencies 0, 1 and 2):

    make test

CI (`.ci/run`) builds everything from source, runs `make test`, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`.

Some runs are too long for CI and are run by hand, and their results are committed with the
failures among them. `make cm-seeds` runs the dc bench over 30 mismatch seeds at tt and slow on
both ranges into `doc/common_mode_seeds.md`, `make crossings` runs the settle, loop, startup,
carry and dc benches once at the crossings of `sweeps/crossings.toml` into `doc/crossings.md`,
and `make model-noise-floor` runs the model over 20 noise seeds without mismatch into
`doc/model_noise_floor.md`. `make fine-rotation` runs the model bench at slow over 5 samples with the fine rotation and with a copy of the controller that keeps the static fine order, and with the fine span made ideal, into `doc/fine_rotation.md`. `make picture` redraws the three arrays' pictures in `doc/` from their layouts, and
`make plots` draws the datasheet's plots into `doc/plots/` from the run folders of the last
`signoff run signoff/dryspan.toml`. The plots need matplotlib (Debian's python3-matplotlib, with
`PLOT_PYTHON=/usr/bin/python3` where the default python3 lacks it).

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one schematic and symbol per block |
| spice/ | ds_stimulus and dryspan, the SPICE levels above the cells |
| layout/ | the Magic scripts that draw the MSB, fine and dither arrays, and the script of their pictures |
| rtl/ | ds_controller |
| sim/ | the controller's wrapper for ngspice's d_cosim |
| model/ | the real-number models of the stimulus and the ADC, their testbenches, and the block decks of the model's parameters |
| verify/ | the controller's self-checking logic bench and its reset test |
| flow/ | the controller's script, settings and constraints for the stock OpenROAD flow |
| benches/ | one ngspice deck per bench, and the transistor deck of the agree bench |
| tools/dsmeas/ | measurement code that turns a bench's data into its figures, and the command benches |
| tools/ | the script of the datasheet's plots |
| tests/ | tests of the measurement code, the models and the controller; `tests/cases/` holds the ADC INL profiles and other inputs written here, `tests/faults/` the planted faults and the test bugs |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | the corners of the crossings, outside the sign-off |
| doc/ | the datasheet, the design review, the model and flow notes, the sweeps' results, a note for each design failure met, and the attempts at a missed row |
