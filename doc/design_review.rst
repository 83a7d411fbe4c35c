Design review findings
======================

Each finding of the plan's review, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Off-finger footer could not span sf and fs (code range 2 to 4 against 20 to 40 needed)
     - high
     - Active path plus diode clamp of six binary bits; lower clamp levels widened so code 63 holds at sf
     - ``tools/sizing.py`` at five corners (doc/sizing.md); rows ``replica_holds`` and ``replica_fails_weaker`` at five corners
   * - 2
     - Replica only 12 to 25 mV weaker than an array cell
     - high
     - Replica of array sizes with a split supply offset, failing near an array cell supply of 0.47 V
     - Row ``hold_margin`` (30 samples at tt), with ``replica_offset_mv`` printed beside it
   * - 3
     - CAL_ERR did not block sleep
     - high
     - rf_cal holds SLEEP low while CAL_ERR is set (``rtl/rf_cal.sv``)
     - Row ``logic_failures``: the case of ``rtl/tb/rf_cal_tb.sv`` with DET stuck at fail checks CAL_ERR, CODE 255 and SLEEP low for 100 cycles of SLEEP_REQ high; planted fault ``tests/faults/cal_bit_kept_on_loss.patch``
   * - 4
     - CI could not finish on two cores
     - high
     - Every calibration trial is an operating point; whole-macro transients capped at 1 ns steps
     - Wall time printed by ``.ci/run``; each bench's run folder keeps its log
   * - 5
     - Write bitlines released while the word line was still high
     - medium
     - WDEN is the OR of the write enable and the write decoder's dummy word line far end
     - Project row ``write_release_after_word_line`` (checkerboard, five corners)
   * - 6
     - Output latch opened before the sense resolved, and in write-only cycles
     - medium
     - DOEN only in read cycles, after a delay tracking the read dummy word line, closed before precharge
     - Project rows ``read_crossings``, ``read_crossings_every_bit`` and ``q_holds_write_only``
   * - 7
     - Active VVSS bounce about 0.12 V
     - medium
     - Read foot on VSS, so only write current reaches VVSS; stacked active path of 16 x 1.5 um pairs
     - ``vvss_peak_mv`` printed by checkerboard at every corner
   * - 8
     - Cell supply in sleep follows VDD
     - medium
     - Ripple guard band and recalibration on CAL_START; the datasheet allows 50 mV of VDD change after calibration
     - Project row ``model_ripple_holds`` (the model's array holds at the calibrated code after a 50 mV step down, five corners); the code error for 50 mV up and down printed by the model bench
   * - 9
     - Replica of larger devices does not track the array cell
     - medium
     - Replica keeps the array cell's devices and sizes and sits between two dummies; the every-corner checkerboard sleeps at the calibrated code
     - Row ``checkerboard`` at five corners
   * - 10
     - Reset while data is held destroyed the array
     - medium
     - Calibration only after power-on reset or CAL_START; a functional reset (FUNC_RST_N) keeps CODE and the status
     - Row ``logic_failures``: the cases of ``rtl/tb/rf_cal_tb.sv`` with a functional reset after calibration (CODE kept, no trial) and during one (abandoned, SLEEP low)
   * - 11
     - Wake target counted a full cycle and no read
     - medium
     - SLEEP may fall 1 ns before the read's CLK edge; SLEEP is latched while CLK is low
     - Row ``wake_time`` at five corners
   * - 12
     - Model and transistors compared at different codes
     - medium
     - Model leakage taken at the transistors' calibrated code
     - Row ``model_leakage`` (model bench, tt), with ``model_code`` printed beside ``cal_code`` at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - Case
     - What was found
     - Outcome
     - Covered by
   * - 1
     - The one-sided replica loses margin at fs, and only tt has a mismatch run
     - The split-offset replica fails at an array cell supply of 0.52 to 0.65 V over the corners and crossings (doc/sizing.md), and the nominal hold SNM at the calibrated code is held at every corner to 50 mV plus three sigma of the tt mismatch run
     - Project row ``hold_margin_every_corner`` (at least 163 mV, five corners)
   * - 2
     - SLEEP_REQ has no timing against accesses
     - rf_cal registers SLEEP from SLEEP_REQ on CLK rising and rf_ctrl latches it while CLK is low, so a request sampled at edge n sleeps or wakes the core from the falling edge of cycle n and the first access after wake is allowed at edge n+1 (doc/datasheet.md)
     - Row ``logic_failures`` (cycle checks in ``rtl/tb/rf_cal_tb.sv``); rows ``sleep_req_one_cycle``, ``sleep_falls_before_read`` and the two ``sleep_no_glitch`` rows on the wake and checkerboard benches, which take SLEEP from rf_cal through d_cosim
   * - 3
     - bits_ok could reach 512 with data lost in sleep
     - Fixed: a bit counts only when every read of it, before and after the sleep, is correct
     - ``tests/test_pattern.py``; rows ``function_typical`` and ``checkerboard``
   * - 4
     - The read access bench left out rf_ctrl
     - Fixed: read_access simulates the whole rf_core from the CLK pin to Q
     - Row ``read_access``

Review of the first landing and of the revised plan
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CI cannot finish on a two-core machine (2445 s on 8 loaded cores)
     - high
     - macro_typical folded into the checkerboard bench, which runs once at tt; whole-macro transients at reltol=5e-4 with KLU and without time-step stops and reruns; the checkerboard in 50 cycles instead of 66; the footer summed from one sweep run per search; active power over two periods of its pattern; the footer from four per-slice sweeps and no bench run twice at one condition. Not met after five attempts (doc/cpu.md)
     - CPU time printed by ``.ci/run``, ``cpu_s`` printed by every bench, doc/cpu.md; the budget stands in ``signoff/pending`` while it is missed
   * - R2
     - The clamp calibrates to code 1 at tt, ff and fs
     - high
     - Clamp groups of an NMOS and a PMOS diode stack in parallel on an eight-bit code, and a replica bleed of 6 um so that code 0 fails at ss and fs (doc/sizing.md)
     - Project rows ``cal_code_floor``, ``cal_code_ceiling`` and ``cal_rail_near_loss`` (replica_trim, five corners), ``mismatch_no_cal_floor`` and ``mismatch_no_cal_err`` (30 samples at tt)
   * - R3
     - Whole-macro transients stop on their time step at ss and sf
     - medium
     - Cause traced to a Newton failure at the supply feed node on large simultaneous events; 10.8 pF of decoupling did not cure it. Gear at reltol=5e-4 with KLU
     - ``transient_retries`` printed by checkerboard at every corner; doc/failures.md
   * - R4
     - Replica trials sleep it on a bench source
     - medium
     - The whole sleeping core settled at the calibrated code and one weaker and compared with the composed rail. The first run found the core up to 24 mV above it, because a cell pushes more into the rail storing 0, so the search now takes the array's current for the stored words. The replica then still folded in the core at the calibrated code at tt, ss and sf, because the search interpolated the array's current across the replica's fold; it now solves the rail with the replica holding. At ss the core's rail still rises 5.4 mV and the replica folds at the calibrated code
     - ``tools/core_op.py`` at five corners, outside CI (doc/sizing.md); ``tests/test_rail.py`` for the holding current; the ss case stands in ``signoff/pending``
   * - P1
     - The clamp's slope differs 3.3 to 1 across corners
     - high
     - Range sized at the shallowest slope and step at the steepest
     - As R2
   * - P2
     - Benches that take SLEEP from rf_cal could not start asleep
     - high
     - With CODE_OVR_EN high during RST_N, rf_cal sets CAL_DONE at once, takes CODE from CODE_OVR and gives SLEEP the value of SLEEP_REQ without a clock edge; the checkerboard and wake benches start asleep under it, with CODE from the transistor search
     - Rows ``sleep_rail_held`` and ``sleep_rail_held_wake`` (rail within 20 mV), ``sleep_no_glitch_wake`` and ``sleep_no_glitch_checkerboard``; the override case of ``rtl/tb/rf_cal_tb.sv`` (row ``logic_failures``)
   * - P3
     - The CPU budget had no margin over the whole-macro runs
     - medium
     - function_typical taken from the checkerboard bench at tt, which runs once
     - As R1
   * - P4
     - A floating-rail transient cannot check the composed rail
     - medium
     - Whole-core rail from a long settling run that starts on the composed rail, decisive trials rerun from it
     - As R4
   * - P5
     - A range bit inside CODE can break the search
     - medium
     - No range selector is used. The code is plain binary, so it is monotonic in clamp strength by construction
     - Calibrated codes and the code window rows at every corner

Review of the third landing and of the third revised plan
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - The IP's retention current is set outside the array: the whole sleeping rf_core drew 14.7 nA at tt and 976 nA at ff 85 C, and rf_cal's kit cells leak 99 nA at tt, against 2.42 nA for the array
     - high
     - The IP's retention current became the figure: the read foot rises in sleep, the periphery's off devices have long channels or less width, the decoders and the read port's latches sit on a switched supply, and rf_cal keeps its state in a transistor-level hold while its synthesized sequencer sits in a header-switched domain. The core asleep fell to 4.71 nA at tt and 388 nA at ff, rf_cal to 0.88 nA at tt (doc/retention.md). The core's 4 nA at tt is missed after three attempts; the hold is not yet instanced in rf_core
     - Project rows ``retention_core``, ``retention_core_typical``, ``retention_gated`` (wake bench, five corners) and ``retention_cal_typical`` (cal_retention); the unmet one and the unbuilt part stand in ``signoff/pending``; doc/retention.md
   * - R6
     - The read device tunnels through its gate in sleep (1.96 of the array's 2.42 nA at tt), and the stored data move the rail by up to 24 mV
     - high
     - The read stacks end on a per-column read foot, tied to VSS awake and lifted from VDD in sleep (0.98 V at tt); RBL sleeps high on its keeper with SO clamped low. The array at tt fell from 2.42 to 0.49 nA, and one column storing zeros or ones draws within 0.3% of the same. Calibrated on zeros and holding ones, the whole core at tt settled 2.3 mV above the composed rail (was 23.6 mV) with all 256 bits held at 230 mV of SNM; at sf the replica folded 0.5 mV into the loss rail and the array held at 210 mV
     - Project row ``retention_array_typical`` (0.8 nA at tt), the array asleep and ungated printed at every corner by the wake bench; ``tools/core_op.py --calibrate zeros --hold ones`` at tt and sf, outside CI (doc/sizing.md)
   * - R7
     - The code window is missed inside the supply range (CAL_FLOOR at fs 85 C from about 1.13 V, and at ss 1.32 V 0 C)
     - high
     - Not built yet: the window over the supply range is the next piece of work, after the retention current
     - ``crossing_cal_floor`` in ``signoff/pending`` (ss 1.32 V 0 C); the fifteen supply conditions are not run yet
   * - R8
     - CI is over its budget, and Magic's extraction doubles the footer's devices (364 MOS instances against 196)
     - high
     - The column's own extraction with each device's fingers merged into one device (``tools/merge_fingers.py``, signed off through ``extracted``), an ideal VDD source and Gear at reltol 1e-3 in the whole-macro decks
     - CPU time printed by ``.ci/run`` and doc/cpu.md; ``tests/test_merge_fingers.py``; ``cpu_budget`` in ``signoff/pending`` while it is missed
   * - R9
     - The supply moves while the array sleeps, and only a full calibration, which overwrites the array, could follow it
     - medium
     - Not built yet: the sentinel and the tracking that keeps the data come after the retention current
     - Nothing yet; listed as not built in ``signoff/pending``
   * - Q1
     - A sequencer domain keyed to SLEEP would stop the wait counter in the first calibration trial
     - high
     - The sequencer's header is switched on by a pending start or a running calibration (``SEQ_ON``), never by SLEEP, so a trial's 2^25 cycles asleep run with the counter powered
     - Row ``logic_failures``: the calibration cases of ``rtl/tb/rf_cal_tb.sv`` run through their trial sleeps with the domain's power modelled
   * - Q2
     - rf_cal has no reset that is safe for a power-up of its domain, and CODE could come up at 0
     - high
     - CODE, the status, the pending flag and the sticky start live in an always-on hold, set only by RST_N and by the sequencer's isolated store pulses; the domain's own reset clears its flops only, never starts a search and never writes CODE
     - Row ``logic_failures``: the domain powered down with its flops forced unknown and powered up again, and a reset held through the power-up, with CODE never weakening and no replica write; ``logic_reset_unknown``; row ``cal_hold_matches_rtl`` (the hold in minimum devices against the RTL's vectors)
   * - Q3
     - The calibration replica as a sentinel would trip with no droop
     - medium
     - Not built yet: the sentinel gets a margin of its own with the tracking
     - Nothing yet; listed as not built in ``signoff/pending``
   * - Q4
     - A one-cycle CAL_START is lost while the sequencer powers up, and the IP then stays awake
     - medium
     - An always-on flag holds a CAL_START pulse, switches the domain on and clears when the sequencer leaves IDLE
     - Row ``logic_failures``: a one-cycle CAL_START while the domain is off, and a functional reset in a calibration followed by a start
   * - Q5
     - A late restore of a switched periphery supply could open a word line on a partial supply
     - medium
     - The decoders' supply VDDP is watched by a detector on VDD; WWL_EN and RWL_EN wait for AWAKE (SLP_N and periphery good), and every word line is clamped low until then. At ss VDDP reaches 95% 1.05 ns after the header turns on and the clamps release at 1.17 ns, against the 5 ns half cycle before the first access
     - ``benches/unit/periph_supply.sp`` at five corners (doc/retention.md); rows ``wake_time`` and ``sleep_falls_before_read`` and the wake bench's ``wake_word_ok`` at every corner; ``checkerboard`` at every corner
   * - Q6
     - CLK stopped before one more rising edge after a calibration's SLEEP keeps the sequencer's domain powered
     - medium
     - The datasheet asks for one more rising edge before CLK stops
     - Not run; the logic bench stops CLK three cycles later
