// Header of a calibration state machine, to read WAIT_LOG2 from.
module rf_cal #(
  parameter int N = 8,
  parameter int WAIT_LOG2 = 17
) (
  input logic CLK
);
endmodule
