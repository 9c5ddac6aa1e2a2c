# Function and power benches stopped while the bandgap started

After the bandgap and the OTA's common-mode path were resized for mismatch (common-mode-mismatch.md), two benches of the clean-clone CI run with the extracted array stopped with 'timestep too small'. The power bench at tt stopped at 10.85 us, 5.85 us after EN rose, blaming ds_bias's enable inverter or the bandgap's unit diode QA. The function bench at slow stopped at 21.5 us on QA. Both times fell in the bandgap's start-up, while its start-up node released the core. The same power bench on the schematics ran through and read 126.2 uW, and the startup, dc, settle and loop benches ran at every corner and crossing.

The stop did not move with the largest step. On a copy of the power deck it came at the same 10.8486 us with a largest step of 2 us and of 0.5 us, and on a copy of the function deck at 21.47 us with 1 us and 0.5 us. Raising the Newton iteration limit (itl4 = 100) or setting gmin to 1e-13 did not help either. With a 1 TOhm shunt from every node to ground (rshunt), the same copies ran through the start-up, and so did the trapezoidal method and the default reltol. We chose the shunt because it keeps the benches' integration method and tolerance, and it adds about 1 pA a node, far below the currents that either bench measures.

The function deck now sets rshunt = 1e12 with a comment. On the power deck the shunt was not enough: the whole run at tt with it stopped at 3.5 us, with EN still low and every block powered down, the same kind of stall as the dc bench's with EN low (dc-bench-enable-low.md). The power bench measures from 60 us on and has no need of the power-down, so its EN is now high from the start, as the dc bench's is, and it runs without the shunt. The other benches ran through and were left as they were.

## The model's transfer deck

In the planted-fault run of F2 in the CI run of 4901c8f, slow sample 20's transfer deck on the lower range stopped with 'timestep too small' at 16.3 us, 11 us after EN rose, on the bandgap's diode QA, the same start-up stall. Run again by hand on that sample's header and the patched cells (`python3` over `dsmeas.blocks.run_blocks`), it stopped the same way; with rshunt = 1e12 added to the deck, the same sample ran through all its block decks. The transfer deck now sets the shunt with a comment, as the function deck does.

The shunt was not enough. In the clean-clone run of 0c1db54 the model's transfer deck stopped the same way at slow in sample 8 (upper range, 38.7 us) and sample 20 (lower range, 41.4 us), again on QA, and by hand both did so again, sample 20 at the same time to the nanosecond. With MSKK's source on the tap SA (the fix of vcm-stray-state) both samples ran through all their block decks by hand, but in the clean-clone run of 082cbbe, which has that fix, slow sample 5 stopped the same way at 41.8 us on node en. The three stops came 34 to 37 us after EN rose, about when the power-on reset releases READY (36 us after EN); what in that release stalls the solver was not found. The transfer deck needs no start-up, since it reads its first stair at 80 us, so EN is now high from time zero and the common-mode feed is on from time zero too: the run starts from the operating point with the bias enabled and READY already released. Samples 5, 8 and 20 then ran through all their block decks by hand (header and cells of the run of 082cbbe), and the model's transfer deck no longer meets the power-on reset's release at all.

Starting with EN high was not the end of it. In the clean-clone run of 301690a, slow sample 11 reached its operating point only through ngspice's fallback transient, and its transfer deck then stopped at 18.3 us, again on node en. In that deck EN came through 1 kOhm into nothing but gate capacitance, a pole near a femtosecond, which the function bench had already met and given a 1 pF pad capacitance. With the same 1 pF on EN the transfer deck ran through by hand in samples 2, 5, 8, 11 and 20 of that run.

## The startup bench at one crossing

In `make crossings` on commit 082cbbe, the startup bench at sf_cold (sf, 1.32 V, -40 C), started by an EN edge through 1 kOhm with gate capacitance alone on EN, wrote its initial operating point and then ran for 13 minutes without finishing, against about a minute at every other crossing and corner; it was stopped by hand so that the sweep could go on, and the crossings record lists it without a figure. The same bench started at full supply at that crossing settled. With 1 pF on EN, as the function bench, the dc bench and the transfer deck have, the bench read the same figures at tt, slow and fast to four digits, but at sf_cold it stopped with 'timestep too small' 5.1 us after EN rose, on ds_bias's inverted enable ENB, instead of crawling (`signoff sim sweeps/crossings.toml startup --corner sf_cold --samples 0 --schematic`, a copy of the bench). The pad capacitance was therefore not taken into this bench, and the stall at that crossing stays on the open list: it lies in ds_bias's enable path as EN rises, not in the pin.

Looked at again on the final circuits, on a copy of that crossing's deck run directly with ngspice 45 (one thread): with the transient cut at 9 us it ran through EN's edge in 132 points, but the same deck with the bench's 25 us and more stopped advancing at 0.5676 us, with EN still low, and a cut at that point ended with 'Too many iterations without convergence'. Over the last five accepted points no node moved by more than 3 nV, so nothing in the circuit was changing: Newton fails to converge on a powered-down state that is still. The powered-down operating point itself is plain (every bias line at its rail, the cascode nodes and the OTA's folded nodes held by leakage between 0.2 and 0.4 V). With a 1 TOhm shunt on every node the same deck stopped at 38 ns instead. The stall therefore comes from the solver on the powered-down circuit at -40 C, as in dc-bench-enable-low, and does not point to a node of ds_bias; it stays an open item.

In `make crossings` on 5218dc4 the same bench at sf_cold, started by EN as before, ran through and settled 18.1 us after EN (doc/crossings.md). Neither ds_bias nor the bench's EN path had changed since 082cbbe. The netlist had, because every fine element now has its own steering pair and inverter on a line of its own, so the stall was a numerical path that the new netlist no longer takes, and its cause was not found. It is no longer an open item. If it comes back, the runs above are the ones to start from.
