# Model

The model (`rfmodel/`) predicts the sleeping array's currents, the settled rail at every clamp code, the hold margin, the calibration search with its trial sleep and the effect of supply ripple, from a handful of block runs at the same corner. It never sees the whole array's current that it is compared with. `benches/model.py` runs the blocks, fits the model, runs the transistor search beside it and prints both.

## Equations

- **Device** (`rfmodel/device.py`). Each bit-cell device (pull-down 0.30 um, access 0.20 um, pull-up 0.15 um, all L 0.13 um) follows the subthreshold law I = I0 (T/T0)^0.5 exp((Vgs - Vth + DIBL Vds) / n vT) (1 - exp(-Vds / vT)), with Vth = Vth0 + k (T - T0) + gamma (sqrt(0.8 + Vsb) - sqrt(0.8)). The exponential is taken through ln²(1 + e^(x/2)), which stays bounded above threshold, so a cell's on device at a few hundred millivolts of supply does not run away. The six parameters are fitted by least squares on ln I to DC sweeps of the device alone at two temperatures, five drain voltages and three body biases. Gate tunnelling of each type is an empirical law, ln Ig = a + b V + c V², fitted to a gate sweep.
- **Cell and array** (`rfmodel/array.py`). A sleeping cell storing 1 has Q at VDD and QB on the rail. Its current from VDDA is the off pull-up, the off pull-down (source on the rail, body at VSS), the gate tunnelling of the on devices, and the tunnelling of the off devices through their drain overlap: the off pull-down and pull-up from the high node into the low one, and the high side's access device into its word line. The read device's channel sits on the column's read foot, lifted in sleep, so its gate current comes from a sweep of that device with its channel at the foot's level, which a block run of one sleeping column measures at each corner. The access device on the low side leaks from its write bitline (held high) into the rail. With the foot lifted the read device no longer dominates, and without the overlap terms the model's sleep current came 41% low at ss and 17% low at tt (model bench at five corners, development runs of the revision that lifted the foot); with them it agrees within 10% at every corner. The array is 256 cells with the checkerboard's 128 ones, and the replica's currents come from its own block run.
- **Footer** (`rfmodel/rail.py`). The clamp's current at code c is the footer's current at code 0 plus c times one unit, from a DC sweep of one footer slice with its one-unit group selected and with none selected. The weights are binary by design, because every group is a whole number of unit fingers.
- **Settled rail.** Kirchhoff's law at the rail: the array's and the replica's push equals the footer's current.
- **Hold SNM.** The storage inverter's transfer curve is solved from the same device equations (pull-up, pull-down on the rail, access device off from a high bitline), and the butterfly's smaller lobe is taken by rfmeas/snm.py.
- **Settling.** C dV/dt = push - footer from VSS, with the rail's capacitance from an AC run of one column and the replica at 10 Hz, integrated with scipy's LSODA until the rail is within 5 mV of its settled value.
- **Search.** rf_cal's successive approximation with a check step. A trial holds when the settled rail lies below the replica's loss rail, or when the rail has not reached the loss rail within the trial sleep of 2^WAIT_LOG2 cycles, as the state machine would see it. WAIT_LOG2 is read from `rtl/rf_cal.sv`.
- **Ripple.** The footer, replica and array runs are repeated at VDD plus and minus 50 mV. The model then searches again at the stepped supply (the code error) and takes the hold SNM at the old code. The array counts as holding where that SNM is at least three sigma of the tt mismatch run (3 x 37.5 mV, from an earlier hold_margin run on the schematic; the latest extracted run gave a sigma of 16.5 mV, so the bar is conservative).

## Agreement

From `make cal-cases` on revision c500f3f (extracted column, the other blocks as schematics):

| Corner | Sleep current, model against transistors at their code | Model code, transistors' code | Model rail minus transistors' at their code (mV) | Model SNM minus one cell's butterfly (mV) | Largest rail-step difference from the code up (mV) |
|---|---|---|---|---|---|
| tt | -1.7% | 5, 7 | -32.5 | -0.9 | 6.5 |
| ss | +2.7% | 60, 35 | +38.7 | -2.8 | 0.9 |
| ff | -8.8% | 21, 25 | -33.7 | +0.8 | 4.0 |
| sf | -5.4% | 28, 34 | -30.4 | -2.0 | 0.6 |
| fs | -0.5% | 2, 3 | -4.5 | +0.5 | 11.0 |

The sleep current agrees well because most of it is set by the cell supply through the off devices and gate tunnelling, which change slowly with the rail. The model's rail is 30 to 39 mV off at tt, ss, ff and sf, so its own code lies a few codes from the transistors' (25 codes at ss, where the rail moves about 20 mV a doubling). The device fit is the weak part: at ss its rms error is 0.41 in ln I for the pull-up, and junction leakage and GIDL are not in the equation. A second fit of the off devices over the first 0.1 V of gate drive only, for the leakage, brought the tt rail to 11.6 mV below the transistors' (code 6 against 7) but took the ss rail from 38.7 to 56.9 mV above them (code 75 against 35), so it was not taken (`signoff sim ... model` at tt and ss on revision c2608c1 with that change). The rail-step row is taken from the calibrated code up, because only holding codes are slept on; at the weakest codes the cell supply is under 0.3 V and the model's steps drift further from the transistors' (25 mV at code 2 at sf).

## Rows

| Row | Figure | Limit | Corners |
|---|---|---|---|
| model_leakage | `model.leak_error_pct` | at most 15% | tt |
| model_wait_margin | trial sleep over the settling time | at least 3 | five |
| model_ripple_holds | array holds after a 50 mV step down | 1 | five |
| model_clamp_steps | largest rail-step difference from the calibrated code up | at most 20 mV | five |
| model_snm_agrees | model SNM minus one cell's butterfly | within 10 mV | five |

The planted fault `tests/faults/clamp_group_b_unit_top.patch` types the top level of clamp group B with group C's one-finger line. The model, which counts every code as that many units, then steps by 42.7 mV more than the transistors at tt, and `model_clamp_steps` fails; `model_leakage` alone would not see it (1.73% with the fault). Since the benches moved to the extracted column that fault gives no value, because signoff finds that the extraction of the drawn column no longer matches the patched schematic (doc/failures.md). The planted fault `tests/faults/clamp_select_g6_on_fon.patch` gates the select line G6 by FON, so the B groups on CODE6 never clamp in sleep and the transistors' rail at code 64 is code 0's. The largest step difference then reaches 565 mV at tt and 113 to 264 mV at the other corners, against 6.99 mV clean at tt (`signoff sim` of the model bench on b1f481e, extracted column, the faulted runs on a copy with the patch applied), while the calibrated codes stay as they were.

The model bench also writes `model_holds.json` (the replica's hold or loss at every code, after the trial sleep) and `model_codes.csv` (rails and currents at every code). `make cal-cases` runs it at the five corners and `tools/write_cal_cases.py` turns the five records into the logic bench's cases (`tests/cases/rf_cal_model_cases.svh`).
