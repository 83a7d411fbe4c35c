# CPU time

CI may land on a machine with two cores and 120 minutes, so the whole `.ci/run` is held to a CPU budget (user plus system time of every process). `.ci/run` prints the total at its end, and every command bench prints its own CPU time, its simulations included, as the figure `cpu_s`.

## The last run

The clean-clone CI run of the clamp refit with the drawn column (`.ci/run` on 8 cores that were shared with other runs) took 3458 s and 404 CPU-min in all. The budget is 160 CPU-min, so CI would not finish on a two-core machine, and the budget stands in `signoff/pending`. Each bench's own CPU time in that run, from its `cpu_s` figure:

| Bench | Where | CPU (min) |
|---|---|---|
| checkerboard | fs | 54.0 |
| hold_margin | ff | 1.3 |
| hold_margin | fs | 1.3 |
| hold_margin | sf | 1.5 |
| hold_margin | ss | 1.2 |
| hold_margin | tt | 1.2 |
| hold_margin | tt (30 samples) | 45.9 |
| wake | ff | 6.1 |
| wake | fs | 5.4 |
| wake | sf | 6.9 |
| wake | tt | 8.8 |
| wake | ss | stopped, as the checkerboard |
| active_power | tt | 15.7 |
| read_access | ss, for the project's rows on Q | 3.1 |
| read_access | ss at 0 C | 3.3 |
| read_access | ss at 85 C | 3.3 |
| replica_trim | ff | 1.5 |
| replica_trim | fs | 1.2 |
| replica_trim | sf | 1.9 |
| replica_trim | ss | 1.6 |
| replica_trim | tt | 1.4 |
| sleep_leakage | ff | 1.4 |

In that run the checkerboard at tt, ss, ff and sf stopped after its write-and-read transients, when the log check took a singular-matrix warning of the sleep runs' operating point for a failure (doc/failures.md), so only fs gives its whole cost here. The faults check reruns replica_trim at every corner, and the column's configuration takes under a CPU-minute.

## Where the time goes

The whole-macro transients dominate. One write-and-read transient of the checkerboard (175 ns, about 4,300 PSP devices with the bench's buffers and load flops) spends about 85% of its time loading the devices, at about 30 ms an iteration. A time point takes five to six Newton iterations, and about a fifth of the points are rejected on truncation error. The matrix solution is the rest.

A checkerboard corner needs 64 reads (both patterns, before and after the sleep), so about 66 clock cycles of the whole macro, whatever the order of the runs. The sleep itself is cheap, because the clock is stopped.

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

A search took about 60 CPU-s at tt with six bits. The array's current on 21 operating points took 28 s of it and the replica trials, each a 30 ms ramp in 2,000 steps, most of the rest. The current now comes from one slow ramp of the rail (about 3 s), which also avoids the operating points' wrong states (doc/failures.md). A trial in 200 steps took a third of the time but flipped the replica about 40 mV early at tt, so the trials keep their 2,000 steps. With eight bits a search makes nine trials, and it takes about 70 CPU-s at tt.

## Attempts at the budget

1. The bench set: macro_typical folded into the checkerboard, which now runs once at tt with the long sleep, and time-step stops cured so that no transient runs twice. This removed a whole-macro corner and the reruns at ss and sf.
2. The solver: every option above on one deck. Only KLU saves time without changing the result (about a quarter of a whole-macro transient). Looser tolerances save up to 40% but stop on their time step.
3. The calibration: one ramp for the array's current instead of 21 operating points. The eight-bit search needs nine trials instead of seven, so a search costs about the same as before.

A checkerboard corner needs 66 cycles of the whole macro whatever the order of its runs, and at about 25 CPU-s a cycle with KLU that is near 30 CPU-min before the operating points of the two sleep runs. Five corners alone are therefore near the whole budget. The remaining levers are fewer devices in the bench (its 17 load flops and 52 input buffers are about 15% of the devices) and a cheaper hold_margin search per mismatch sample. Neither is taken yet.
