# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that went in.

## Replica with a one-sided supply offset drowned the rail in crowbar current

The first replica fed only the pull-up that holds its written 1 from a supply 0.26 V below VDD, as planned. The opposite pull-up then had a gate drive of 0.26 V, so it sat half on against its pull-down. At tt that crowbar was about 10 nA into the rail, against 0.4 nA from the whole array, and it rose steeply as the rail fell. The rail then moved only 15 to 20 mV per doubling of the clamp, and code 63 could not hold the replica at ss or sf (`tools/sizing.py`, first version, all five corners).

Fix: a split offset. The 1 is held from VDDR, two diode levels down, and the opposite pull-up runs from HM1, one level down, so its gate drive is one level only. The crowbar fell to 18 pA at tt and 2.6 nA at ff 85 C (2% of the array there), while the replica still loses its 1 at an array cell supply of 0.46 to 0.50 V at every corner.

## Replica with both pull-ups offset never lost its state

Moving both pull-ups to VDDR removes the crowbar, but the cell then has no preferred state. Even with a 4x size skew the held state did not fold over before the replica's own supply vanished, so the DC sweep never showed a loss. This variant was dropped for the split offset above.

## Replica write port held QB low in sleep

The replica's write drivers left RWBLB at VSS whenever REP_D was high. In sleep the access device leaked from QB into that bitline and held the written state, so at ss the replica kept its 1 up to a rail near VDD. Fix: both bitlines idle high, as the array's do, and are driven only from REP_WE rising until the replica word line is low again.

## Clamp code range did not span the corners

With three diode levels of minimum devices, one unit at tt was four times the array's current at the replica's loss rail, so tt calibrated to code 1 with no room below. With four levels, code 63 fell short at sf 0 C by a factor of ten, because there the array current is set by the fast PMOS floor while the clamp is slow NMOS run cold. The needed codes spanned 160 to 1 against the 63 to 1 of six binary bits. Fix: three levels with the lower two wider (0.6 and 1.5 um), so that the lower levels take less of the rail. With the operating-point rule of the time sf calibrated near code 30; with the trial that reads the replica after wake it needs code 31 (doc/sizing.md). tt, ff and fs calibrate to code 1. The range is spent on the cold corners, and at tt the array sleeps about 0.19 V below the replica's loss rail, which costs sleep leakage there.

## A single active-path device kept code 0 holding at fs

At fs 85 C the sixteen 1 um active-path devices, off in sleep, leaked enough to hold the rail below the replica's loss point with every clamp unit off, which would give CAL_FLOOR. Fix: a stacked pair in each slice, which leaks about ten times less.

## Operating points of the whole array dropped their nodesets

Operating points and DC sweeps of the sleeping array went through gmin stepping, which discards nodesets. Cells landed in other states and the replica's two dummy cells sat at their metastable point, drawing 14 uA. An attempt to hold the stored nodes with initial conditions and read the rail current 100 ps into a transient failed too, because at picoampere levels the displacement currents of nodes still settling swamp the DC current. Fix: the array's current is taken from one column and the replica in a true operating point (sixteen columns are identical and a cell draws the same whichever value it stores), with a raised iteration limit and a check of the stored count. The replica's loss rail comes from a one-second ramp of its rail in a transient.

## Whole-macro transient ran slowly and then stopped

A transient step of 20 ps capped ngspice's time step at 20 ps, so 175 ns of the whole macro took over 15 minutes. With the KLU solver and a 1 ns cap the run stopped with "timestep too small" at the supply node. Fix: gear integration with the default solver and a 1 ns cap on the step.

## The next cycle's data was written into the row just written

In the first whole-macro run every write was overwritten by the data of the following cycle. The input latches were transparent from CLK falling, while the written word line still took about 0.3 ns to fall through the decoder and WDEN held the write drivers on for longer still, so the new data reached the bitlines with the old row open. The unit benches of the control block and the decoder could not show it, because neither had cells on its word lines. Fix: the write latches (WE, WA, D) open only once WDEN has fallen and the read latches (RE, RA) once the read dummy word line has fallen, from two NOR-derived latch clocks in rf_ctrl.

## Code 0 held the replica in one mismatch sample at tt

In the 30-sample hold_margin run at tt, one sample calibrated to code 0 with CAL_FLOOR set. At tt one clamp unit pulls the rail from about 0.82 V (code 0) to 0.55 V (code 1), while the replica's own mismatch moves its loss rail with a sigma of 39 mV, so a replica that fails 90 mV late is held even by the leakage of the deselected clamp. The hold margin row is still met (the array sleeps lower, not higher), but such a part would report CAL_FLOOR. Not fixed in this revision: a weaker unit for the warm corners needs the code range that sf uses now (see doc/sizing.md).

## Calibration by the DC loss rail disagreed with the replica read after wake

The first search judged a code by the operating point alone: a code held when its settled rail lay below the rail at which the replica's 1 folds over. At ss it picked a code whose rail sat 0.3 mV below that fold, and at sf one 0.4 mV below, and the replica_trim transient then read DET low at the calibrated code. A replica that close to its fold does not survive the rail falling at wake. The state machine only ever sees DET after wake, so each trial now does exactly that: the replica sleeps on the code's settled rail (from the array's and the footer's operating points), wakes and is read. A rail above the fold also counts as a loss, because there the replica's own supply has collapsed and it wakes into either state by chance, which at ff made code 0 read as holding once.

## Whole-macro transients stopped on their time step at ss and sf

Two checkerboard transients stopped with "timestep too small" at the supply node, 12 and 21 ns into the run. A run that stops that way is now repeated once with reltol tightened from 1e-3 to 1e-4, which took a stopped tt run to the end in about twice the time.

## Replica trials with a one-second ramp stopped on their time step

Five of the 30 mismatch samples of hold_margin stopped with "timestep too small" near 0.97 s, in the trial transient whose rail rose over one second before a wake of a few nanoseconds. The trial's ramp is now 30 ms, about three rail time constants at ss 0 C, as the state machine's wait would be, and a trial that still stops is run once more with a ramp 30% shorter. A shorter ramp also gives the replica less time to decay near its fold, so the calibrated rails now sit closer to the loss rail (at sf within 0.1 mV); a replica that holds for the trial's time is what the state machine would accept too.

## A failed ngspice run hid its cause

spice.run raised on ngspice's exit code before reading the log, so a transient that stopped on its time step reported only "exit code 1" and its retry never ran. The log is now read first.

## Operating points of the sleeping column landed on other states

The calibration took the array's current from 21 separate operating points, each with nodesets on the stored nodes. Some points landed on a state of the replica that draws far more than its written 1: at tt the point at 0.75 V gave 685 pA where the held state gives -63 pA, and with the refitted clamp the replica drew 200 nA at tt 0.4 V, 4.9 nA at ss 0.3 V and 116 nA at sf 0.3 V. Held at sf 0.3 V by a transient from its written state, the same replica settles to 32 pA and stays there for a second. A DC sweep carries such a state along from its first point, and nodesets on every replica node did not prevent it. Because these currents sit at the low rails of the strong codes, they moved the rails of the codes that the search tries first. Fix: the array's current now comes from one transient that holds the rail at 0.15 V for 10 ms and ramps it to the top of the grid over one second, as the real rail rises at sleep. The currents agree with the operating points wherever those landed on the held state (within 1% at tt between 0.15 and 0.60 V) and take about 3 s.

## The refitted clamp calibrated to code 0 at ss and fs

With the array's current from the ramp, the clamp refit that had been sized on operating points calibrated to code 0 at ss and fs (CAL_FLOOR). Without any clamp unit the rail settled at 0.565 V at ss and 0.550 V at fs, below the replica's loss rails of 0.569 and 0.598 V, because the off leakage of the active path and the deselected groups (about 6 nA at fs 0.6 V) and the cells' own junction and gate leakage already hold the rail there. Fix: the replica's bleed went from 2 to 6 um, so each diode level drops more and the replica loses its 1 at a cell supply 50 to 80 mV higher. The codes are now 5, 48, 25, 36 and 3 at tt, ss, ff, sf and fs, the nominal hold SNM at the calibrated rail is at least 206 mV at tt, ff and sf, and the sleep current at ff 85 C rose from 33% to 36% of the ungated array (development runs of replica_trim, hold_margin and sleep_leakage on the schematic).

## A clamp referred to VSS could not span the corners

A single diode stack of either device type needed about 300 times more units at one corner than at another: NMOS stacks at sf (fast PMOS floor, slow NMOS clamp, 0 C) and PMOS stacks at ss against ff 0 C. tt, ff and fs then calibrated to code 1. A clamp referred to VDD (PMOS units whose gates sit a leakage-biased stack below VDD) still spanned about 100 to 1, and at ss 0 C its bias node carried only tenths of a picoampere, about what the group switches' gates draw. Fix: each group is an NMOS and a PMOS diode stack in parallel, which follow the array's two device types, on an eight-bit code.

## The column missed its read budget once drawn

The drawn column took 0.86 ns from the read word line to SO at ss 0 C against the plan's 0.6 ns for RBL and sense. The drawn RBL carried 11.2 fF against an estimate of 8 fF, and the word lines three times their estimate, because the cell is 5.6 um wide. Moving VDDA away from RBL and RBL to other metals gained at most 40 ps. Fix: the read stack went from 0.3 to 0.6 um (with its copies in the replica and the DOEN delay), the word-line driver's final stage from 0.8/0.4 to 2.0/1.0 um, and RWL moved to Metal4, away from WWL. The extracted column now reads in 0.45 ns at ss 0 C.

## The drawn read word line shorted to RBL

When RWL moved to Metal4, the Metal3 pad of row 0's via stack overlapped the RBL riser, and LVS merged the two nets. The riser moved to Metal5. The same via's Metal2 pad then failed the Metal2 area rule (M2.d), which a flat 0.60 x 0.25 um pad meets while keeping its space to WWL.

## Whole-macro transients stopped on their time step at the supply node

The whole-macro write-and-read transients stopped with "timestep too small, trouble with node vdd" at ss (11.0 ns into the run) and sf (11.2 ns), and a tt run at reltol=3e-3 stopped at 46.5 ns. The step fell to 1.25e-21 s, so the Newton iteration itself failed, not the truncation error. Each stop fell on a large simultaneous event: sixteen DOEN-gated output latches at tt, the write decoder's word-line drivers at ss. With an ideal supply in place of the 0.5 ohm feed the same ss run passed, so the feed node is where Newton fails. 10.8 pF of MIM decoupling on VDD moved the ss stop to 41.5 ns and left sf at 11.2 ns, so missing supply capacitance is not the cause, and no decoupling was added. Raising itl4 to 40, gmin to 1e-10, abstol to 1e-9, a shunt capacitance of 10 to 100 aF on every node, and the KLU solver each moved the stop or left it in place. Fix: gear integration at reltol=5e-4 for every whole-macro transient, which ran the whole 175 ns write-and-read deck to its end at tt, ss and sf. KLU takes the same time points there in three quarters of the CPU time (doc/cpu.md). A run that still stops is repeated once at reltol=1e-4, and the checkerboard prints how many were (transient_retries).

## Replica trials with coarser steps flipped early

To save time, a trial's 30 ms ramp was taken in 200 steps instead of 2,000. At tt the replica then lost its 1 about 40 mV below the rail at which it holds with the finer steps (the trial at code 6 flipped at 0.688 V), and the search settled on a code 107 mV below the loss rail. A check on one trial deck at code 7 had shown no difference, because that rail lay far from the fold. Fix: the trials keep their 2,000 steps.

## Benches that start asleep kicked their rail at time 0

The checkerboard's sleep runs and the wake bench started from initial conditions with uic: the array's nodes and the rail were set, and every other node started at 0 V. In the first picoseconds the sleep latch, SLP and the footer driver came up from 0 V, FON rose for a moment and the active path pulled the rail 310 to 360 mV towards VSS at every corner (the new rows on the rail's drift, CI run of the clamp refit). The array then slept far from the calibrated rail, and leakage recharges it only over tens of microseconds. Fix: the sleep path gets initial conditions too, and a run that starts asleep takes its operating point with every initial condition held (about two CPU-minutes of gmin stepping at tt). The wake bench's rail then stays within 0.03 mV of the settled value at ss until SLEEP falls.

## The log check stopped sleep runs that had recovered

Once the sleep runs took their operating point on the extracted column, ngspice warned of a singular matrix at an internal gate node in its first Newton steps and then finished the operating point by gmin stepping and the transient to its end. The log check read the warning as a failure, so the checkerboard at tt, ss, ff and sf and the wake bench at ss gave no figures in the clean-clone run. Fix: a singular matrix alone no longer fails a run. A run that does not recover still fails on the time-step stop, the aborted analysis, the failed source stepping or the transient fallback of the operating point (tests/test_spice_log.py).

## The stored words of a sleep run could not be read back

The checkerboard's second sleep run now starts from the words that the array holds at the end of the first, which ngspice prints from the last time point of every cell's stored nodes. The first try stopped with "RHS invalid" after the whole run, because the run saved only the nodes that the bench writes out, so the cell nodes had no vectors. Fix: the run saves both stored nodes of every cell as well (tests/test_stored_words.py checks that every node read is saved).

## The whole-core rail run stopped at its first time point

The first version of tools/core_op.py started the whole sleeping core with uic. Every node without an initial condition started at 0 V, VDD behind its 0.5 ohm feed among them, and ngspice stopped with "Timestep too small; initial timepoint: trouble with node vdd" at tt. Fix: the run takes its operating point with every initial condition held, the sleep path included (macro.asleep), and then runs a long transient with the clock stopped.

The first results showed two more faults in the starting state. bench.replica_state settles the replica from guessed node voltages on a rail held from time 0, and at ss, 1.1 mV below the loss rail, it handed over a replica that had already lost its 1. The never-written dummies came out of the trial's operating point both storing 1. The script now starts the replica as its trial leaves it at the calibrated code, and the dummies as the composed rail has them. bench.replica_state itself is unchanged, so the sleep runs that take their start from bench.cell_states can still begin with the replica at 0 at ss.

At sf, code 34 stopped on its time step at reltol=5e-4 and 1e-4 when the replica folded over inside one 16 us step. The script's last attempt adds a source with a corner every 2 us over the first millisecond, which caps the step there, and the run then reached its end.

## The composed sleep rail missed the whole core by up to 24 mV

The whole sleeping core settles 11.5 mV (tt) and 15.9 mV (ss) above the composed rail at the calibrated code, and its replica loses its written 1 there at tt, ss and sf (doc/sizing.md, `tools/core_op.py` on the schematic). There are two causes.

- The cell is not symmetric in sleep. The read device's gate hangs on QB only, so a cell storing 1 has that gate on the rail, and its gate current takes about 0.3 pA out of the rail at tt. One column held at 0.645 V pushes 8.24 pA storing ones and 13.14 pA storing zeros at tt (0.54 and 0.66 pA at ss, 25.6 and 26.0 pA at sf). In a scratch copy of the cell with that gate on VSS, both states push 13.13 pA. The composed rail takes the column storing ones, the state that pushes least, so for the checkerboard the array pushes 39 pA more at tt than composed, which alone raises the rail by about 10 mV (4.5 mV at ss, 2 mV at sf, from the composed curves).
- The calibrated rails lie only 1.1 to 1.8 mV below the loss rail at tt, ss and sf, so that rise takes the rail past it and the replica folds over. Its push depends on its state too, so the rail then moves again by 4 to 13 mV, up at tt and ss and down at sf, ff and fs. A trial on the settled rail cannot see a fold that happened on the way, and at sf the replica alone reads 1 on a rail where it has lost its 1 in the core.

Fix: the calibration now takes the array's current for the stored words, one column for each column pattern weighted by the number of columns that store it (two columns of eight for the checkerboard), in the rail ramp and in sleep_leakage's operating points alike. The calibrated codes moved from 5 to 7 at tt and from 48 to 54 at ss (schematic), and the whole core then settles within 3.5 mV of the composed rail at tt, ff and fs with the replica held at the calibrated code (doc/sizing.md). At ss and sf the rail still rises 5.3 and 2.1 mV above the composed value, past loss rails 0.4 and 0.5 mV above it, and the replica folds over in the core at the calibrated code, so the core would settle at a stronger code than the search. That is listed in signoff/pending. The trial still sleeps the replica on a rail that its own state does not move.

## The array's rail ramp stopped at the replica's fold in one mismatch sample

In the clean-clone CI run of the revision that took the array's current for the stored words, hold_margin's sample 22 at tt stopped with "Timestep too small" at 0.709 s of the one-second rail ramp (rail 0.849 V, node xrep.hm1). The ramp carries the replica past the rail where it loses its 1 up to the grid's top, with trapezoidal steps of up to 2 ms, and the fold of the weak latch at that step broke the integration. Fix: the ramp integrates with Gear (next entry). The same deck of sample 22 then ran to its end, and so did the other 50 array ramps of that run (every bench and sample) when run again with Gear: below each loss rail, their currents agree with the trapezoidal ones within 8e-4 of their value (ss, at 0.49 V) and within 2e-5 at the other corners.

## Replica trials lost the replica far below its loss rail

With that stop mended and the trial deck reordered (below), the 30 tt samples of hold_margin (`signoff sim ... hold_margin --corner tt`, extracted column) calibrated to codes 3 to 34, and nine of them settled 25 to 203 mV below the replica's loss rail: their trials lost the replica's 1 on rails where its own slow ramp still held it. In the 30 ms trial of sample 12 at code 33, the replica's stored 0 rang about the rising rail by up to 50 mV with the trapezoidal rule at its 15 us steps, and at 0.46 V, 200 mV below the loss rail of 0.676 V, one swing flipped the cell. With Gear, the same deck keeps the stored 0 within 0.06 mV of the rail and the replica holds. The early flips of trials in 200 steps (doc/cpu.md) were probably the same ringing; that was not run again. Fix: every slow sleep deck of the replica and the array (the trials, the replica's settling, its loss-rail ramp and the array's ramp) integrates with Gear (bench.GEAR, tests/test_replica_first.py).

The same samples showed a second fault. ngspice draws a mismatch sample's devices in the order of the deck, and the trial deck placed the input buffers before the replica, so within one sample the trials saw another replica than the loss-rail ramp and the array's ramp, which start with it (checked by printing the replica's delvto in each deck of sample 13). Fix: the trial deck now instantiates the replica first, and the test above checks the order in all three decks. Other decks of a sample (the footer's sweep, the SNM cell) still draw their own devices, which stand for other devices of the same part.

## The whole-core rail run flipped half the array in one step

After the trials took Gear, `tools/core_op.py tt` at code 6 (schematic) ended with 128 of 256 bits held. Its transient allowed steps of up to a tenth of the settling time (1 ms at tt), and when the replica folded over, one 11 us step moved the rail by 225 mV, far past the array's own hold limit, and every cell storing 0 on that rail flipped. The real rail cannot move that fast: it is a node of tens of picofarads fed by picoamperes to nanoamperes. Fix: the whole-core transient takes steps of at most a thousandth of its settling time. The same deck then peaked 4 mV above its start and the array held all 256 bits. With the steps capped, code 34 at sf stopped on its time step where the replica folds over (0.25 ms) at reltol=5e-4, at 1e-4 and with the steps paced; paced and with Gear of the first order it ran to its end, so the script now makes that a fourth attempt (doc/sizing.md). The same deck with Gear of the first order and unpaced stopped at 0.13 ms, and paced with the second order and itl4=100 it stopped at 0.25 ms; paced with the second order, itl4=100 and gmin=1e-11 it reached its end on the same rail within 0.01 mV, but a gmin of ten times the default adds a conductance to every node, so it was not taken.

## The composed rail was solved across the replica's fold

At tt, ss and sf the whole sleeping core folded the replica over at the calibrated code (`tools/core_op.py`, revision 635711d, schematic), while the search had put the composed rail 0.1 to 0.6 mV below the loss rail. The array's current comes from one slow ramp of the rail with the replica on it, and in that ramp the replica lost its 1 at 0.6453 V at tt, where the push of the array and replica fell from 215 to 172 pA (0.4925 V at ss and 0.5120 V at sf). The search read that current on a 10 mV grid and interpolated linearly between 0.64 V, where the replica held, and 0.65 V, where it had folded, so the composed rail of code 6 (0.6466 V) belonged to a replica that had already folded. With the replica holding, the same code settles at 0.6596 V, 13 mV higher and past the loss rail. At ff and fs the composed rail lay below the fold, and there the core agreed with the search. The replica also folds in the array's ramp up to 1.9 mV below the loss rail of its own ramp (ss), and a whole core that sleeps as long as it likes folds it there.

Fix: the search takes the array's current with the replica holding (rail.holding_push: from 2 mV below the fold upwards, a straight line fitted to the 18 mV below that), and a rail at or above the fold in the array's ramp counts as lost without a trial, as a rail above the loss rail already did (calibrate.loss_limit, also in replica_trim's one-weaker check). The calibrated codes on the schematic moved from 6 to 7 at tt, 55 to 58 at ss and 34 to 35 at sf, and stayed 25 and 3 at ff and fs (doc/sizing.md).

## The trial sleep of 2^24 cycles was too short at ss

The first cut of rf_cal slept each trial for 2^24 cycles (168 ms). The model bench put the rail's settling at ss 0 C at 63.7 ms from VSS to 5 mV below its settled value at the calibrated code (`signoff sim ... model --corner ss`, extracted column), so that sleep was only 2.6 times the settling time against the factor of three that the plan asks for. Fix: WAIT_LOG2 is 25 (335.5 ms a trial, 5.3 times the settling time, about 3.0 s for a whole calibration), and the project row `model_wait_margin` holds the margin at every corner.

## The sleeping array's operating point at tt held half its bits

`bench.sleeping_column`, the operating point of the sleeping array with the rail forced, landed at tt on a state that holds 128 of the 256 written bits, and raised, when the model bench asked it for the sleep current at the calibrated rail. sleep_leakage runs it at ff only, where it holds the written state or its inverse. Fix: the model bench takes the same figure from `bench.sleeping_supply`, a 0.1 ms transient from the written states with the replica as it settles asleep. It gives 2.499 nA at the tt rail of that run. With 2 ms the replica slid over its fold at ss, where the calibrated rail lies within a millivolt of it, so the run stays short.

## SLEEP from rf_cal glitched low at time 0

When SLEEP first came from rf_cal through d_cosim, the core saw SLEEP low from the operating point until the first event step, because d_cosim gives every output 0 until then, and a run that starts asleep woke for that moment. Fix: each bench first runs rf_cal alone in Icarus to read its outputs at time 0 (with the override, SLEEP high and CODE from CODE_OVR), and the generated wrapper inverts every output that starts high, which the deck inverts back (`rfmeas/cosim.py`). The rows `sleep_no_glitch_wake` and `sleep_no_glitch_checkerboard` count any other crossing of SLEEP at the core.

## XSPICE devices doubled the whole-macro time points

With the d_cosim instance and its bridges in the deck, ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). The wake transient at tt went from 1881 to 3433 iterations (389 to 723 points accepted). `.option trtol` does not undo it. Fix: `set xtrtol=7` in the control block of every whole-macro deck, after which the same run took 1910 iterations and 396 points.

## The sleeping read port: a foot on VSS, then a foot that slowed every sleeping deck

The read device's gate hung on QB over a channel on VSS, so in sleep every cell storing 0 tunnelled 15.3 pA at tt through it, 1.96 of the sleeping array's 2.42 nA, and the stored data moved the rail by up to 24 mV. The read stacks now end on a per-column RFOOT, tied to VSS awake by a stacked pair on FON and lifted from VDD by an NMOS on SLP in sleep (0.98 V at tt), and RBL sleeps high on its keeper with SO clamped low, since a low RBL would let the access device leak from the lifted foot. Three failures came with it:
- A single 0.6 um foot switch read in 0.596 ns at ss 0 C on the drawn column, against 0.6 ns, where the schematic had shown only 75 ps more. A stacked pair of 2.0 um reads in 0.529 ns at the same leakage.
- RFOOT on Metal3 beside WBLB coupled 15.5 fF into it and raised active power to 251.5 uW. It now runs on Metal5.
- With RBL held by the keeper alone, the operating points of the sleeping decks took 218 iterations for four columns at ss against 27, and one extracted wake run passed 24 CPU-min. The pull-up XRBLUP on SLP starts RBL high at sleep entry and brought it back to 38 iterations.

The sleeping array's operating point in `sleep_leakage` held 128 of its 256 bits at tt, and the replica, set from guessed node voltages, then lost its 1 within 0.1 ms on a rail 12 mV below its loss rail. The array's current now comes from a 0.1 ms run that starts in the written state with the replica as its trial leaves it (`rfmeas/asleep.py`).

## Periphery sized for speed leaked in sleep

The two decoders' seventeen word-line drivers each held a 2.0 um PMOS off with the whole supply across it. Every PMOS that is off in sleep now has a 0.26 um channel, which leaks 8.6 pA/um at tt against 42, and the NMOS that only tunnel were narrowed. A long channel on XP_CLKB, which is on with CLK low, only raised its gate tunnelling and was reverted; XP_CLKI, the one that is off in sleep, took it. The two gate-load capacitors of rf_ctrl's delay chain tunnelled about 0.35 nA each at tt until SLP pulled their node low in sleep.

## rf_cal's domain in the stock flow

- The slang front end names submodules `rf_cal_hold$rf_cal.hold`, so `SYNTH_KEEP_MODULES` matched nothing. `SYNTH_HIERARCHICAL=1` alone keeps the hierarchy.
- `set_case_analysis` on the clock gate before the power query crashed OpenROAD, and changes after a first power query were ignored. The closed-gate power is taken in a second run that disables the gate's arcs before any query.
- Without port buffers, CTS built the clock tree from buf_8 (4.6 nA always on). `CTS_BUF_LIST=sg13g2_buf_2` fixes it.
- A header of 3 um fingers leaked 1.7 nA at tt, because the kit's model leaks about 25 times more per micrometre for fingers of 12 um or less. The header has three 48 um fingers.
- The kept-bit leakage deck first had no VSS source, and its operating point then dropped the nodesets in gmin stepping, so every bit landed in one state. It writes the bits in a transient and reads them after a quiet time.
- In the transistor-level hold's replay, 0.5 ms steps gave the status latch a wrong level where SEQ_READY fell, and a 2 us quiet tail left the current 10% above its settled value. The replay forces a breakpoint every nanosecond through the vectors and reads the current after 10 ms.
- Icarus 13 flagged known values in `$isunknown` of a wide concatenation of nets, returned at once from `wait (CAL_DONE === 1'b1)`, and raced the testbench's monitor against changes at the same edge. The testbench checks a local vector, polls, and samples 1 ns after the falling edge.

## The transient op released the initial conditions in a deck without XSPICE

The sleeping benches' operating points cost about 5 CPU-min each (Newton in DC mode at about 1 s an iteration), so they now take ngspice's transient op. On the checkerboard and wake decks it gave the DC operating point within 10 uV at every node. The retention bench's asleep deck, with no rf_cal in it, came out of the same transient op with the sleep rail at 1.00 V instead of 0.643 V and the cells' high nodes at 1.38 V. Without an XSPICE device ngspice takes the transient's end as the operating point as it stands, and nodes kicked in its first picoseconds still carry the kick; with one, an analog pass in DC mode follows that holds every initial condition. Fix: decks without rf_cal carry one idle bridge (`spice.IDLE_BRIDGE`) with its input high. With its input at VSS its output never changed, no event was raised, and the rail still came out at 1.00 V. The retention deck at tt then agreed with its DC operating point within 0.01% in the supply current, in 38 s against about 2 CPU-min.

## The retention bench's first start

Held by a voltage source, the rail gave an operating point that failed at every stepping. Started from an initial condition, the asleep run passed ngspice's 30-minute limit in its DC operating point. The transient op above took it to about a minute.

## Two planted faults no longer caught

The clean-clone CI run of 7dc6cc4 caught the logic fault but not the two circuit faults:
- `clamp_group_b_unit_top.patch` changes rf_footslice's schematic alone. The benches now simulate the project's own extraction of the drawn column, and signoff checks that it matches the schematic, so with the patch the model bench gave no value instead of a missed row. The drawing script takes a group's finger count from its top level and draws every level with it, so the patched group B comes out at one finger throughout. `signoff extract` then finds XBN1 to XBN6 at 0.8 um against 6.4 um in the schematic (scratch copy of b1f481e with the patch). The fault cannot be drawn unless the script learns per-level finger counts.
- `replica_bitline_low.patch` still grounds RWBLB whenever REP_D is high, but with the read foot it moved the calibrated code only at fs (3 to 2) and left the other corners' codes unchanged, so cal_code_floor stayed met.

We traced the second one with replica_trim at tt and fs, with and without the patch, and with a deck of the replica alone (`benches/unit/replica_qb.sp`, run by `tools/ngdev.py`, schematic). The grounded RWBLB still strengthens the replica's 1 as it did before the read foot. What moved is the array's push into the rail, and before the read foot the fault was caught at fs with only a millivolt to spare.

| Figure | fs | tt |
|---|---|---|
| loss rail, clean / with the patch (V) | 0.5234 / 0.5387 | 0.6465 / 0.6477 |
| current drawn from QB by the access device, 40 mV below the loss rail, with the patch (pA) | 98 | 2.2 |
| current PU_B drives into QB there (pA) | 181 | 42 |
| replica's own read gate current from QB (pA) | 0.07 | 0.015 |

The loss rails are replica_trim's (extracted column, b1f481e) and the currents come from the block deck. The leak through the access device is comparable with the crowbar current of PU_B only at fs (fast NMOS, slow PMOS, 85 C), so only there does it lift the loss rail by more than a code step. The replica's read foot plays no part.

Every trial that ran at fs woke with DET high, with and without the patch. The weak end of the search is set by the loss limit (the lower of the loss rail and the fold rail), above which a code counts as lost without a trial. The patch therefore acts through that limit alone, and it catches the search only where code 1's rail lies below the faulted limit:

| Revision, fs, schematic | Faulted fold rail (V) | Rail at code 1 (V) | Array and replica push at 0.535 V (nA) | Code |
|---|---|---|---|---|
| 99c2fe6, before the read foot | 0.5383 | 0.5374 | 0.418 | 1 |
| b1f481e | 0.5383 | 0.5393 | 0.467 | 2 |

With the read stacks on the lifted foot, the sleeping array pushes 12% more into the rail near the loss rail. The likely path is the read device of each cell storing 1, whose gate (QB, on the rail) faced a channel at VSS and now faces the foot at 0.88 V, so its tunnelling flows into the rail rather than out of it. We did not split the push by device. Code 1's rail rose by 1.9 mV and now lies 1.0 mV above the faulted fold rail (0.3 mV on the extracted column), so the search keeps code 2 and cal_code_floor is met. ss, ff and sf were not rerun for this trace.

Fix: both stay in `signoff/pending` as missed faults. Two faults that are caught were added beside them:
- `clamp_select_g6_on_fon.patch` gates G6's select by FON instead of SLP, so the B groups on CODE6 never clamp in sleep. Calibration keeps no code with CODE6 set at any corner, so only the model's rail steps see it (model_clamp_steps).
- `replica_bleed_tenth.patch` types the replica's bleed at 0.6 um instead of 6.0 um, so the replica holds its 1 to a higher rail and calibration settles weaker (cal_code_floor at fs, where the search ends on code 0 with CAL_FLOOR).

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| model_clamp_steps, clean (mV) | 6.99 | | | | |
| model_clamp_steps, G6 on FON (mV) | 565 | 138 | 151 | 113 | 264 |
| calibrated code, clean | 8 | 41 | 25 | 34 | 3 |
| calibrated code, G6 on FON | 8 | 41 | 25 | 34 | 3 |
| calibrated code, bleed at 0.6 um | 3 | 4 | 13 | 17 | 0 |
| hold SNM at the calibrated rail, bleed at 0.6 um (mV) | 169 | 186 | 136 | 141 | not taken at code 0 |

The figures come from `signoff sim` of the model and replica_trim benches on b1f481e (extracted column), the faulted ones on a scratch copy with the patch applied. The clean codes other than tt and fs are those of the CI run of 7dc6cc4, and the clean model was run at tt alone. The bleed fault also takes hold_margin_every_corner under its 163 mV at ff and sf. The faults check itself (`signoff run signoff/rf16x16.toml --only faults`) was not run, because without a spec check in the same run it runs the whole spec check clean first, every bench at every corner.

## The model missed the cells' leakage once the read device stopped tunnelling

With the read foot lifted, the model's sleep current came out 17% low at tt and 41% low at ss, where the row allows 15% (model bench at five corners, development runs). The read device's gate tunnelling had carried most of the cells' current from VDDA, and the model had taken it from a gate law fitted with the channel at VSS. A first fix took the foot's level as VDD less a threshold, which overstated the tunnelling at ss by a factor of four (297% high there). Fix: a block run of one sleeping column measures the foot's level, the read device's gate current is swept with its channel on that level, and the off devices' tunnelling through their drain overlap (the off pull-down and pull-up into the low node, the high side's access device into its word line) is swept and added. The model then agreed within 10% at every corner (4.0, 9.9, 9.9, 8.9 and 0.4% at tt, ss, ff, sf and fs in the CI run of 7dc6cc4).

## The sleeping core's operating point with the periphery switched off

With the decoders on VDDP, the transient op of the retention bench's asleep deck stopped on its time step at the first time point (a singular matrix at a PSP internal node in the delay chain, then trouble at CLKW_B, tt). With the read port's latches on VDDP the wake deck at ss failed the same way at DWL_R, and with the periphery-good detector on a three-high NMOS stack the retention and wake decks at tt failed again (trouble at WA0, WDEN and a cell node) while ss and ff passed. While the header is off, VDDP, every node behind it and the detector's stack hang on leakage alone, so the solver had nothing to anchor them. Fix: `macro.asleep` sets VDDP, the header's gate, PGOOD, WL_HOLD, AWAKE, the detector's nodes and every enable and address latch to its sleep level by initial condition, with the input node of a latch whose pin is high (RE in the wake bench) at VDD. The decks then passed their transient op at every corner run.

## The awake core crawled with the write port's latches on VDDP

With all ten enable and address latches on VDDP, the retention bench's awake deck, which had taken 80 s, ran past 14 CPU-min at tt and 6 at ff without finishing, and both were stopped. The same deck with either the write port's five latches or the read port's five alone on VDDP took 76 to 80 s. The cause is not traced. The read port's latches stay on VDDP and the write port's went back to VDD, which costs about 0.08 nA at tt and 6 nA at ff.

## The metered wake deck's operating point

To save the retention bench's own search, the whole core's current asleep was read inside the wake deck, with every block of rf_core on a zero-volt meter and CLK held stopped for the first 100 ns. Before the switched periphery supply it gave the retention bench's 7.649 nA at tt, and at ss and ff it matched too. With the switched supply merged, the deck's transient op failed at tt at both tolerances: the analog pass that holds the initial conditions met a singular matrix at a gate node of the extracted column and then stopped on its time step at WDEN, and after WDEN, the word-line enables and the dummy word lines were set low, at a node of rf_ctrl's precharge chain. The same deck without the meters starts at tt. Fix: the wake deck is metered no more, and the asleep and awake decks of the retention bench run beside it in the wake bench, which still saves the retention bench's search.

## The checkerboard's write-and-read run at ff

With the switched periphery supply, the write-and-read run of the checkerboard at ff stopped on its time step at reltol=1e-3, at 150.8 ns and at an internal node of the bench's CLK buffer, and its retry at 1e-4 ran to the end with every bit correct (clean-clone CI run of a410b90). It had run through at 1e-3 in the run of 2fd0048. Starting the deck with VDDP and the detector's nodes at their awake levels did not move the stop. The retry costs about 10 CPU-min; the cause is not traced.

