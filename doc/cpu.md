# CPU time

CI may land on a machine with two cores and 120 minutes, so the whole `.ci/run` is held to a CPU budget (user plus system time of every process). `.ci/run` prints the total at its end, and every command bench prints its own CPU time, its simulations included, as the figure `cpu_s`.

## The last run

The clean-clone CI run of revision a410b90 (the searches shared, the retention decks in the wake bench, trials in 500 steps, the transistor hold as rf_cal's always-on part, the switched periphery supply and two new planted faults; `.ci/run` with an empty HOME on 8 cores with nothing else running) took 3185 s and 278.3 CPU-min in all. Each bench's CPU time from its `cpu_s` figure:

| Bench | Where | CPU (min) |
|---|---|---|
| checkerboard | tt, ss, ff, sf, fs | 32.3, 34.0, 47.6, 33.5, 31.0 |
| wake | tt, ss, ff, sf, fs | 6.4, 6.8, 5.3, 5.9, 5.1 |
| hold_margin | tt (30 samples) | 28.8 |
| active_power | tt | 6.2 |
| read_access | ss at 0 C and at 85 C | 4.7 |
| cal_hold | tt | 4.0 |
| model | five corners | 3.6 |
| flow | one run | 3.1 |
| cal_retention | five corners | 2.8 |
| sleep_leakage | ff | 1.2 |
| replica_trim | five corners, the searches read back | 0.2 |

The run of 9ce5e3a, the same but for the runs that start awake starting their switched supply up, took 2930 s and 250.8 CPU-min, with the checkerboard at 2643, 1689, 1804, 1858 and 1753 CPU-s at ff, fs, sf, ss and tt and the same retry at ff. The spread between the two runs is the machine's.

The searches are now made once a corner, and the wake bench carries the retention decks, yet the runs took more CPU than the one of 7dc6cc4, for two reasons:
- The write-and-read run of the checkerboard at ff stopped on its time step at reltol=1e-3 and ran again at 1e-4 (22,823 iterations against about 11,500), about 10 CPU-min. It stopped at 150.8 ns, at an internal node of the bench's CLK buffer, and it had not stopped in the run of 2fd0048 before the switched periphery came in. Starting the run with the switched supply up, as the runs that start awake now do, did not cure it: the same deck at reltol=1e-3 stopped at the same time (22,560 iterations). The cause is not traced.
- Every whole-macro run took about twice the CPU time an iteration that it takes alone. The write-and-read run at tt made 11,533 Newton iterations in 927 s of analysis, 80 ms an iteration, where the same deck alone on the machine (`signoff sim ... checkerboard --corner tt`, revision b1f481e) made 10,989 in 446 s, 41 ms an iteration. signoff runs as many benches as there are cores, and the checkerboard runs two decks at once and the wake bench three, so up to fifteen whole-macro decks of about 17,500 equations each share eight cores and 8 MB of last-level cache. The matrix load, nine tenths of the time, is what slows. On a machine of two cores at most two benches run, with their own decks beside them, so the figures here overstate what such a machine spends; they have not been measured there.

## The run of 7dc6cc4

The clean-clone CI run of revision 7dc6cc4 (the merged column, the ideal supply at reltol 1e-3, the transient op, and the retention, cal_retention and cal_hold benches; `.ci/run` with an empty HOME on 8 cores with nothing else running) took 2063 s and 240.5 CPU-min in all. Signoff ran up to twelve simulations at once on the eight cores, so every figure carries the contention of a full machine. Each bench's CPU time from its `cpu_s` figure:

| Bench | Where | CPU (min) |
|---|---|---|
| checkerboard | tt, ss, ff, sf, fs | 26.6, 29.0, 25.9, 26.8, 25.9 |
| hold_margin | tt (30 samples) | 30.8 |
| wake | tt, ss, ff, sf, fs | 3.2, 3.0, 2.9, 3.0, 3.0 |
| retention | tt, ss, ff, sf, fs | 3.7, 3.2, 2.7, 2.6, 2.7 |
| flow | five runs | 14.9 |
| model | tt, ss, ff, sf, fs | 1.6, 1.5, 1.2, 1.5, 1.5 |
| active_power | tt | 4.8 |
| replica_trim | tt, ss, ff, sf, fs | 1.0, 0.9, 0.9, 1.0, 0.9 |
| read_access | ss at 0 C and at 85 C | 2.2, 2.0 |
| cal_hold | tt | 2.9 |
| sleep_leakage | ff | 1.1 |
| cal_retention | five corners | 0.3 |
| logic | one run | 0.0 |

The wake bench fell from about 22 to 15 CPU-min with the transient op. The checkerboard took 134 CPU-min against 172, less than its development runs promised (1524 CPU-s at tt on a loaded machine), because five corners ran at once. The flow ran at all five corners, 12 CPU-min more than once, because the new row on its leakage named no corner; the row now names tt. The new retention bench added 15 CPU-min.

## The run of 3684323

The clean-clone CI run of revision 3684323 (the model, rf_cal with its bench and flow, the sleeping benches under rf_cal's own SLEEP, and the fifth attempt below; `.ci/run` with an empty HOME on 8 cores with nothing else running) took 2110 s and 255.0 CPU-min in all, and signed off both configurations. Each bench's CPU time from its `cpu_s` figure:

| Bench | Where | CPU (min) |
|---|---|---|
| checkerboard | tt, ss, ff, sf, fs | 35.3, 35.3, 33.7, 35.2, 32.5 |
| hold_margin | tt (30 samples) | 26.0 |
| wake | tt, ss, ff, sf, fs | 4.5, 4.1, 3.8, 4.9, 4.5 |
| active_power | tt | 6.0 |
| read_access | ss at 0 C and at 85 C | 2.6, 2.6 |
| model | tt, ss, ff, sf, fs | 1.4, 1.5, 1.0, 1.6, 1.5 |
| replica_trim | tt, ss, ff, sf, fs | 0.8, 0.8, 0.7, 0.8, 0.7 |
| flow | one run | 2.3 |
| sleep_leakage | ff | 0.8 |
| logic | one run | 0.0 |

The benches took 245 CPU-min. The faults check (four planted faults, of which the model fault reruns the model bench at five corners) took 183 s of wall time, and pytest, the column's configuration and the drawing of the column the rest. The checkerboard is 172 CPU-min of the 255, 34 CPU-min a corner against 30 in the run of 635711d below, on decks that gained one clock edge for rf_cal's SLEEP_REQ; the hold_margin samples fell from 32 to 26 CPU-min with the per-slice footer sweep. On a two-core machine this run would take about 128 minutes, over the 120 that CI may take.

## The run of 635711d

The clean-clone CI run of revision 635711d (Gear in the slow sleep decks; `.ci/run` with an empty HOME on 8 cores, which also ran five nice'd runs of `tools/core_op.py`) took 1958 s and 230.6 CPU-min in all, and passed with every open row on the pending list. The budget is 160 CPU-min, so CI would not finish on a two-core machine (about 115 min of the 120 at two cores with nothing else running, and more once the model and the flow are added), and the budget stands in `signoff/pending`. Each bench's own CPU time in that run, from its `cpu_s` figure:

| Bench | Where | CPU (min) |
|---|---|---|
| checkerboard | tt | 30.6 |
| checkerboard | ss | 31.4 |
| checkerboard | ff | 29.5 |
| checkerboard | sf | 31.4 |
| checkerboard | fs | 28.1 |
| hold_margin | tt, ss, ff, sf, fs | 0.9, 0.7, 0.7, 0.9, 0.8 |
| hold_margin | tt (30 samples) | 32.0 |
| wake | tt, ss, ff, sf, fs | 4.5, 3.8, 3.7, 4.5, 3.5 |
| active_power | tt | 5.6 |
| read_access | ss, for the project's rows on Q | 2.4 |
| read_access | ss at 0 C | 2.3 |
| read_access | ss at 85 C | 2.2 |
| replica_trim | tt, ss, ff, sf, fs | 0.8, 0.8, 0.7, 1.0, 0.9 |
| sleep_leakage | ff | 0.8 |
| faults (replica_trim at five corners with the planted fault) | | 4.7 |

The benches took 224.6 CPU-min and the faults check 4.7; pytest, the column's configuration with its DRC, LVS and extraction, and the drawing of the column took the rest. The checkerboard alone takes 151 CPU-min, two thirds of the run. The run before it, of revision ede374f, took 260.7 CPU-min and stopped in one mismatch sample (doc/failures.md). Its checkerboard corners took 32 to 36 CPU-min each on the same whole-macro decks, so CPU times between runs on this shared machine carry about 10% of spread. The run after it, of revision c9ba6fa (the rail solved with the replica holding), took 2119 s and 267.0 CPU-min, and shared the machine for its whole length with five runs of `tools/core_op.py` at the lowest priority: its checkerboard corners took 35.5, 36.5, 34.8, 36.5 and 33.1 CPU-min at tt, ss, ff, sf and fs and the 30 hold_margin samples 34.5, so the table above stays the run with less sharing. The clean-clone run of c37c1fc (comments and documents changed after c9ba6fa, the same figures) ran with nothing else on the machine and still took 2277 s and 292.4 CPU-min: checkerboard corners 38.2, 36.2, 40.4, 39.7 and 40.6 CPU-min, hold_margin 43.8 in all and wake 25.8. Every bench, the calibration search's short decks as well as the whole-macro transients, took about a quarter more CPU than in the run of 635711d on decks that differ at most by their clamp code, so the CPU time of one deck on this virtual machine moves by about 25% between runs; the budget is judged against the best run, 230.6 CPU-min, and is missed by every run.

## Where the time goes

The whole-macro transients dominate. One write-and-read transient of the checkerboard (175 ns, about 4,300 PSP devices with the bench's buffers and load flops) spends about 85% of its time loading the devices, at about 50 ms an iteration on the extracted column (25,370 equations, since every PSP device brings internal nodes of its own). A time point takes about five Newton iterations, and about a fifth of the points are rejected on truncation error. The matrix solution is the rest. Reading the netlist takes another 29 s a run, most of it in expanding the kit's device subcircuits, and an operating point with the sleep path held about 50 s (run with `rusage all` on the decks of the tt checkerboard).

Most of a cycle's points fall in the 1.5 ns after each clock edge, where the clock, every input buffer, the latches, decoders and sixteen columns switch together. The sleep with the clock stopped is cheap.

The checkerboard writes each pattern over its inverse and reads it, and sleeps and reads each pattern. Its three runs take 50 cycles of the whole macro:

| Run | Starts | Cycles | Does |
|---|---|---|---|
| checkerboard_active | awake, inverse stored (uic) | 17 | writes the checkerboard, each word read a cycle after it is written |
| checkerboard_sleep | asleep on the settled rail, checkerboard stored | 30 asleep, then 17 | reads every word, and writes the inverse into each row a cycle after it is read |
| inverse_sleep | asleep on the settled rail, holding what the run before left in the array | 30 asleep, then 16 | reads every word |

The first two runs are independent and run side by side, and the third starts from the words that ngspice reads from the array's stored nodes at the end of the second, so the inverse is written, slept and read in one chain. Before this the two patterns each took a write-and-read run and a sleep-and-read run, 66 cycles.

## Solver options on one deck

We compared ngspice's options on the first 45 ns of the checkerboard's write-and-read transient at tt (schematic, the deck that `benches/macro.py` writes). The machine was shared while these ran (load 3 to 8), so CPU times carry about 20% of spread. Point and iteration counts are exact.

| Options | CPU (s) | Points accepted | Rejected | Iterations | Outcome |
|---|---|---|---|---|---|
| gear, reltol 1e-3 (the first landing's) | 129 | 447 | 110 | 2750 | ran; the same deck stops at ss and sf |
| gear, reltol 1e-3, KLU | 100 | 447 | 110 | 2750 | ran |
| trap | 128 | | | | stopped at 21.0 ns |
| gear, reltol 3e-3 | 104 | 316 | 49 | 2362 | ran; stopped at 46.5 ns when run to 95 ns |
| gear, reltol 2e-3, trtol 15, KLU | 76 | 287 | 35 | 2224 | ran; stopped at 25.9 ns with a node shunt |
| gear, trtol 20 | 95 | 316 | 60 | 2267 | ran |
| gear, vntol 1e-4, abstol 1e-10 | | | | | stopped at 5.8 ns |
| gear, 10.8 pF MIM decoupling on VDD | 125 | 447 | 111 | 2755 | ran, no change |
| gear, bypass (first 15 ns) | 44 | 156 | 27 | 830 | no change against 41 s without |
| gear, reltol 5e-4 | 169 | 568 | 152 | 3286 | ran |
| gear, reltol 5e-4, itl4 25 | 164 | 568 | 152 | 3286 | identical |
| gear, reltol 5e-4, KLU, step cap 5 ns | 115 | 562 | 152 | 3273 | as with the 1 ns cap (115 s) |

The whole 175 ns transient at gear and reltol 5e-4 ran to the end at tt, ss and sf, with 12966, 13613 and 13393 iterations. With KLU the same runs took 382, 405 and 398 s against 537, 544 and 520 s with the default solver, along exactly the same time points and with the same waveforms (WDEN falling 341.7 ps after the written word line at tt in both). The benches therefore run gear at reltol 5e-4 with KLU. The stops and their cause are in doc/failures.md.

## Calibration search

A search took about 60 CPU-s at tt with six bits. The array's current on 21 operating points took 28 s of it and the replica trials, each a 30 ms ramp in 2,000 steps, most of the rest. The current now comes from one slow ramp of the rail (about 3 s), which also avoids the operating points' wrong states (doc/failures.md). A trial in 200 steps took a third of the time but flipped the replica about 40 mV early at tt, so the trials keep their 2,000 steps. That was with the trapezoidal rule, whose ringing also flipped trials in 2,000 steps (doc/failures.md); with Gear the shorter trial was not tried again. With eight bits a search makes nine trials.

The footer's current was then a DC sweep of rf_footdrv and sixteen slices at every trial code, 4.4 s each, of which 3.1 s went into reading the netlist. The clamp groups join the forced rail to VSS in parallel with their gates at the rails, so the current at any code is the current at code 0 plus what each set bit adds alone. One ngspice run now sweeps code 0 and each bit alone, with the code sources altered between sweeps, and the search sums them. The rail at the calibrated code is then taken once more from a sweep of the footer at that very code, and the search fails if the two disagree by more than 1 mV. The check step repeats the last code that held, whose trial deck is the same one, so its verdict is reused. A search now takes 53 CPU-s at tt (schematic, development run).

## Model, logic and flow

These came in after the runs above, and their CPU time was taken from their own runs, not yet from a CI run:

| Bench | Where | CPU (s) | Run |
|---|---|---|---|
| model | tt, ss, ff, sf, fs | 82.7, 84.4, 61.9, 87.5, 88.9 | `make cal-cases` on revision c500f3f |
| logic | one run | 0.3 | `signoff sim ... logic` on c500f3f |
| flow | one run | 146.8 (109 s wall) | `signoff sim ... flow` on c500f3f |

About a minute of each model run is the transistor search that it is compared with. The planted model fault reruns the model bench at the five corners, so the model costs about 14 CPU-min in CI and the flow about 2.5, within the 20 CPU-min that the plan keeps for them.

The checkerboard's sleep runs and the wake bench now take SLEEP from rf_cal through d_cosim. Any XSPICE device makes ngspice lower trtol to 1 for the whole circuit, which nearly doubled the time points, and `set xtrtol=7` restores them (doc/failures.md). The wake transient at tt then took 1910 iterations against 1881 without rf_cal, and each sleep run of the checkerboard gains about 55 time points (2.5%) for the extra clock edge that samples SLEEP_REQ. The operating point of a run that starts asleep took 461 iterations against 383. The checkerboard at tt took 2119 CPU-s with rf_cal (`signoff sim ... checkerboard --corner tt` on the revision that added it, 92221fe, on a shared machine), against 2435 in the CI run of c37c1fc and 1836 in that of 635711d.

## Attempts at the budget

1. The bench set: macro_typical folded into the checkerboard, which now runs once at tt with the long sleep, and time-step stops cured so that no transient runs twice. This removed a whole-macro corner and the reruns at ss and sf.
2. The solver: every option above on one deck. Only KLU saves time without changing the result (about a quarter of a whole-macro transient). Looser tolerances save up to 40% but stop on their time step.
3. The calibration: one ramp for the array's current instead of 21 operating points. The eight-bit search needs nine trials instead of seven, so a search costs about the same as before.
4. The runs themselves, after measuring where each CPU-second goes:
   - The checkerboard takes 50 cycles of the whole macro instead of 66, as in the table above. At tt it took 37.0 CPU-min (`signoff sim ... checkerboard --corner tt`, extracted column), against 44.3 for the 66-cycle bench, with 512 bits correct and the same write release (333.5 ps) and rail drift (0.011 mV).
   - Runs that start asleep cap the step at 5 ns instead of 1 ns, which took the 305 ns of sleep and wake in the inverse run at tt from 813 to 338 iterations (28 CPU-s) with the same rail to 0.1 uV.
   - The calibration sums the footer from one run, as above, and reuses the check step's trial: 53 CPU-s a search instead of about 75.
   - active_power averages two periods of its four-cycle pattern (8 cycles) instead of 20 cycles: 237.5 uW against 237, 6.8 CPU-min against 15.7.
   - Options that change the time points were measured on the first 45 ns of the write-and-read deck at reltol 5e-4. trtol 12 saved 13% of the iterations and moved Q and WDEN crossings by 5 to 13 ps, trtol 20 saved 23% and moved them by up to 33 ps. vntol 1e-5, abstol 1e-10 and rshunt 1e12 left the iterations within 2%. None was taken, because the crossings that the rows judge moved by more than the savings justify.

5. Work done twice, after the model and the flow came in:
   - The footer's current for the search came from nine DC sweeps of the whole footer (code 0 and each bit alone). Each slice now hangs on the forced rail through an ammeter of its own, so four sweeps (every group off, every A group on, every B group on, every B and C group on) give what each group of each slice adds, with its own mismatch, and the bits are summed by the clamp's wiring (bench.bit_units). At tt on the schematic the sweep took 8.2 CPU-s against 17.1, and every bit's current agreed with the nine sweeps within 1.1e-5 of its value. A search of replica_trim at tt (extracted column) took 40 CPU-s against about 60, with the same code, rails and figures.
   - The project rows on Q's crossings ran read_access once more at plain ss, which is the same condition as ss at 0 C (2.08505 ns in both runs of c37c1fc). They are now taken at 0 and 85 C with the read_access row.
   - The nominal hold SNM at every corner (hold_margin_every_corner) ran hold_margin once at each corner beside its 30 mismatch samples, each run with a search of its own. replica_trim, which searches at every corner anyway, now prints the same SNM (228.144 mV at tt, as hold_margin gave), and the row takes it from there.

6. Fewer devices and a cheaper start, after measuring where the sleeping runs spend their time:
   - Magic extracts every finger of a multi-finger device as an instance of its own, so the drawn column held 364 MOS instances against the schematic's 196, and every whole-macro deck carried about 2,700 PSP instances more than the schematic. `tools/merge_fingers.py` merges each device's fingers back into one device with ng fingers, widths, junction areas and perimeters summed per net and every capacitor kept, and the benches simulate that netlist through signoff's `extracted` key (LVS against the schematic still runs on it). The kit's threshold mismatch scales with the device's whole width, so one ng device keeps the statistics of its fingers.
   - The supply is an ideal source, whose current is the macro's, and the whole-macro decks run Gear at reltol 1e-3 instead of 5e-4 (the 0.5 ohm feed was where Newton had failed at ss and sf). The checkerboard ran to its end at tt and ss with no retry, with 512 bits correct and WDEN released 335.1 and 528.4 ps after the written word line, against 334 and 523 ps in the run of 3684323 (`signoff sim ... checkerboard`, extracted column, before the transient op below).
   - On the wake deck at tt (`signoff sim ... wake --corner tt`, the three variants run side by side on a machine loaded with four workers), the merged column took 425 CPU-s against 610 with Magic's own netlist, and reltol 1e-3 took 425 against 458 at 5e-4, with the same wake time (11.03 ns).
   - The same deck spent about three quarters of its time in its operating point: Newton in DC mode took about 1 s an iteration against 0.05 s in the transient, and the dynamic gmin stepping about 280 iterations. A run that starts asleep now finds its operating point by ngspice's transient op (`optran 0 0 0 100p 5n 0`, every initial condition held). On the wake deck at tt it gave every one of the 2,494 nodes within 10 uV of the DC operating point, took 143 CPU-s in all against 425, and gave the same wake time, rail drift and wake charge to the last printed digit. The log check requires the transient op to finish in these decks and still fails any other deck that falls back on it. The whole checkerboard at tt then took 1524 CPU-s against 2198 (`signoff sim ... checkerboard --corner tt`, both on the same loaded machine), with every figure the same to the last digit (bits_ok 512, WDEN 335.133 ps, rail drift 0.0152 mV); its operating points took about 40 s each instead of 260 to 280 s.
   - Two other starts were tried and dropped. With uic and the rail held for 2 ns by a switch, the wake deck took 99 s of analysis against 333, but after the switch opened the rail rose by 23 mV within 10 ns, because nodes that start at 0 V under uic settle only over milliseconds. Nodesets in place of the initial conditions left the rail at 0.606 V instead of 0.6395 V, and direct Newton with gmin stepping off did not converge in 20 minutes.

After attempt 5 a checkerboard corner still needs 50 cycles at about 35 CPU-s a cycle, about 34 CPU-min with its calibration and two operating points, so the five corners alone take about 170 CPU-min, nearly the whole budget of 180. Its 50 cycles are the fewest that write each pattern, read it awake and read it again after a sleep (the table above), and most of a cycle is device evaluation of about 4,300 PSP devices at about five Newton iterations a point. Meeting the budget needs about 1.4 times less CPU for the whole run (255.0 CPU-min against 180) than this bench set and ngspice give. The budget stays in `signoff/pending` with these five attempts.

After attempt 6 the run of 7dc6cc4 took 240.5 CPU-min, and the clean-clone run of 09d3875, with the flow run once, took 229.0 CPU-min and 1987 s, with the same figures, and the run of a1500f8 (comments and documents changed) 236.2 CPU-min and 2065 s, about 3% apart on the same work. The checkerboard is still more than half of it: its five corners run at once on a full machine, where a whole-macro transient costs about 50% more CPU than alone (1463 and 1524 CPU-s at tt in development runs beside other work, against 1554 to 1740 a corner in CI). The budget stays in `signoff/pending`.

7. Work repeated between benches, after counting the calibration searches of one CI run:
   - The checkerboard, wake, replica_trim and model benches, and sleep_leakage at ff, each ran the same calibration search on the same blocks at the same corner, about a CPU-minute each. The search is now made by whichever of them asks first and read back by the others (`rfmeas/shared.py`). Its key is a digest of the corner's header (corner, temperature, supply and seed), of the searched blocks as the bench's netlist defines them, of the pattern and grid, and of the project's measurement code and circuits, so a mismatch sample, a planted fault or any change to a searched block makes a search of its own. A bench that asks while another makes it waits for it. At tt, replica_trim run beside the wake bench read the wake bench's search (code 8, rail 0.6431 V, the same trials) and took 4.9 CPU-s against about 60.
   - The retention bench ran a search and two short decks at every corner. Its two decks now run beside the wake deck in the wake bench, on the wake bench's search, which saves five searches. Reading the asleep current inside the wake deck itself would have saved a deck as well, and gave the same 7.649 nA at tt, but with the switched periphery that metered deck lost its operating point at tt (doc/failures.md).
   - A looser truncation tolerance was measured again on the whole write-and-read run of the checkerboard at tt (175 ns, extracted column, reltol 1e-3). trtol 14 and 20 took 10009 and 10306 Newton iterations against 10989 at the default 7, with 1341 and 1194 accepted points against 1738: the longer steps needed more iterations each, so the run's time fell by at most 9% and trtol was left at its default.
   - A calibration trial sleeps the replica through a 30 ms ramp, which took 2,000 steps. In 500 steps with Gear it takes a third of the time (601 accepted points against 2099, 1.2 s against 3.3 s at tt). Every trial deck in the run folders at hand was run both ways: 218 distinct decks from the five corners, four planted faults and a periphery variant. Every verdict was the same, and the replica's high node asleep moved by at most 0.12 mV. Near the fold, the tt trial deck at code 8 with its rail raised step by step held up to 0.6500 V in both and lost at 0.6520 V in both; at 0.6510 V it held in 2,000 steps and lost in 500. The search's loss limit at tt lies at 0.6458 V, 4 to 5 mV below both. The shorter trial therefore loses the replica about 1 mV earlier, which can only make a code stronger, and the trials now take 500 steps. The 200-step trial with the trapezoidal rule, which flipped 40 mV early, is in doc/failures.md.

