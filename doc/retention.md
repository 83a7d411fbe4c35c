# Retention current of the whole IP

The IP keeps its data asleep with CLK stopped: the array on the calibrated sleep rail, the periphery idle with its decoders on a switched supply, and rf_cal's sequencer domain switched off by its header, with only rf_cal's always-on hold left. This note gives what each part draws, how the figures are taken, and the IP's average over a sleep interval.

## How it is measured

- **Core.** The wake bench runs two short decks of the whole rf_core beside its wake, with CLK stopped and every input at its sleep level: one asleep at the calibrated code with the rail starting on the composed rail, and one awake and idle, each read 100 ns after its operating point. Every element of rf_core that touches VDD or VDDA has its own zero-volt meter, grouped by subcircuit, and the blocks must add up to the supply currents within 0.1%. Either deck fails if any of the 256 bits is lost, and the one asleep fails if the rail moves more than 5 mV from the composed value. Until this revision the two decks ran in a retention bench of their own, with a calibration search of its own. Reading the asleep current inside the wake deck, before its first CLK edge, gave the same 7.649 nA at tt, but with the switched periphery the wake deck with every block on a meter lost its operating point at tt (doc/failures.md). The awake current is not read after the wake's access either, because there it was still falling 100 ns after the last CLK edge (23.9 nA at 50 ns, 21.9 nA at 100 ns, against 19.52 nA settled).
- **rf_cal.** Only its hold (`spice/rf_cal_hold.sp`) and the header of the sequencer's domain (`spice/rf_cal_header.sp`) stay powered, and both are transistor-level blocks. cal_retention takes the whole hold through a power-on reset, a short calibration played by sources on its SEQ_ pins and a sleep request, stops the clock, checks every output against the kept state and reads the current after 10 ms. It reads the header's off current with the domain's supply at VSS. The sum is `rf_cal_asleep_na`. The stock flow builds the sequencer's domain alone, so no kit cell of rf_cal stays powered.
- **Average.** The model bench integrates the array's current while the rail rises from VSS at each sleep (`rfmodel/average.py`). The wake bench prints the charge of one wake beyond a sleeping cycle (`wake_charge_pc`).

The core's short run was checked against a settled whole-core run (`tools/core_op.py`, schematic) on the periphery of this revision before the read foot was added: 10.37 nA at tt and 629.5 nA at ff 85 C there.

## What each block draws

The whole core asleep at tt and ff 85 C, extracted column, in nA. The earlier figures are the retention bench's development runs of the revision that added it, whose totals the clean-clone CI run of 7dc6cc4 repeated (7.640 and 557.3 nA). The present ones are the wake bench's asleep decks in the clean-clone CI run of a410b90 (4.712 and 388.3 nA), which repeated the development runs of the revision that added the switched periphery supply.

| Block | tt earlier | tt now | ff earlier | ff now |
|---|---|---|---|---|
| Write and read decoders (rf_rowdec) | 2.72 | on VDDP | 140.4 | on VDDP |
| Periphery supply (rf_psupply: header with all of VDDP behind it, detector) | | 0.070 | | 3.51 |
| Columns' periphery (rf_column, VDD) | 1.94 | 1.94 | 139.2 | 139.2 |
| rf_ctrl | 1.26 | 1.15 | 62.9 | 51.7 |
| rf_dout | 0.89 | 0.73 | 64.6 | 43.7 |
| rf_footdrv | 0.21 | 0.21 | 14.6 | 14.6 |
| Replica (VDD and VDDA) | 0.20 | 0.20 | 21.9 | 21.9 |
| Array (VDDA) | 0.41 | 0.41 | 113.6 | 113.6 |
| Whole core | 7.64 | 4.71 | 557.3 | 388.2 |

Awake and idle the core draws 20.2 nA at tt (19.5 before) and 1114 nA at ff (1122 before). rf_ctrl now carries the 34 hold clamps' gate tunnelling through WL_HOLD, and rf_dout's figure fell with its narrower output-latch gate (see the changes on VDD below).

rf_cal's part asleep, from cal_retention on the schematics (development runs of the revision that made the transistor hold the product's, `signoff sim signoff/rf16x16.toml cal_retention --corner C`), in nA:

| Part | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| rf_cal_hold, clock stopped | 0.687 | 0.043 | 106.8 | 0.820 | 15.73 |
| Sequencer domain's header, off | 0.190 | 0.025 | 10.70 | 0.183 | 1.342 |
| rf_cal asleep | 0.876 | 0.068 | 117.5 | 1.003 | 17.07 |

The cal_hold bench's replay of the RTL hold's vectors ends in the same kept state, with the sequencer's outputs at their reset levels rather than at VSS, and gave 0.692 nA at tt with no bit differing over 6,399 compared (development run, schematic). The IP therefore keeps its data on about 8.52 nA at tt (7.64 for the core from the extracted CI run above, 0.88 for rf_cal from the schematic), about 40 pW a bit, against 25.4 nA while the hold was synthesized. At ff 85 C it draws about 675 nA. The kit's RM_IHPSG13_2P_64x32 lists 19.5 pW a bit with no sleep mode.

While its header is on, the sequencer's domain leaks 58.6 nA at the kit's typical library, 287.8 nA at the slow one and 118.8 nA at the fast one (flow bench, routed, development run). The hold is not yet instanced in rf_core. The sleeping benches run rf_cal's behavioural model (`rtl/rf_cal.sv`) in Icarus through d_cosim, and cal_hold shows the transistor hold equal to the model's hold on its vectors.

## Switched periphery supply

The two row decoders with their predecoders, the read port's input latches (RE and RA) and rf_ctrl's DOEN delay chain run from VDDP, a rail that rf_psupply switches from VDD with SLP. Everything that the array's hold margin or the outputs rely on stays on VDD: the sleep latch and SLP, the write port's and the data latches (DL feeds the columns' write drivers), WDEN, PRE_N, DOEN and its gate, the clock buffers and latch clocks, rf_dout, rf_footdrv and the columns.

| Part | Supply | While VDDP is off |
|---|---|---|
| rf_rowdec and rf_predec, both ports | VDDP | every WWL, RWL and DWL held low by a minimum NMOS on WL_HOLD |
| RE and RA latches (rf_ctrl_platch) | VDDP, pass gate and keeper PMOS in a VDD well | outputs near VSS, into gates on VDDP alone |
| DOEN delay chain | VDDP | DOEN_DELAY near VSS, DOEN held low by CLKI |
| rf_psupply (header, its gate driver, periphery-good detector) | VDD | header off |
| WL_HOLD and AWAKE gates in rf_ctrl | VDD | WL_HOLD high, AWAKE low |

The header is one PMOS finger of 24 um at L 0.26 um. In the kit's model a finger of 12 um or less leaks several times more per micrometre, so a smaller header leaks more and saves little restore time. The sweep below is the decoders alone on VDDP (`benches/unit/periph_supply.sp` with the header's size changed, schematic, run with the detector's first version, a single NMOS):

| Header | Domain asleep, tt / ff (nA) | Restore to 95% at ss (ns) |
|---|---|---|
| 4 um, L 0.13 um | 0.229 / 19.6 | 1.18 |
| 12 um, L 0.13 um | 0.472 / 46.6 | 0.62 |
| 12 um, L 0.26 um | 0.172 / 11.0 | 0.98 |
| 24 um, L 0.26 um (built) | 0.130 / 7.09 | 1.05 |
| 24 um, L 0.5 um | 0.127 / 6.62 | 1.61 |
| 48 um, L 0.26 um | 0.142 / 6.13 | 1.52 |

The domain's figure includes the 34 hold clamps' gate tunnelling and the detector. At tt the two decoders alone drew 2.72 nA on VDD.

### Wake and sleep entry

SLEEP falls just after CLK edge n. The sleep latch opens as CLK falls, SLP_N rises and the header turns on. The detector reads VDDP itself on VDD, a 1 um PMOS against three minimum NMOS in series, so PGOOD rises once VDDP passes about 0.6 VDD (0.56 VDD at ss, 0.63 at ff). WL_HOLD = nand(SLP_N, PGOOD) then falls and releases the clamps, and AWAKE, its complement, opens the gates of WWL_EN and RWL_EN. Edge n+1, the first access, comes half a cycle after the header turned on. A word line can therefore open only on a VDDP that the detector has seen above 0.6 VDD. The timing at each corner is below, from SLP_N rising, against the 5 ns of the half cycle (`python3 tools/ngdev.py benches/unit/periph_supply.sp --corner C`, schematic, both decoders with 30 fF on the word lines watched):

| Corner | VDDP at 95% (ns) | PGOOD (ns) | WL_HOLD released (ns) | Word line peak, WWL and RWL / DWL (mV) |
|---|---|---|---|---|
| tt | 0.72 | 0.57 | 0.74 | 14 / 27 |
| ss | 1.05 | 0.91 | 1.17 | 13 / 21 |
| ff | 0.57 | 0.48 | 0.61 | 17 / 45 |
| sf | 0.88 | 0.79 | 1.03 | 13 / 24 |
| fs | 0.94 | 0.70 | 0.91 | 13 / 26 |

The whole core wakes as before at every corner, with the first read at the edge after SLEEP falls (wake bench, extracted column, `signoff sim signoff/rf16x16.toml wake --corner C`, development runs of the revision that added the switched periphery supply; the clean-clone CI run of a410b90 gave the same wake times and charges):

| Corner | Wake to first valid read, earlier / now (ns) | Read word correct | Charge of one wake, earlier / now (pC) |
|---|---|---|---|
| tt | 11.38 / 11.50 | yes | 1.03 / 1.50 |
| ss | 12.26 / 12.41 | yes | 0.84 / 1.23 |
| ff | 10.98 / 11.07 | yes | 1.21 / 1.73 |
| sf | 11.84 / 11.97 | yes | 0.87 / 1.27 |
| fs | 11.83 / 11.98 | yes | 0.88 / 1.30 |

SLEEP fell 9.56 to 9.66 ns before the read's edge, one cycle after SLEEP_REQ, with no glitch, and the sleep rail moved by at most 0.04 mV until SLEEP fell.

We read the real rail rather than a replica of it. The detector sees the rail and its load as they are, and the gate that it drives only ever delays an enable, so a late PGOOD shows as a wrong first word in the wake bench.

At sleep entry SLP rises at the falling edge of cycle n, after that cycle's access. WL_HOLD rises and AWAKE falls with SLP_N, and the header turns off. VDDP then decays through the domain's own leakage and settles within a few millivolts of VSS.

An input pin may stay high in sleep. The latches on VDDP therefore keep their pass-gate PMOS and both keeper PMOS in a VDD well, because in a VDDP well a high pin would forward-bias their drain junctions and feed VDDP. The latch clocks stay on VDD, so the keeper side of every latch on VDDP is closed in sleep and a high pin has no path into VDDP through it.

### Changes on VDD

Three smaller cuts went in beside the switched supply:
- rf_dout's input gate is a 0.3 um NMOS and a 0.3 um PMOS at L 0.26 um (0.45 um each before). In sleep SO is clamped low, so a latch storing 1 leaked through its closed gate into SO, 5.5 nA a slice at ff 85 C, now 3.3 nA. It costs 87 ps from DOEN to a falling Q at ss (unit deck).
- rf_dout's keeper driver XP2 and rf_ctrl's XP_WDENB and the new XP_AWAKE have 0.26 um channels, as each is off in sleep and untimed or holding only.
- The read access at ss went from 2.57 to 2.72 ns at 0 C and from 2.63 to 2.79 ns at 85 C, against 4 ns (`signoff sim signoff/rf16x16.toml read_access`, extracted column), and active power at tt from 249 to 249.2 uW (`signoff sim signoff/rf16x16.toml active_power --corner tt`). The checkerboard at tt read all 512 bits before and after its sleeps, with WDEN falling 540 ps after the written word line (529 before) and the sleep rail within 0.01 mV (`signoff sim signoff/rf16x16.toml checkerboard --corner tt`). It was not run at the other four corners.

### Break-even sleep interval

A sleep now pays the restore of VDDP on top of the wake it paid before. The break-even interval below is the extra wake charge over the current that the switched supply saves, both from the whole core (wake and retention benches, extracted column). Only tt and ff have a retention run; at the other corners the decoders' share comes from the unit deck.

| Corner | Extra wake charge (pC) | Current saved (nA) | Break-even interval |
|---|---|---|---|
| tt | 0.47 | 2.93 (retention) | 0.16 ms |
| ss | 0.39 | 0.20 (decoders alone, unit deck) | 1.9 ms |
| ff | 0.52 | 169.1 (retention) | 3.1 us |
| sf | 0.40 | 1.50 (decoders alone, unit deck) | 0.27 ms |
| fs | 0.42 | 18.8 (decoders alone, unit deck) | 22 us |

At ss, sf and fs the saving of the read port's latches and the delay chain is left out, so those intervals are upper bounds. A sleep shorter than the interval costs charge, which matters only at ss, where the core leaks 0.58 nA in all.

## Average over a sleep

At each sleep the rail starts at VSS, so the array draws its ungated current at first and its sleeping current only after the rail has settled (5.3 ms at tt, 69 ms at ss). One wake draws 1.03 pC beyond a sleeping cycle at tt (wake bench), most of it the sixteen read bitlines and FON. The model's average for the array, from the model bench at each corner (development runs), in nA:

| Sleep interval | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 1 ms | 1.37 | 0.218 | 113.3 | 0.902 | 8.06 |
| 10 ms | 0.581 | 0.0786 | 112.6 | 0.509 | 7.25 |
| 100 ms | 0.478 | 0.0259 | 112.5 | 0.452 | 7.17 |
| 1 s | 0.467 | 0.0187 | 112.5 | 0.446 | 7.16 |

With the rest of the core, rf_cal and the wake charge added, the IP's average over a sleep is given in the datasheet from the model bench of the last CI run. Sleeping pays for itself after about 0.17 ms at tt: the wake's 1.50 pC and the 1.15 pC that the array draws above its settled current while the rail rises, over the 15.5 nA that sleep saves against the core awake and idle.

One transistor run checks the 1 ms interval at tt: `python3 tools/sleep_average.py tt --netlist CELLS` (the wake bench's cells.spice, so the column extracted) sleeps the whole core for 1 ms from a rail at VSS with CLK stopped. The rail reached 0.424 V (the composed rail is 0.643 V), and the core drew 1.007 nA on average from VDDA and 7.129 nA from VDD. The model gives 1.37 nA for the array over the same 1 ms, 36% above the transistors. The cause, the model's rise of the rail from VSS or its current below the settled rail, is not traced yet. Over the whole IP's 27.3 nA that is 0.36 nA, or 1.3%. The VDD part agrees with the retention bench's 7.15 nA at the settled rail within 0.3%. That run predates the switched periphery and was not repeated.

## Attempts on the targets

The targets are 4 nA for the core at tt, 400 nA at ff 85 C, 0.8 nA for the array at tt and 2 nA for rf_cal at tt.

1. The read foot (doc/failures.md): the array at tt went from 2.42 to 0.49 nA and met its target. The columns' periphery went from 2.26 to 2.16 nA at tt with minimum PMOS in the write drivers' first inverters.
2. The periphery's off devices: long-channel PMOS where they are off in sleep, narrower NMOS where they only tunnel, and the delay chain's gate loads at VSS in sleep. The decoders went from 2.68 to 1.36 nA each at tt and rf_ctrl from 2.98 to 1.23 nA (`benches/unit/periph_sleep.sp`, schematic).
3. rf_cal's sequencer domain: 99 nA at tt down to 17.7 nA, with the kept state still in kit cells.
4. rf_cal's hold in minimum devices, with only the sequencer's domain synthesized: 17.7 nA at tt down to 0.88 nA, which meets its target.
5. The switched periphery supply (above), with the output latch's gate narrowed and three pull-ups that are off in sleep given long channels. The core went from 7.64 to 4.71 nA at tt and from 557.3 to 388.2 nA at ff, which meets the ff target and misses the tt one by 0.71 nA. This is the third attempt on the core's typical target, after 1 and 2.

At tt what is left is mostly on VDD by necessity: the columns' periphery (1.94 nA, drawn and not changed here), rf_ctrl (1.15 nA, of which the sixteen data latches about 0.25, the clock and latch-clock drivers about 0.35 and the hold clamps' tunnelling about 0.1) and rf_dout (0.73 nA), which must keep Q. The write port's latches would take about 0.08 nA more onto VDDP, but with them there the awake deck crawled (see the note in `spice/rf_ctrl.sp`). Moving the data latches onto VDDP would leave DL, a gate input of every column, hanging near VSS on leakage in sleep, and we did not take that without an isolation clamp, whose tunnelling would eat most of the 0.25 nA.
