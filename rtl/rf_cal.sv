// Behavioural model of the clamp calibration: an always-on hold and a sequencer in a switched domain.

// The product synthesizes rf_cal_seq alone (flow/config.mk). Its always-on hold is spice/rf_cal_hold.sp in
// minimum devices and the domain's header spice/rf_cal_header.sp. This model, with rf_cal_hold.sv, is what
// the logic bench and the sleeping benches' d_cosim run, and the cal_hold bench replays its hold's vectors on
// the transistor hold with no bit differing.

// The sequencer's domain is powered only while a start is pending or a calibration runs. SEQ_ON drives
// the domain's header. A functional reset during a calibration abandons it: the sequencer returns to
// idle, CODE returns to the kept result, CAL_DONE stays low and SLEEP stays low until a CAL_START
// completes a new calibration. CAL_START is ignored while a calibration runs, and SLEEP_REQ waits
// until CAL_DONE is set.
module rf_cal #(
  parameter int N = 8,
  parameter int WAIT_LOG2 = 25  // 5.3 times the 63.7 ms that the rail takes to settle at ss (model bench)
) (
  input  logic         CLK,
  input  logic         RST_N,
  input  logic         FUNC_RST_N,
  input  logic         CAL_START,
  input  logic         SLEEP_REQ,
  input  logic         CODE_OVR_EN,
  input  logic [N-1:0] CODE_OVR,
  input  logic         DET,
  output logic         SLEEP,
  output logic [N-1:0] CODE,
  output logic         REP_WE,
  output logic         REP_D,
  output logic         DET_EN,
  output logic         CAL_DONE,
  output logic         CAL_ERR,
  output logic         CAL_FLOOR,
  output logic [N-1:0] CODE_OUT,
  output logic         SEQ_ON
);

  logic         seq_ready, seq_start, seq_clock_on;
  logic         seq_calibrating, seq_sleep, seq_rep_we, seq_rep_d, seq_det_en;
  logic         seq_store_status, seq_store_code, seq_failed, seq_floor;
  logic [N-1:0] seq_trial;

  rf_cal_hold #(.N(N)) hold (
    .CLK, .RST_N, .CAL_START, .SLEEP_REQ, .CODE_OVR_EN, .CODE_OVR,
    .SEQ_CALIBRATING(seq_calibrating), .SEQ_SLEEP(seq_sleep), .SEQ_TRIAL(seq_trial),
    .SEQ_REP_WE(seq_rep_we), .SEQ_REP_D(seq_rep_d), .SEQ_DET_EN(seq_det_en),
    .SEQ_STORE_STATUS(seq_store_status), .SEQ_STORE_CODE(seq_store_code),
    .SEQ_FAILED(seq_failed), .SEQ_FLOOR(seq_floor),
    .SEQ_ON, .SEQ_READY(seq_ready), .SEQ_START(seq_start), .SEQ_CLOCK_ON(seq_clock_on),
    .SLEEP, .CODE, .REP_WE, .REP_D, .DET_EN, .CAL_DONE, .CAL_ERR, .CAL_FLOOR, .CODE_OUT
  );

  rf_cal_seq #(.N(N), .WAIT_LOG2(WAIT_LOG2)) seq (
    .CLK, .CLOCK_ON(seq_clock_on), .READY(seq_ready), .FUNC_RST_N, .START(seq_start), .DET,
    .CALIBRATING(seq_calibrating), .SLEEP(seq_sleep), .TRIAL(seq_trial),
    .REP_WE(seq_rep_we), .REP_D(seq_rep_d), .DET_EN(seq_det_en),
    .STORE_STATUS(seq_store_status), .STORE_CODE(seq_store_code),
    .FAILED(seq_failed), .FLOOR(seq_floor)
  );

endmodule
