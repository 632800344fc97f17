# Charge pump failures

## Fine trim legs twice as strong as drawn

The first cut scaled the trim legs by width against wide base devices (a 1.54 um fine leg beside a 40 um diode, coarse legs of 2.9 to 7.2 um beside 18.4 um). At tt_025C_1v80 the code 0 to 1 step came out at 7.3 % instead of 3.85 %, and the step from code 3 to code 4 went negative (-4.6 %), because the kit's narrow devices fall in other model bins and carry more current per micron. Every leg is now a whole number of one unit device (nfet 1/4 in the coarse stage, pfet 1.54/2 in the fine stage), and sizing/cp.py picks the unit counts. Steps are then 3.09 to 3.86 % and the span 3.04 at all three corners.

## Floating output at the start of the switching test

In the pump bench the output was released from its holding source by raising the series resistor to 1 TOhm before the transient. With both switches off the operating point of vctrl was then set by leakage alone, and at ss_125C_1v71 it settled far from mid-window, where the dump follower could not follow (113 mV of tracking error, -20 fC a cycle). The bench now sets the filter nodes to 0.925 V with .ic, and the figures at ss_125C_1v71 are 3.7 mV and -0.6 fC.

## Trim switch leakage at the fast process and 125 C

With the trim switches at the minimum length (0.15 um), the crossing run at ff_n40C_1v89 taken to 125 C and 1.71 V gave a 4.86 % step and a span of 2.9998. The off switches of the seven unused coarse legs and two fine legs leaked enough to lift code 0, where the coarse current is only 9 uA. The switches are now 0.5 um long, and the same crossing gives 3.89 % and 3.03.
