# Model: every noise draw the same in the Verilator build

The model bench builds `tb_model` in Verilator, and in that image neither seeded generator varied. With the sources of commit afc0482 built as the bench builds them, two full-mode runs of T_1 and T_1023 (twice each, `+adc_seed` and `+stimulus_seed` 1 and then 2, `tests/cases/model_ideal.txt` with `noise_upper` raised to 0.1 mV) wrote the same sums, 20672 and 114112 for every measurement of each seed. With `+stimulus_quiet` the same runs read 20800 and 114304, so the stimulus noise was one fixed offset of about 8.65 sigma, the value that a zero xorshift state gives. The ADC noise was fixed the same way. The endpoint fit removes an offset, so the model row's figures up to then carried no noise at all. The same sources in Icarus varied as they should.

## Cause

Each model kept its state in a module variable and passed it to the package's task `gaussian` as an `inout` argument. Verilator 5.046's localisation pass took the variable for one that every process writes before it reads, and made it a local of each process. The generated C++ declares `tb_model__DOT__stimulus__DOT__noise_state` inside the evaluation function and sets it to zero there, both in the initial block that seeds it and in the block that draws from it, so the seed never reached the draws. Adding a `$display` of the state to the draw hides the fault, because the variable is then read outside the task call.

## Fix

`ds_random_pkg` now holds pure functions: `next_state` returns the next xorshift state, and `normal` makes a Gaussian value from two successive states. Each model advances its own state with `state = next_state(state)`, so the first use in every process is a read, and the state stays a member of the model in the generated code. Icarus and Verilator give the same values to 1e-12 V. `make test` builds the model image as the model bench does and fails when two seeds give the same sums or when the eight sums of T_1 or of T_1023 of one run are all equal (stimulus noise alone, ADC noise alone and drift alone, and the same in Icarus). When the old task was put back in a copy, the Verilator checks failed and the Icarus ones passed.
