# Standby leakage of the array

Figures: the standby bench on the schematic at tt, 1.2 V and 27 C
(`signoff sim signoff/pharam.toml standby --corner tt --at temp=27 --at vdd=1.2 --at vdda=1.2`),
before and after the change, and at ff as named below. None is from an extracted layout or
the model.

## What was wrong

The array figure `array_leakage_ua` was the current of the VDDA pin alone. A cell also leaks
from its bitlines: the read stack of a cell holding 1 draws from RBL, which the precharge
PMOS holds at VDD, and the write access devices draw from WBL and WBLB, which the write
driver pull-ups hold at VDD. That current enters through the VDD pin and was counted as
periphery.

## Fix

The bench now prints the current of each pin, and `array_leakage_ua` is their sum, the
standby current of the whole macro. It includes the periphery, so it is never below the
leakage of the cells on every path. The rows `standby_leakage` and `standby_leakage_fast_hot`
read this sum.

| Figure | Before | After |
|---|---|---|
| vdda_pin_ua | 0.00633 uA | 0.00633 uA |
| vdd_pin_ua | 0.0331 uA (printed as periphery_leakage_ua) | 0.0330 uA |
| array_leakage_ua | 0.00633 uA | 0.0394 uA |

At ff, 1.2 V and 125 C (`signoff sim signoff/pharam.toml standby`) the pins read 1.198 uA
(VDDA) and 5.286 uA (VDD), so the stretch row's figure is 6.48 uA against its 10 uA bound.
