# Aggressor bench: failures and the datasheet record

The aggressor bench runs the open-loop ring and buffer at 1 GHz, with the same blocks and loads as the ripple bench, beside ten pad drivers that share the package's supply and ground pins with them. Each entry below gives what was seen, the cause and the fix. Trial decks were run in a scratch folder at tt_025C_1v80, built from the bench's own decks with the extracted ring.

## Settling with the aggressors switching took too long

The first version copied the ripple bench's scheme. It settled for 320 ns at a 20 ps step with the aggressors already switching, then restarted at the measuring step from the node voltages at the end. That settling run had not finished after 12 minutes at tt_025C_1v80. A trial deck took 59 s of analysis for 30 ns of it, against about 3 s for 10 ns with the aggressors stopped. The 420 transistors of the aggressors triple the cost of every time point, and their edges shorten the steps.

The second version settled for 320 ns with the aggressors stopped (9 minutes with the machine fully loaded) and restarted from there. The restarted ring ran 3 % fast. Its period fell from 989 ps to 970.6 ps within 8 ns of the restart and stayed there for the 20 ns window, while the settling deck itself ran at 999.7 to 1000.2 ps for 200 ns without a restart. Trial restarts with the package inductors shorted, with the codes driven from ground as in the ripple bench, or without the aggressors' nodes in the starting point all ran fast in the same way. The ripple bench's own deck with the stopped aggressors added restarted at 998.7 ps, as it should. Our deck restarted from the ripple bench's snapshot drifted from 999 to 994 ps in 7 ns. The cause was not found. The difference that is left is the on-chip ground behind the package, which the starting point leaves free.

The bench now runs each case once from the ripple bench's initial guesses, at the measuring step throughout, with a 20 ns lead before the window. The window is one beat (40 ns) at a 5 ps maximum step and a reltol of 1e-4, which gives 200 steps a cycle. At reltol 1e-5 a 10 ns trial took 84 s of analysis against 49 s. In the 200 ns trial without a restart the ring's period moved by 0.3 ps from 10 to 40 ns and by less than 0.1 ps a period after that. The floor run measures what this drift and the IP's own bounce leave, and the bench fails if that floor is not under a tenth of the figure.

## The clock's floor is the buffer settling (unmet)

With the aggressors stopped, clk shows 8.29 ps of peak-to-peak error over its 20 ns window, while the ring outputs show 0.68 ps (tt_025C_1v80, extracted ring, `signoff sim` after commit ac960f1, build/aggressor/tt). At ss_125C_1v71 it is 14.7 ps at clk and 0.68 ps at the ring outputs (commit 8c622d6, build/aggressor/ss). clk runs at 1003.99 MHz there against 1001.37 MHz at the ring outputs, so the buffer's delay is still moving by some 50 ps over the window. Its self-bias settles with about 27 ns, and the 20 ns lead leaves most of that. With the aggressors running the clock's error has the same bowl shape under the beat. The bench fails, because the floor is not under a tenth of the figure, and prints no aggressor.tie_pp_s.

Not mended yet. A lead of about 150 ns, five of the buffer's time constants, would add some 12 minutes to each run at the measuring step. A restart from a settled state would cost far less, once the fast restart above is understood.

## A deck with nothing between the rails stopped at its first step

A trial deck with the package but without the aggressors stopped at the first time point with "Timestep too small; initial timepoint: trouble with node vdd". Behind 1 nH the on-chip rails then carry only the junctions and wires of the IP. We did not look further. The floor run keeps the stopped aggressors in its deck, so that both runs see the same rails.

## The pads swing only 0.4 V

inv_16 is the kit's largest inverter, and 2 pF is about 140 times its input. At 1025 MHz it moves its pad between 0 and 0.40 V (trial deck, 20 to 30 ns after the start), and the pads sit near ground because the NMOS is stronger than the high-threshold PMOS. This is the aggressor that the specification names, so it is kept. A full-swing pad at this frequency would need several inv_16 in parallel, which would disturb the rails more.

## Datasheet paragraph

The aggressor bench puts ten pad drivers beside the open-loop ring and buffer, which run at the N = 20 lock point with the divider as load and vctrl held by the filter's own capacitors. Each driver is a taper of the kit's inv_1, inv_4 and inv_16 driving 2 pF through 1 nH. All ten switch together at 1025 MHz from one source with 60 ps edges through 200 ohm, so they beat with the 1 GHz ring at 25 MHz, far above the loop's bandwidth, and the 40 ns window holds one beat. The IP and the drivers share one package pin for vdd and one for vss (1 nH and 0.1 ohm each). No on-chip decoupling is assumed, because the IP has none of its own, and the substrate is not modelled.

| corner | run | vdd bounce | vss bounce | error at ring outputs | error at clk | clk floor, drivers stopped |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | `signoff sim` after commit ac960f1, build/aggressor/tt | 761 mV | 615 mV | 13.4 ps | 30.3 ps | 8.3 ps |
| ss_125C_1v71 | `signoff sim` after commit 8c622d6, build/aggressor/ss | 482 mV | 371 mV | 6.6 ps | 47.2 ps | 14.7 ps |

Bounces and errors are peak to peak, from transistors with the extracted ring. The ff_n40C_1v89 corner was not run yet.

The stretch row's 20 ps is not met, and the figure is not clean. The shared pins carry the drivers' charging current with nothing on chip to supply it, so the rails bounce by more than a third of the supply. The ring outputs take 13.4 ps of error from that at tt and 6.6 ps at ss. The clock adds the buffer's delay shift under the bounce, but also the buffer's own settling, which leaves 8.3 and 14.7 ps at clk with the drivers stopped. The ring's floor is 0.68 ps at both corners. The bench therefore fails its floor check and prints no figure until a longer settling lead goes in. A neighbour clock closer to 1 GHz would give more. In open loop the error grows as the inverse of the beat frequency, so a beat of 2.5 MHz, just above the loop's bandwidth, would give about ten times these figures (from this scaling, not simulated). Separate supply pins or on-chip decoupling for the ring, converter and buffer are the first things to try.

