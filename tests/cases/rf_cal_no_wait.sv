// Header of a calibration state machine without the trial sleep parameter.
module rf_cal #(
  parameter int N = 8
) (
  input logic CLK
);
endmodule
