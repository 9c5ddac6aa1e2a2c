# Loop bench: an operating point from a short fallback transient

The loop bench's AC runs linearise about the operating point that ngspice finds before each of them, and nothing checked that point. The bench now prints it and writes it out, runs a 50 us transient last, and the measurement gives no margin unless the point agrees with the transient's end within 2 mV, OUTP and OUTN are within 5 mV of each other with their common mode within 10 mV of VCM, and SUMP and SUMN are within 3 mV of each other and 20 mV of VCM.

At tt and fast, dynamic gmin stepping finds the point and it passes. At slow, gmin and source stepping fail and ngspice falls back on a transient of 10 us, which ended before the bandgap had settled: in the following transient VCM fell by 2.6 mV and the summing nodes rose by up to 3.1 mV, so the check failed on both ranges. The bench now sets that fallback to run for 300 us in steps of 100 ns, and at slow the point then agrees with the transient's end within 0.1 uV. A shorter fallback of 200 us in steps of 1 us also settled, but the fallback of an AC run on the upper range at slow then stopped with 'timestep too small', and it did so whether the check's transient came straight after the first operating point or last. The transient now comes last. At slow every one of the six operating points of the bench goes through this fallback, which makes the loop bench there a run of minutes rather than seconds.

The bench's codes were also moved to true mid-scale (dither 4 rather than 0), where the outputs sit at VCM. With dither 0 the differential output was -41 mV, which the check rightly refused.
