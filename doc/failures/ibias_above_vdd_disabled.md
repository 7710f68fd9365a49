# IBIAS pin above VDD while EN is low

## What failed

With EN low, MS1 opens the reference branch of rx_bias, so the 20 µA that the reference keeps driving into IBIAS had nowhere to go. The `startup` bench (schematic, vcm 0.85 V, the pin read 800 ns after the end of a supply ramp with EN low) gave these pin voltages:

| Corner | VDD (V) | IBIAS with EN low (V) | Above VDD (mV) |
|---|---|---|---|
| tt | 1.80 | 2.366 | 566 |
| ss_cold | 1.62 | 2.354 | 734 |
| ss_hot | 1.62 | 2.174 | 554 |
| ff_cold | 1.98 | 2.512 | 532 |

## Cause

The pin rose until the source junction of MS1 forward-biased into its n-well at VDD, and the current then found its way to VSS through the weakly conducting MS1 and MS3. A current reference on the same supply cannot follow its output that far above VDD, so it would leave its compliance range, and at ss_hot 0.75 µA flowed back out of the VDD pin.

## Fix

A diode-connected nfet_01v8 (MD1, one reference unit of W 10 µm and L 1 µm) now takes IBIAS to VSS through a switch (MS7, on ENB) while EN is low. The switch sits at the VSS end, so its gate has the whole supply as overdrive, which an NMOS switch at the pin end would not (see the note on the IBIAS enable switch). With EN high, MS7 is off and MD1 carries no current.

The same bench now gives 0.723 to 0.775 V on the pin with EN low, which is 845 mV (ss_cold) to 1245 mV (ff_cold) below VDD, and a supply current with EN low of 0.008 to 0.19 µA, at every corner and link common mode. The row `ibias_disabled_margin` of the project's configuration holds the pin at least 500 mV below VDD, and `idd_disabled` holds the supply current to 2 µA.

Note that while the supply is below about 0.85 V (0.93 V at ss_cold), ENB is too weak to turn MS7 on. The bench's reference rises with the supply, so during that part of the ramp the pin still sits 0.6 to 0.9 V above VDD. With EN high the pin stays above VDD until the supply reaches the working voltage of the reference branch (see the note on the IBIAS pin with EN high).
