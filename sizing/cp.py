#!/usr/bin/env python3
"""Charge pump sizes: trim law in whole unit devices, mirror ratios."""

import math

# trim law
# Three coarse bits t4 t3 t2 switch in thermometer legs and two fine bits t1 t0
# add one and two units to a fine base of FINE_BASE units. Every leg is a whole
# number of one unit device, because the kit's narrow devices do not scale with
# width (a 1.5 um leg beside a 40 um base came out twice as strong).
FINE_BASE = 26
STEP_LIMIT = 0.0395
SPAN_LIMIT = 3.0

IREF = 10e-6
ICP_CODE0 = 27.6e-6
OUTPUT_COPIES = 3            # down and up outputs are three reference units each

# trim switches, width per unit so that every leg drops the same voltage
# They are 0.5 um long because at 0.15 um the nine off switches leaked enough at
# ff and 125 C to lift code 0 by a step.
COARSE_SWITCH_W_PER_UNIT = 0.1
FINE_SWITCH_W_PER_UNIT = 0.5


def coarse_legs(base):
    """Greedy legs: each coarse step as large as the step limit allows."""
    top_fine = 1 + 3 / FINE_BASE
    total, legs = base, []
    for _ in range(7):
        count = math.floor(total * top_fine * (1 + STEP_LIMIT)) - total
        legs.append(count)
        total += count
    return legs


def levels(base, legs):
    coarse = [base]
    for count in legs:
        coarse.append(coarse[-1] + count)
    return [c / base * (1 + f / FINE_BASE) for c in coarse for f in range(4)]


def law(base):
    legs = coarse_legs(base)
    lv = levels(base, legs)
    steps = [lv[i + 1] / lv[i] - 1 for i in range(31)]
    return legs, lv, steps


def choose_base():
    """Widest span among bases of 30 to 60 units."""
    return max(range(30, 61), key=lambda base: law(base)[1][-1])


def main():
    base = choose_base()
    legs, lv, steps = law(base)
    n0 = round(base * IREF / (ICP_CODE0 / OUTPUT_COPIES))
    print(f"coarse base {base} units, legs {legs}, iref diode {n0} units")
    print(f"fine base {FINE_BASE} units, t0 1 unit, t1 2 units")
    coarse_switch = [round(COARSE_SWITCH_W_PER_UNIT * n, 2) for n in [base] + legs]
    fine_switch = [round(FINE_SWITCH_W_PER_UNIT * n, 2) for n in (FINE_BASE, 1, 2)]
    print(f"coarse switch widths (base, c1..c7) {coarse_switch}, l = 0.5")
    print(f"fine switch widths (base, t0, t1) {fine_switch}, l = 0.5")
    print(f"span = {lv[-1] / lv[0]:.3f}")
    print(f"steps % min {100 * min(steps):.2f} max {100 * max(steps):.2f}")
    icp0 = IREF * base / n0 * OUTPUT_COPIES
    for code in (0, 16, 31):
        print(f"icp code {code:2d} = {icp0 * lv[code] * 1e6:.1f} uA")
    if max(steps) > 0.04 or lv[-1] / lv[0] < SPAN_LIMIT:
        raise SystemExit("trim law misses 4 % steps or 3:1 span")
    if any(b <= a for a, b in zip(lv, lv[1:])):
        raise SystemExit("trim law not monotonic")


if __name__ == "__main__":
    main()
