# Controller flow: failures met on the way

Every run below is `python3 flow/run.py` (or the same make command by hand) on pll_ctrl with the stock OpenROAD-flow-scripts flow for sky130hd, two cores and OR_SEED 7 unless a run says otherwise.

## Congestion after a futile repair at the cold slow view

The first run by hand (OR_SEED 1) repaired the slow corner with ss_n40C_1v60, 45 % core utilisation and a placement density of 0.65. At 1.60 V the cold view is the slower one in the kit, so it looked like the safe choice for a corner that must cover -40 C. Repair after clock tree synthesis left -1.53 ns, and repair after global routing ran for 419 s without getting better than -2.7 ns, adding buffers until global routing failed on congestion (GRT-0116) at 54 % utilisation. The worst paths were the band choice in band_cal (state, table read, shared multiplier, preset level) at 20.5 ns against 20 ns, and the falling-edge sample of the Gray count through its decode into lock_detect, which has half a reference period (11.1 ns against 10 ns).

We now time each corner with the nearest view on its safe side for the specification's corner: ss_100C_1v60 for ss at 125 C and 1.71 V (slower on every arc of the library, by the kit's own voltage and temperature slopes), and ff_n40C_1v95 for ff at -40 C and 1.89 V. The cold slow crossing is still timed, with ss_n40C_1v60, and printed beside the corners. Utilisation went down to 40 % and the placement density to 0.55.

## No clock periods in the flow's final report

The first run of flow/run.py stopped with "clock fb: expected one match", which is the wanted behaviour for a report that lacks the figure. The flow's 6_finish.rpt gives each clock's minimum period and skew but not its declared period. The script now takes fb's period from report_clock_properties in its own timing session on 6_final.odb at the slow corner, the same session that gives the slow slacks.

## Setup missed at the cold slow crossing

The signoff runs of the flow bench after commits 5706714 and baba7bf (`signoff sim signoff/armoredring.toml flow`, routed layout with the flow's own RC extraction) give the same figures and meet both corners: setup 0.553 ns and hold 0.320 ns at ss_100C_1v60, setup 3.672 ns and hold 0.109 ns at ff_n40C_1v95, with no routing or antenna violation. At the cold slow crossing it gives -2.831 ns of setup slack with ss_n40C_1v60. That view is at 1.60 V, and the kit has no cold ss view between it and 1.76 V, so it is pessimistic for the crossing at 1.71 V, but it is the only one that is certain to cover it.

The failing paths are in band_cal. The table read (a 16 to 1 multiplexer on the band index or the sequencer's query band) feeds the shared 9 by 9 multiplier and the comparison that loads best_numerator, 22.2 ns from the launching clock pin against a 20 ns period. Next come the paths from the falling-edge Gray sample through the Gray decode into lock_detect, which have half a reference period. They are the worst paths at the slow corner (0.553 ns). Both need a register in the RTL: one after the table read, and one on the rising edge after the Gray decode. Neither can be added from the flow.

Two runs by hand tried to close the crossing from the flow alone, both repairing with ss_n40C_1v60 as the slow view. The first is the congested run at the top of this note. The second used 40 % utilisation, a placement density of 0.55 and ABC_CLOCK_PERIOD_IN_PS = 8000 (OR_SEED 7). Synthesis gave the same netlist as before (3660 cells, 38,697 um2), so the tighter abc target changed nothing. Repair after clock tree synthesis left -1.47 ns, and repair after global routing was still between -2.1 and -2.4 ns after 620 iterations, when the run was stopped.

## Registers for the cold crossing in the RTL (three attempts, reverted)

Three registers then went into the RTL, one at a time, each checked by the logic bench (0 failures) and by the flow bench (`signoff sim signoff/armoredring.toml flow`, OR_SEED 7):
1. band_cal read its table through a register, with one fetch cycle a band in the scan. Together with the next change, the cold crossing improved from -2.83 to -1.41 ns (after commit a67e95c, build/lead/flow2). The worst path moved to bw_trim's successive approximation, from the trial code through the threshold table and the product into the code.
2. fb_counter decoded the Gray sample into a rising-edge register, so that lock_detect no longer had half a period after the falling-edge sample. The slow view's setup slack rose from 0.553 to 1.263 ns in the same run.
3. bw_trim registered its product, two cycles a step (after commit af420f8, build/lead/flow3). The cold crossing fell back to -2.35 ns, now on the sequencer's one-count check, from the search state through the table's query port and the check's arithmetic into the sequencer's state.
Both netlists also gave the final DRC recheck one and two NS Metal violations on li1 (1 and 2 in flow.route_violations), which the router's own last pass did not report, so the binding row flow_violations was missed. The RTL went back to the version that routed clean (commit 0d6889f), and the cold crossing stays at -2.83 ns. It is timed with ss_n40C_1v60, 0.11 V below the lowest supply of the specification, because the kit has no cold ss view between 1.60 and 1.76 V. Closing it needs a register in each of the three paths above and a flow whose final check stays clean with them.

## An li1 violation after the window inputs went in

With the window comparator's inputs vlow and vhigh and their synchronisers in the RTL, the flow bench gave one NS Metal violation on li1 at the final DRC recheck, at the Q pin of the dfstp_1 that holds the sequencer's next_band[0], on the cell's edge beside its neighbour (`signoff sim signoff/armoredring.toml flow -j 2`, build/window/flow1, RTL not committed). The router's own last pass reported none. OR_SEED 11 in place of 7 gave the same layout and the same violation (build/window/flow2), so the seed does not reach this flow. The detailed placement now pads every cell by one site on each side (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 in flow/config.mk), and the RTL and flow of commit 05619e0 route with no violation (build/window/flow3). Its figures are setup 0.655 ns and hold 0.276 ns at ss_100C_1v60, setup 3.715 ns and hold 0.104 ns at ff_n40C_1v95, -2.085 ns of setup at the cold slow crossing (ss_n40C_1v60) and 3.705 ns at the hot fast one, 3,923 cells and a 99,559 um2 die.

## Slow setup missed once the clock gates went in

The first flow bench run with the clock gates (`signoff sim signoff/armoredring.toml flow`, build/flow1, commit dc553d5) routed with no violation but missed setup at ss_100C_1v60 by 0.076 ns. The worst paths were again the half-cycle ones from the falling-edge Gray sample through its decode into lock_detect (locked and still), now with 0.18 ns of clock skew against them, because the reference's tree had been split among the gates. The fb counter now decodes the Gray sample between its two sampling flops, so that the half-cycle paths start from binary. The first sampling flop keeps about 16 ns to resolve at that view, and the logic bench gives the same figures on every case. The next run (build/flow2, commit e67131f) met with 1.041 ns at ss_100C_1v60 and gave -2.537 ns at the cold crossing, where the band choice in band_cal is still the worst path.

## Clock tree power of the routed controller

The routed controller drew 1.442 mW while locked at tt_025C_1v80 in that first run, against 0.670 mW for the synthesised netlist before its clock tree. Of it, 0.746 mW was the clock tree: 177 clock buffers, 85 dummy loads that CTS adds to balance the short gated trees, and 13 delay buffers for their latency. Without the dummy loads and with clusters of up to 30 sinks (build/flow3, commit b1005b8) the tree fell to 142 buffers and 0.390 mW and the routed figure to 1.065 mW, with no routing violation, 1.121 ns of setup at ss_100C_1v60 and -2.355 ns at the cold crossing. The rest of the tree serves the ungated flip-flops, most of them in the sequencer. Clusters of up to 40 sinks with half the delay buffers (build/flow4, commit 233c90c) gave 1.044 mW, but hold at ff_n40C_1v95 fell from 0.115 to 0.097 ns, so the clusters of 30 stay.
