# Crossings of the corners

Figures: each block's shortest bench, run once outside CI on the schematic blocks and the
extracted column, as

    signoff sim signoff/pharam.toml BENCH --corner C --at vdd=V --at vdda=V --at temp=T -j 2

(`--at vdda` only where the deck uses it). The hold and write rows ran their 50 fixed-seed
samples. None is from the model.

The locked corners tie each process corner to one supply and temperature. The
specification's ranges also allow the slow corners cold at either end of the supply and the
fast corners hot at the low supply, so each block was run there too. pharam uses no
resistor, capacitor or bipolar device of the kit, so the res, cap and hbt corners have
nothing to cross.

## Results

| Block, bench | ss, -40 C, 0.95 V | ss, -40 C, 1.32 V | sf, -40 C, 0.95 V | sf, -40 C, 1.32 V | ff, 125 C, 0.95 V | fs, 125 C, 0.95 V |
|---|---|---|---|---|---|---|
| bitcell, hold SNM mean / sigma (mV) | 429.6 / 10.2 | 567.9 / 10.3 | 410.8 / 10.8 | 539.6 / 10.5 | 351.5 / 10.0 | 362.5 / 10.5 |
| bitcell, write flip mean / sigma (mV) | 247.9 / 22.9 | 445.0 / 21.2 | 205.6 / 22.3 | 412.0 / 20.9 | 338.3 / 21.8 | 380.3 / 21.7 |
| rowdec, wrong lines | 0 (15 before the fix) | 0 | 0 | 0 | 0 | 0 |
| ctrl, wrong lines and edges out of order | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| ctrl, chain margin | 39.3% | 36.0% | 45.4% | 41.8% | 40.6% | 37.3% |
| ctrl, CLK to RWL | 2.49 ns | 0.98 ns | 1.92 ns | 0.81 ns | 1.32 ns | 1.70 ns |
| column (extracted), wrong levels | 0 | 0 | 0 | 0 | 0 | 0 |
| column (extracted), RBL fall / Q fall | 0.46 / 0.79 ns | 0.16 / 0.30 ns | 0.39 / 0.55 ns | 0.14 / 0.24 ns | 0.24 / 0.37 ns | 0.27 / 0.50 ns |
| column (extracted), lowest RBL in a 1 us read of 0 | 0.950 V | 1.320 V | 0.950 V | 1.320 V | 0.941 V | 0.945 V |
| header, wrong bits through the header | 0 | 0 | 0 | 0 | 0 | 0 |

The hold and write means minus 4 sigma stay above 100 mV at every crossing. The thinnest is
the write flip at sf, -40 C, 0.95 V, at 116 mV, which is below the 1.08 V corners' figure
because the write access NMOS has less gate drive at the low supply.

## The one failure

The rowdec bench counted 15 wrong lines at ss, -40 C, 0.95 V. Each was the read wordline of
the previous address, still falling from its own pulse when the next address slot started.
The decoder itself raised no wrong line. The note on the decoder bench at 0.95 V gives the
cause and the fix, and the case stays as the row `rowdec_one_hot_0v95_cold` at ss and sf.
