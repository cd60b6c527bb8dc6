# Wide-line space where both sides are wide

Figures: `python3 -m pytest -q tests/test_layout_rules.py` on small layouts of known answer,
and `signoff run signoff/pharam_column.toml` on the drawn column. None is from a simulation.

## What failed

The rule script read the space beside a wide line correctly when the neighbour was narrow,
but not when both sides were wide. Two 0.5 um Metal1 lines 0.20 um apart over a 1.01 um run
read a slack of +1.000 um, the search floor, where the true slack against M1.e (0.22 um) is
-0.020 um. A U of one polygon with 0.5 um arms and a 0.20 um notch read the same.

## Cause

The script ran a separation check between the metal layer and its own wide part, as the
kit's KLayout deck does. Where the facing edges are both on the wide part, the two inputs
overlap on both sides of the space and the check returns no pair, so the space is never
measured. A notch has the same blind spot. The kit's deck passes the wide pair as well, so
the deck cannot be used to confirm the script there.

## Fix

The space is now measured on the metal layer itself, with KLayout's space check, which
covers the space between polygons and the notch inside one. A pair is kept when either of
its edges lies on the outline of the wide part over more than the rule's parallel run. The
projection metric is used, so that a pair's edges are the facing run and not the corner
reach beyond it.

| Case (run 1.01 um) | Space | Slack before | Slack now |
|---|---|---|---|
| Two 0.5 um Metal1 lines | 0.20 um | +1.000 um | -0.020 um |
| Metal1 U, 0.5 um arms | 0.20 um | +1.000 um | -0.020 um |
| Two 0.5 um lines, Metal1 and Metal4 | rule - 0.01 um | +1.000 um | -0.010 um |
| Two 0.5 um lines, Metal1 and Metal4 | rule + 0.01 um | +1.000 um | +0.010 um |
| U, 0.5 um arms, Metal1 and Metal4 | rule - 0.01 um | +1.000 um | -0.010 um |
| U, 0.5 um arms, Metal1 and Metal4 | rule + 0.01 um | +1.000 um | +0.010 um |

A wide pair or notch over a run of exactly 1.0 um is not counted, nor is a notch between
narrow arms of a polygon that is wide elsewhere. The earlier cases (wide beside narrow, the
10 um rules, TopMetal2) read as before. The "Slack before" column is from the previous
script run on the same test layouts, where 10 of the new cases failed.

The drawn column reads 0.480 um of slack (M1.e, a 0.70 um space) before and after the
change, so it had no space of this kind.
