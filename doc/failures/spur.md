# Reference spur and block measurements: failures

## Spur taken at a setting the loop never uses

The first spur bench fixed Kvco at 380 MHz/V, the pump trim at code 16 and vctrl at 0.925 V, and left the converter off vctrl. At typical the loop locks in band 2 or 3 near 560 MHz/V with a trim code between 3 and 7, and at the slow corner vctrl sits higher in the window, where the up source has the least headroom. The bench now measures the window ends of all 16 bands at its corner, lets the controller's band choice pick the band and trim for N = 20, finds the lock voltage by a secant on 1000 MHz and the gain from two points 25 mV either side of it. The converter, ring, buffer and clock-pin load then sit on vctrl through the whole spur run. A mismatch sample repeats all of this on its own devices.

## Residual charge read as spur

The static phase offset was first set from the nominal pump current at the trim code, which left up to 0.48 fC a cycle in a mismatch sample at typical. The linear fit removes the ramp that this charge builds, but not the staircase under it, and the charge lands on C2 first, so the 50 MHz line rose to -66.8 dBc in that sample against -83.9 dBc in one that happened to cancel. A locked loop has no net charge. One secant step on the charge over a single cycle was not enough at ff_n40C_1v89, where the charge is far from linear in the offset and the ring's kick makes it vary by about 0.07 fC from cycle to cycle, and it left 0.81 fC and -59.7 dBc. The bench now averages the charge over two cycles and takes two secant steps before the run that gives the ripple. The residual is then 0.12 fC at ff_n40C_1v89 and within 0.012 fC at typical, mismatch samples included.

## Divider in every tuning point

With the divider on the clock, every point of the tuning table took 4.6 s instead of 1.2 s, because the TSPC nodes need source stepping at each operating point, and the two tables would have taken about 12 minutes a corner. The tables now run with the buffer's clock-pin load and the top's wire loads alone, and the lock point, the supply gain and the buffer delay run with the divider. The blocks bench prints how far the divider moves the lock frequency, so the split stays checked (under 0.1 ppm at typical in both runs of the blocks bench there).

## Buffer delay still settling

The output buffer's driver is AC-coupled and self-biased with a corner near 8 MHz, so after the ring starts its delay drifts for about 60 ns. Three runs at three buffer supplies, each measured after four cycles, gave clock periods up to 3 % short of the ring's and a delay that still moved by about 10 ps a cycle. The bench now lets the buffer settle for 60 ns and then steps its supply through plateaus of plus and minus 2 %, 5 ns each, faster than the self-bias can follow, as supply ripple is. A fit of delay against supply and time takes out the drift that is left, and gives -40 ps/V at typical.

## Pump currents one operating point at a time

Each operating point of the bias and pump took about 0.6 s from cold, so 64 of them took 38 s. One DC sweep of a code voltage that drives the trim pins now steps through all 32 codes from each solution to the next. In binary order every carry still needed gmin stepping, so the pins follow the code in Gray order.

## Pump noise analysis would not start

The first .noise run named the holding source as its input, which has no AC value, and its own operating point did not converge. The AC probe current source is now the input, and the deck allows 500 iterations and gmin steps for that operating point.

## Schematic ring reported as extracted

The parameter file says whether the ring was simulated from its schematic. The first check looked for the text of spice/ring.spice in the bench's netlist, but the netlist carries the subcircuits with comments dropped and children first, so it never matched. The check now compares the element lines of every subcircuit that the ring's schematic defines.

## Residual charge left in one mismatch sample (open)

In the clean-clone CI run of commit 1aeea9c, mismatch sample 2 at tt_025C_1v80 read -50.3 dBc. The other four samples and the three corners read -77.9 to -76.8 dBc, and the same sample read -65.9 dBc in the run of commit 74bbab1. That sample's run left 2.20 fC a cycle of residual charge after the offset search, against under 0.03 fC in the others. vctrl drifted by 1.33 mV/us there against about -0.3 mV/us, and the 50 MHz ripple was 557 uV against about 25 uV (build/signoff/armoredring/spec/spur/tt_025C_1v80_sample_2/command.log of that run). So the search for the offset that leaves no net charge probably did not converge in that sample, and the figure is not the locked loop's. The row still holds with 15 dB to spare. This was not analysed further, and no bench change has been made.
