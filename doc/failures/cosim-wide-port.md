# Controller in d_cosim: ports over 32 bits

The first ds_controller wrapper for ngspice's d_cosim packed every output into one 93-bit vector. The function bench then hung at time zero with the stand-in stimulus, and a bisection showed that ngspice never returned once bit 29, 30 or 31 of that vector was high. A 96-bit vector no longer hung, but a single bit set above bit 31 never reached the XSPICE side at all, so the thermometer code arrived garbled.

The Icarus shim of d_cosim passes only the lowest 32 bits of a port. The wrapper (sim/ds_controller_cosim.sv) now has one 32-bit input port and three 32-bit output ports. They are taken in declaration order, each highest bit first, which a bench with one bit set in each port confirmed.
