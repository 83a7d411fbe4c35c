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

## Operating points of the sleeping column landed on another state near the loss rail

The calibration took the array's current from 21 separate operating points, each with its own nodesets. At tt the point at a held rail of 0.75 V, just above the replica's loss rail (0.731 V), came out at 685 pA where a sweep through the held state gives 43 pA, because gmin stepping had put the replica into another state. A rail interpolated across that point is off by tens of millivolts. Fix: one DC sweep from the lowest rail upward, which follows the held state as the real rail rises at sleep and gives the same currents as the operating points at the other rails compared at tt (0.15 to 0.60 V and 0.90 to 1.05 V, within 2%). The grid is now 10 mV, and the sweep takes under a second where the operating points took about 28 s.

## Whole-macro transients stopped on their time step at the supply node

The whole-macro write-and-read transients stopped with "timestep too small, trouble with node vdd" at ss (11.0 ns into the run) and sf (11.2 ns), and a tt run at reltol=3e-3 stopped at 46.5 ns. The step fell to 1.25e-21 s, so the Newton iteration itself failed, not the truncation error. Each stop fell on a large simultaneous event: sixteen DOEN-gated output latches at tt, the write decoder's word-line drivers at ss. With an ideal supply in place of the 0.5 ohm feed the same ss run passed, so the feed node is where Newton fails. 10.8 pF of MIM decoupling on VDD moved the ss stop to 41.5 ns and left sf at 11.2 ns, so missing supply capacitance is not the cause, and no decoupling was added. Raising itl4 to 40, gmin to 1e-10, abstol to 1e-9, a shunt capacitance of 10 to 100 aF on every node, and the KLU solver each moved the stop or left it in place. Fix: gear integration at reltol=5e-4 for every whole-macro transient, which passed the same ss and sf decks. A run that still stops is repeated once at reltol=1e-4, and the checkerboard prints how many were (transient_retries).
