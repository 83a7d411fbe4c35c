// Override path of rf_cal alone, with its ports, for the d_cosim deck tests.
module rf_cal #(parameter N = 8, parameter WAIT_LOG2 = 24) (
  input  logic CLK, RST_N, FUNC_RST_N, CAL_START, SLEEP_REQ, CODE_OVR_EN,
  input  logic [N-1:0] CODE_OVR,
  input  logic DET,
  output logic SLEEP,
  output logic [N-1:0] CODE,
  output logic REP_WE, REP_D, DET_EN, CAL_DONE, CAL_ERR, CAL_FLOOR,
  output logic [N-1:0] CODE_OUT);

  logic run, sleep_q, done_q;

  // SLEEP follows SLEEP_REQ until the first CLK edge after reset, so a run can start asleep
  always_latch if (!RST_N) done_q = CODE_OVR_EN;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) run <= 1'b0;
    else run <= 1'b1;
  always_ff @(posedge CLK) sleep_q <= SLEEP_REQ & done_q;

  assign SLEEP = run ? sleep_q : CODE_OVR_EN & SLEEP_REQ;
  assign CODE = CODE_OVR;
  assign CODE_OUT = CODE_OVR;
  assign REP_WE = 1'b0;
  assign REP_D = 1'b1;
  assign DET_EN = 1'b0;
  assign CAL_DONE = done_q;
  assign CAL_ERR = 1'b0;
  assign CAL_FLOOR = 1'b0;
endmodule
