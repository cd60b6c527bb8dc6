# Model accuracy

Figures: `signoff sim signoff/pharam.toml model --corner C -j 2` at each of the five corners,
at the conditions of `model_access_error` (1.08 V, -40 and 125 C). The transistor access is
the whole macro with the extracted column in all 16 columns, the model's terms come from the
block runs listed in the datasheet's Model section, and the prediction is the model's. The tt, ss, ff and sf
runs were made before the read cell was held by a source in the current operating points.
The fs runs came after that change, and at fs, -40 C it left every figure the same.

The model predicts the read access as

    access = t_decoder + C_BL * dV / I_read + t_sense

and the row `model_access_error` holds it within 15% of the transistors. It is met at every
corner and temperature, and the model always reads low:

| Corner | Temperature | Transistors | Model | Error | t_decoder | C_BL dV / I_read | t_sense |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 2.210 ns | 2.103 ns | 4.85% | 1.346 ns | 0.279 ns | 0.479 ns |
| tt | 125 C | 2.110 ns | 2.024 ns | 4.07% | 1.314 ns | 0.216 ns | 0.494 ns |
| ss | -40 C | 2.832 ns | 2.645 ns | 6.61% | 1.653 ns | 0.377 ns | 0.615 ns |
| ss | 125 C | 2.693 ns | 2.589 ns | 3.88% | 1.655 ns | 0.304 ns | 0.631 ns |
| ff | -40 C | 1.716 ns | 1.647 ns | 4.07% | 1.068 ns | 0.205 ns | 0.374 ns |
| ff | 125 C | 1.668 ns | 1.612 ns | 3.35% | 1.057 ns | 0.158 ns | 0.397 ns |
| sf | -40 C | 2.245 ns | 2.144 ns | 4.51% | 1.346 ns | 0.289 ns | 0.509 ns |
| sf | 125 C | 2.129 ns | 2.033 ns | 4.52% | 1.298 ns | 0.216 ns | 0.519 ns |
| fs | -40 C | 2.183 ns | 2.078 ns | 4.83% | 1.360 ns | 0.267 ns | 0.451 ns |
| fs | 125 C | 2.113 ns | 2.034 ns | 3.74% | 1.339 ns | 0.219 ns | 0.476 ns |

C_BL reads 35.9 to 36.3 fF at every corner, of which 23.8 fF are the extracted wire
capacitors on RBL and the rest the junctions and gates. The 1.08 V transistor access at ss,
-40 C equals the access bench's 2.832 ns, since the model runs that bench's own deck.

## Where the error lies

The bitline term is the short one. The sense run also times its own wordline at 50% to RBL at
the trip, and that fall is 0.06 to 0.12 ns longer than C_BL dV / I_read at every corner (for
example 0.368 ns against 0.279 ns at tt, -40 C). The term takes the full read current from
the moment the wordline crosses 50%, but the read access NMOS passes that current only once
the wordline is near VDD, and the rest of the wordline's rise is in no term. Taking I_read
at the trip, where the stack current is lowest and the keeper strongest, lengthens the term
and covers part of this. What is left after the bitline lies within 0.02 ns either way,
except at ss, -40 C (0.07 ns), and it is the difference between the blocks alone and the
whole macro.

No change to the model was needed for the row. A term for the wordline's rise above 50%
would close most of the gap, and it would need the wordline's slope from the decoder run.

## At 0.95 V

The row `model_keeper_ratio` runs the whole model at 0.95 V and -40 C, and `signoff sim ...
model --corner C` runs that condition at whatever corner it is given. The access error is
larger there, and still inside 15%, though no row holds it at that supply:

| Corner | Transistors | Model | Error | Keeper over I_read |
|---|---|---|---|---|
| tt | 3.361 ns | 3.122 ns | 7.12% | 0.050 |
| ss | 4.603 ns | 4.217 ns | 8.38% | 0.054 |
| sf | 3.412 ns | 3.224 ns | 5.52% | 0.063 |
| fs | 3.258 ns | 3.038 ns | 6.77% | 0.039 |

The bitline term is then 0.11 to 0.17 ns short of the column's own fall, since the wordline
rises more slowly at the low supply.
