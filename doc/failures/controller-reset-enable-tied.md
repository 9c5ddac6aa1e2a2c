# Controller never cleared with EN tied high

The controller's only reset was EN falling. A chip that powers up with EN tied high never makes that edge, so its flip-flops keep whatever they came up with. In Icarus the state of such a controller stays unknown for ever: the reset test, extended with a second controller whose EN is high from time zero, counted all 93 output bits unknown at every falling edge from 20 us on with the reset as it was (the test bug tests/faults/reset_ignores_ready.patch restores it). On silicon the synchroniser can come up released, the idle wait is then skipped, and the first trial lands inside the bias start-up.

The bias now holds a power-on reset, READY, that stays low while EN is low and for about 30 us after the bias starts. It senses no supply level, so it holds the controller through a supply ramp only when the ramp is as fast as the ramp bench's 10 us. The controller is held in reset while EN or READY is low. Both clear the two-flip-flop synchroniser at once and are released through it, so the idle wait of IDLE_CYCLES periods follows the later of the two. With READY as the only reset, the first rising CLK edge clears every register, and the reset test reads 0 unknown output bits over 103 samples for both controllers. The supply-ramp bench runs the whole top from VDD at zero with EN tied to VDD, and counts the trials applied before the idle wait has ended.
