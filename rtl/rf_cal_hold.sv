// Behavioural model of rf_cal's always-on hold, which the product builds as spice/rf_cal_hold.sp.

// It keeps the code, the status and the sleep register, holds the start flags and powers the sequencer.
// Only the power-on reset and the sequencer's isolated writes set the kept code and status, so a
// power-up of the sequencer's domain or a functional reset can never change them.
module rf_cal_hold #(
  parameter int N = 8
) (
  input  logic         CLK,
  input  logic         RST_N,
  input  logic         CAL_START,
  input  logic         SLEEP_REQ,
  input  logic         CODE_OVR_EN,
  input  logic [N-1:0] CODE_OVR,

  // sequencer's domain, isolated here
  input  logic         SEQ_CALIBRATING,
  input  logic         SEQ_SLEEP,
  input  logic [N-1:0] SEQ_TRIAL,
  input  logic         SEQ_REP_WE,
  input  logic         SEQ_REP_D,
  input  logic         SEQ_DET_EN,
  input  logic         SEQ_STORE_STATUS,
  input  logic         SEQ_STORE_CODE,
  input  logic         SEQ_FAILED,
  input  logic         SEQ_FLOOR,
  output logic         SEQ_ON,        // header enable
  output logic         SEQ_READY,
  output logic         SEQ_START,
  output logic         SEQ_CLOCK_ON,

  output logic         SLEEP,
  output logic [N-1:0] CODE,
  output logic         REP_WE,
  output logic         REP_D,
  output logic         DET_EN,
  output logic         CAL_DONE,
  output logic         CAL_ERR,
  output logic         CAL_FLOOR,
  output logic [N-1:0] CODE_OUT
);

  // ISOLATION
  // ready is low while the domain is off or powering up. Every control line from the domain passes a
  // gate with it, and the trial code and status data are used only behind those lines.
  logic ready;
  logic calibrating, store_status, store_code, trial_sleep;

  assign calibrating  = SEQ_CALIBRATING & ready;
  assign store_status = SEQ_STORE_STATUS & ready;
  assign store_code   = SEQ_STORE_CODE & ready;
  assign trial_sleep  = SEQ_SLEEP & ready;
  assign REP_WE       = SEQ_REP_WE & ready;
  assign REP_D        = SEQ_REP_D & ready;
  assign DET_EN       = SEQ_DET_EN & ready;

  // KEPT CODE AND STATUS
  // Open during the power-on reset (override or the strongest code) and for one cycle after each status or
  // result write of the sequencer. CODE_OVR must be steady around the release of RST_N.
  logic [N-1:0] result;
  logic         done, failed, floor_held;

  rf_cal_keep #(.WIDTH(N)) keep_code (
    .RST_N, .STORE(store_code), .D(SEQ_TRIAL), .D_RESET(CODE_OVR_EN ? CODE_OVR : {N{1'b1}}), .Q(result)
  );

  rf_cal_keep #(.WIDTH(3)) keep_status (
    .RST_N, .STORE(store_status), .D({!calibrating, SEQ_FAILED, SEQ_FLOOR}), .D_RESET({CODE_OVR_EN, 2'b00}),
    .Q({done, failed, floor_held})
  );

  // KEPT FLAGS
  logic start_pending, start_held, sleep_q, sleep_load, sleep_next, want;

  rf_cal_flags keep_flags (
    .CLK, .RST_N,
    .START_PENDING_D(start_pending && !calibrating), .START_HELD_D((CAL_START || start_held) && !calibrating),
    .READY_D(want), .SLEEP_D(sleep_next ^ sleep_load), .SLEEP_LOAD_D(CODE_OVR_EN & SLEEP_REQ),
    .START_PENDING(start_pending), .START_HELD(start_held), .READY(ready), .SLEEP_Q(sleep_q),
    .SLEEP_LOAD(sleep_load)
  );

  // START
  // start_held keeps a one-cycle CAL_START while the domain powers up. Both flags clear once the
  // sequencer has left its idle state.
  assign SEQ_START = (start_pending && !done) || start_held;

  assign CAL_DONE  = done && !start_held;
  assign CAL_ERR   = failed && !start_held;
  assign CAL_FLOOR = floor_held && !start_held;
  assign CODE_OUT  = result;
  assign CODE      = calibrating ? SEQ_TRIAL : result;

  // DOMAIN POWER
  // The header turns on as soon as a start is asked for, and ready releases the domain's reset and
  // isolation one edge later, so the domain has a whole cycle to charge. At the end ready falls and the
  // header turns off in the same step: the isolation closes within a gate delay, while only leakage
  // discharges the domain's supply.
  logic busy;

  assign busy = calibrating || store_status || store_code;
  assign want = SEQ_START || busy;

  assign SEQ_ON       = want || ready;
  assign SEQ_READY    = ready;
  assign SEQ_CLOCK_ON = want;

  // SLEEP
  // The override loads SLEEP from SLEEP_REQ while RST_N is low. sleep_load is transparent during reset and
  // SLEEP is its register XOR the latch, with the register reset to 0, so SLEEP follows SLEEP_REQ with
  // no clock and cannot step at the release.
  assign sleep_next = SLEEP_REQ && CAL_DONE && !CAL_ERR && !CAL_START;

  assign SLEEP = calibrating ? trial_sleep : sleep_q ^ sleep_load;

endmodule
