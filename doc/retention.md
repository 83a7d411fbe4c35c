# Retention current of the whole IP

The IP keeps its data asleep with CLK stopped: the array on the calibrated sleep rail, the periphery idle, and rf_cal's sequencer domain switched off by its header, with only rf_cal's always-on hold left. This note gives what each part draws, how the figures are taken, and the IP's average over a sleep interval.

## How it is measured

- **Core.** The wake bench starts asleep at the calibrated code on the composed rail and holds CLK stopped for its first 100 ns, with every input at its sleep level, so the whole rf_core's current asleep is read just before its first CLK edge. A short run beside it holds the core awake and idle with CLK stopped from its operating point and reads it at 100 ns. Every element of rf_core that touches VDD or VDDA has its own zero-volt meter, grouped by subcircuit, and the blocks must add up to the supply currents within 0.1%. Either run fails if any of the 256 bits is lost, and the run asleep fails if the rail moves more than 5 mV from the composed value. Until this revision the two states were taken by a retention bench of their own, with a calibration search of its own. At tt the wake bench gave 7.649 nA asleep and 19.52 nA awake, as that bench had (`signoff sim signoff/rf16x16.toml wake --corner tt`, extracted column, development run). Awake and idle is not read after the wake's access, because there the current was still falling 100 ns after the last CLK edge (23.9 nA at 50 ns, 21.9 nA at 100 ns).
- **rf_cal.** Only its hold (`spice/rf_cal_hold.sp`) and the header of the sequencer's domain (`spice/rf_cal_header.sp`) stay powered, and both are transistor-level blocks. cal_retention takes the whole hold through a power-on reset, a short calibration played by sources on its SEQ_ pins and a sleep request, stops the clock, checks every output against the kept state and reads the current after 10 ms. It reads the header's off current with the domain's supply at VSS. The sum is `rf_cal_asleep_na`. The stock flow builds the sequencer's domain alone, so no kit cell of rf_cal stays powered.
- **Average.** The model bench integrates the array's current while the rail rises from VSS at each sleep (`rfmodel/average.py`). The wake bench prints the charge of one wake beyond a sleeping cycle (`wake_charge_pc`).

The core's short run was checked against a settled whole-core run (`tools/core_op.py`, schematic) on the periphery of this revision before the read foot was added: 10.37 nA at tt and 629.5 nA at ff 85 C there.

## What each block draws

The retention bench at tt and ff 85 C, extracted column, development runs of the revision that added the bench (`signoff sim signoff/rf16x16.toml retention --corner tt|ff`), in nA. The clean-clone CI run of 7dc6cc4 gave the same totals (7.640 and 557.3 nA asleep); its other corners are in the README.

| Block | tt asleep | tt awake | ff asleep | ff awake |
|---|---|---|---|---|
| Write and read decoders (rf_rowdec) | 2.72 | 2.72 | 140.4 | 140.4 |
| Columns' periphery (rf_column, VDD) | 1.94 | 4.51 | 139.2 | 405.7 |
| rf_ctrl | 1.26 | 2.22 | 62.9 | 85.7 |
| rf_dout | 0.89 | 0.89 | 64.6 | 64.6 |
| rf_footdrv | 0.21 | 3.68 | 14.6 | 46.1 |
| Replica (VDD and VDDA) | 0.20 | 0.27 | 21.9 | 30.0 |
| Array (VDDA) | 0.41 | 5.23 | 113.6 | 349.4 |
| Whole core | 7.64 | 19.52 | 557.3 | 1121.9 |

rf_cal's part asleep, from cal_retention on the schematics (development runs of the revision that made the transistor hold the product's, `signoff sim signoff/rf16x16.toml cal_retention --corner C`), in nA:

| Part | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| rf_cal_hold, clock stopped | 0.687 | 0.043 | 106.8 | 0.820 | 15.73 |
| Sequencer domain's header, off | 0.190 | 0.025 | 10.70 | 0.183 | 1.342 |
| rf_cal asleep | 0.876 | 0.068 | 117.5 | 1.003 | 17.07 |

The cal_hold bench's replay of the RTL hold's vectors ends in the same kept state, with the sequencer's outputs at their reset levels rather than at VSS, and gave 0.692 nA at tt with no bit differing over 6,399 compared (development run, schematic). The IP therefore keeps its data on about 8.52 nA at tt (7.64 for the core from the extracted CI run above, 0.88 for rf_cal from the schematic), about 40 pW a bit, against 25.4 nA while the hold was synthesized. At ff 85 C it draws about 675 nA. The kit's RM_IHPSG13_2P_64x32 lists 19.5 pW a bit with no sleep mode.

While its header is on, the sequencer's domain leaks 58.6 nA at the kit's typical library, 287.8 nA at the slow one and 118.8 nA at the fast one (flow bench, routed, development run). The hold is not yet instanced in rf_core. The sleeping benches run rf_cal's behavioural model (`rtl/rf_cal.sv`) in Icarus through d_cosim, and cal_hold shows the transistor hold equal to the model's hold on its vectors.

## Average over a sleep

At each sleep the rail starts at VSS, so the array draws its ungated current at first and its sleeping current only after the rail has settled (5.3 ms at tt, 69 ms at ss). One wake draws 1.03 pC beyond a sleeping cycle at tt (wake bench), most of it the sixteen read bitlines and FON. The model's average for the array, from the model bench at each corner (development runs), in nA:

| Sleep interval | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 1 ms | 1.37 | 0.218 | 113.3 | 0.902 | 8.06 |
| 10 ms | 0.581 | 0.0786 | 112.6 | 0.509 | 7.25 |
| 100 ms | 0.478 | 0.0259 | 112.5 | 0.452 | 7.17 |
| 1 s | 0.467 | 0.0187 | 112.5 | 0.446 | 7.16 |

With the rest of the core, rf_cal and the wake charge added, the IP averages about 10.5 nA at tt over 1 ms of sleep, 8.8 nA over 10 ms, 8.6 nA over 100 ms and 8.6 nA over 1 s. These are the model bench's figures of the CI run of 7dc6cc4 with rf_cal's 17.7 nA of that run replaced by its 0.88 nA above. Sleeping pays for itself after about 0.18 ms at tt: the wake's 1.03 pC and the 1.15 pC that the array draws above its settled current while the rail rises, over the 11.9 nA that sleep saves against the core awake and idle.

One transistor run checks the 1 ms interval at tt: `python3 tools/sleep_average.py tt --netlist CELLS` (the wake bench's cells.spice, so the column extracted) sleeps the whole core for 1 ms from a rail at VSS with CLK stopped. The rail reached 0.424 V (the composed rail is 0.643 V), and the core drew 1.007 nA on average from VDDA and 7.129 nA from VDD. The model gives 1.37 nA for the array over the same 1 ms, 36% above the transistors. The cause, the model's rise of the rail from VSS or its current below the settled rail, is not traced yet. Over the whole IP's 10.5 nA that is 0.36 nA, or 3.4%. The VDD part agrees with the retention bench's 7.15 nA at the settled rail within 0.3%.

## Attempts on the targets

The targets are 4 nA for the core at tt, 400 nA at ff 85 C, 0.8 nA for the array at tt and 2 nA for rf_cal at tt.

1. The read foot (doc/failures.md): the array at tt went from 2.42 to 0.49 nA and met its target. The columns' periphery went from 2.26 to 2.16 nA at tt with minimum PMOS in the write drivers' first inverters.
2. The periphery's off devices: long-channel PMOS where they are off in sleep, narrower NMOS where they only tunnel, and the delay chain's gate loads at VSS in sleep. The decoders went from 2.68 to 1.36 nA each at tt and rf_ctrl from 2.98 to 1.23 nA (`benches/unit/periph_sleep.sp`, schematic).
3. rf_cal's sequencer domain: 99 nA at tt down to 17.7 nA, with the kept state still in kit cells.
4. rf_cal's hold in minimum devices, with only the sequencer's domain synthesized: 17.7 nA at tt down to 0.88 nA, which meets its target.

The core stays at 7.64 nA at tt and 557 nA at ff, because the decoders, rf_ctrl and rf_dout are never gated. A switched supply for the decoders would save about 2.5 nA at tt and 120 nA at ff (`benches/unit/periph_header.sp`, a 20 um header, schematic), at 0.40 pC of wake charge. It needs the periphery-good gate on the word-line enables and is not built.
