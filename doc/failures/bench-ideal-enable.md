# Benches: an ideal enable edge stalled the transient

The first power bench drove EN straight from a 5 ns voltage ramp. It had not finished a 1 ms transient after 30 minutes at tt, and a 60 us piece of it, the bias start-up alone, ran past 5 minutes, while the start-up bench covered 100 us in about 2 minutes. The start-up bench fed EN through 1 kOhm. With the same 1 kOhm in the power bench, the 60 us start-up took 50 s and the whole bench about 3 minutes. The power-down switches in every block hang on EN, and an ideal source gave their gates an edge that the time step had to follow at a fraction of a nanosecond.

Every bench now drives EN through 1 kOhm and the array controls through 2 kOhm, as a real driver would. The first power bench also started with every control low, so the whole array current went into SUMN and the outputs sat at the ends of their swing during start-up; it now parks at mid-scale as the controller does.

The resistor alone was not the whole fix. In the function bench at tt, EN through 1 kOhm into nothing but gate capacitance made a pole of a few picoseconds, and 0.6 ms of the run took over 8 minutes against 96 s with EN driven directly. With 1 pF of pad capacitance on EN behind the 1 kOhm, the same piece took 97 s.
