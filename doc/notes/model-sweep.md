# Model sweep

Figures: one run of `make model-sweep` at commit c2a2062, recorded in `doc/model_sweep.csv`.
They come from the model's own Monte Carlo on the schematic bitcell at tt, 50 fixed-seed
mismatch samples at each supply and temperature, and not from the whole macro.

The target runs the model's hold, write and retention decks at tt for every supply of the
specification's range (0.95, 1.08, 1.2 and 1.32 V) and for -40, 27 and 125 C, and writes each
side's mean and sigma, each margin's fail probability, the bit's and the array's to
`build/model_sweep.csv`. It runs outside CI, without the access transient, on a corner header
of the same form as the sign-off's, so that its 1.08 V, -40 C row equals the Monte Carlo of
the `model` bench at tt (the bit fail probability of both is 2.18e-51).

The run took 717 s of wall time and 11.9 CPU minutes on one thread, 55 to 66 CPU seconds for
each of the 12 conditions. No write group was run again, and 8 of the 8,400 retention trials
were taken as closed for a bent sweep, at most one in a condition.

At every supply -40 C is the worst temperature:

| Supply | Write flip, Q-high side, mean and sigma | Bit fail probability | Array fail probability |
|---|---|---|---|
| 0.95 V | 256.5, 22.2 mV | 3.4e-31 | 8.8e-29 |
| 1.08 V | 323.5, 21.5 mV | 2.2e-51 | 5.6e-49 |
| 1.2 V | 388.5, 21.1 mV | 7.0e-76 | 1.8e-73 |
| 1.32 V | 455.9, 20.9 mV | 2.2e-105 | 5.6e-103 |

The write flip voltage sets the bit fail probability at every condition, 11.6 sigma from
its bound at 0.95 V and -40 C and 21.8 to 25.9 sigma at 1.32 V. The hold SNM (375 to 540 mV
mean, 9.5 to 12 mV sigma) lies 35 sigma or more from its bound, and the retention voltage
(79 to 103 mV mean) 29 sigma or more below the array supply. The write margin is thinnest
cold and at the low supply, because the write access NMOS has the least gate drive there.
These probabilities are the Gaussian's tails far beyond the 50 samples, and you should read
them as a ranking of conditions rather than as a count of failing bits.
