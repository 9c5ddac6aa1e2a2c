# dc bench: transient stopped with EN low at slow

With the shorter staircase, the dc bench at slow on the lower range stopped at 94 ns with 'timestep too small', while EN was still low and nothing in the bench had moved. The same deck ran with either the previous range switch or the previous OTA or the previous fine array, so the failure came from the powered-down circuit as a whole rather than from one block. The bench measures nothing during start-up (the startup bench does), so EN is now high from the start and the first code is held for 80 us. All six corners and ranges then ran to the end.
