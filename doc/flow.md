# Controller layout flow

ds_controller is taken from its RTL to a routed layout by the stock OpenROAD flow (ORFS) on ihp-sg13g2, with the flow's own steps and scripts. `flow/run.sh FOLDER` runs it with the settings of `flow/config.mk` and writes every file into FOLDER, never into the flow's own tree. The routed design ends in `results/ihp-sg13g2/ds_controller/dryspan/6_final.odb` and `6_final.gds` under that folder, and the flow's KLayout DRC of the GDS runs after it. Give each run a folder of its own, because the script clears the flow's four folders there before it starts. It runs on two threads, or on the number that FLOW_THREADS gives.

ORFS's own Verilog reader does not take the controller's SystemVerilog, so the RTL goes in through Yosys's built-in read_slang (SYNTH_HDL_FRONTEND = slang). The flow repairs and reports at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together (CORNERS = slow fast), and the constraints derate every cell and net delay by 5%, early and late. Hold is repaired with a margin of 0.1 ns.

A few settings differ from the platform's defaults. The Liberty's fanout limit of 8 also binds the clock tree, so leaves take 8 sinks at most (CTS_CLUSTER_SIZE) and buffers sit 100 um apart (CTS_BUF_DISTANCE). The routing tracks are put on the cells' own grid, 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and global routing reduces every layer's capacity by 0.3. Port delays count from the mean clock arrival at the registers (the at_mean_arrival procedure that the signoff command provides for SDC files), so the constraints are read again once the tree is built, and timing is repaired only after that (`flow/post_cts.tcl`). Fill uses plain filler cells, since decap cells placed after routing break the rules. After the final report, `flow/corner_slack.tcl` writes the worst setup and hold slack of each corner into `reports/ihp-sg13g2/ds_controller/dryspan/6_corner_slack.rpt`.

## Constraints

CLK is constrained at 8.4 us, the shortest period that the pin allows with IDLE_CYCLES = 4, because six periods must cover the 50 us bias start-up. The nominal 20 us has more room still. Every input is driven by sg13g2_buf_4.

| port | constraint | reason |
|---|---|---|
| CLK | 8.4 us period, uncertainty 1.0 ns for setup and 0.1 ns for hold | shortest legal period |
| ADC_CODE | input delay 0.2 ns (min) to 5 ns (max) from CLK | clock-to-output of the ADC's output register, from the fast corner with a short wire to the slow corner with a wire across the die |
| T, F, D | output delay that leaves 100 ns after the edge, 0.1 pF load | The switches must move early to leave the OTA the rest of the period to settle. The load is up to four units' switch gates (about 40 fF) and some 300 um of wire. |
| K, RANGE, QUICK | 100 ns max delay, no hold check | held through a measurement and seen only through the two-flop restart path, a period or more before they are captured |
| EN | 20 ns max delay, no hold check | asynchronous reset, released through the two-flop synchroniser |
| SUM, DONE, CLIP | 100 ns max delay, no hold check, 0.05 pF load | read in another domain, which synchronises DONE before it reads SUM |

## Flow bench

The flow bench runs the script into its own run folder and reads the flow's reports with `dsmeas.flow`. It fails, and prints no figure, when the flow stops or a report or field is missing or unreadable.

| figure | source |
|---|---|
| violations | detailed router's DRC count, nets failing the antenna check after routing, final max slew, max capacitance and max fanout violations, and the items of the KLayout DRC (sg13g2_minimal) outside its density rules |
| drc_density_items | items of the deck's density rules, which hold over the whole die (see the failure note on block density) |
| setup_slack_ns, hold_slack_ns | worst of the slow and fast corners in the final report's session, on the flow's extracted parasitics. They must agree with the final metrics within 1 ps. |
| setup_slack_slow_ns, and so on | the same for each corner |
| cells, area_um2 | standard cells of the final design, without fillers |
| step_wall_s, step_cpu_s | sums over the flow's step logs |

## Results

One run of the flow bench at CORE_UTILIZATION = 55, on two threads with two other jobs sharing the machine, gave the figures below from the routed layout and the flow's own extraction. The same settings run directly with make gave the same figures in 6 min 34 s of wall time and 562 s of CPU. The first runs, at CORE_UTILIZATION = 35, gave the same violations and slacks within 10 ps in a die of 63862 um2.

| figure | value |
|---|---|
| violations | 0 (router 0, antenna 0, slew, capacitance and fanout 0, KLayout 0) |
| drc_density_items | 15 |
| worst setup slack | 19.632 ns at slow (EN's 20 ns bound), 19.856 ns at fast |
| worst hold slack | 0.093 ns at fast, 0.376 ns at slow |
| cells | 1162 after synthesis (16587 um2). 1376 in the final layout, of which 142 flip-flops, 41 clock buffers, 18 clock inverters and 252 buffers from timing repair |
| cell area | 19278 um2, 65% of the core, in a die of 43543 um2 (208.7 um square) |
| run time | 7 min 55 s wall and 670 s of CPU, of which detailed routing took 5 min 7 s |

The slacks that set these figures are the bounds that we chose, not the logic. In the final layout the array controls arrive 2.1 ns after the edge against their 100 ns, DONE 1.7 ns after its latest input against 100 ns, and the slowest path from ADC_CODE reaches SUM 9.8 ns after the edge, input delay included, in a period of 8.4 us. The thinnest hold slack is on a counter's register at the fast corner, just under the 0.1 ns margin that the flow repaired to before routing.
