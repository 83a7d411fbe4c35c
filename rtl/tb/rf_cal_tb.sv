// Self-checking testbench of rf_cal around the model's hold tables.

// WAIT_LOG2 is cut to 4 for speed. The real trial sleep (MODEL_WAIT_LOG2) is judged by the model.
module rf_cal_tb;

  localparam int N = 8;
  localparam int WAIT_LOG2 = 4;
  localparam int SLEEP_CYCLES = 2 ** WAIT_LOG2;
  localparam int TRIAL_CYCLES = SLEEP_CYCLES + 5;
  localparam int CAL_CYCLES = (N + 1) * TRIAL_CYCLES;

  `include "rf_cal_model_cases.svh"

  logic         CLK = 1'b0;
  logic         RST_N, FUNC_RST_N, CAL_START, SLEEP_REQ, CODE_OVR_EN;
  logic [N-1:0] CODE_OVR;
  logic         DET;
  logic         SLEEP, REP_WE, REP_D, DET_EN, CAL_DONE, CAL_ERR, CAL_FLOOR;
  logic [N-1:0] CODE, CODE_OUT;

  rf_cal #(.N(N), .WAIT_LOG2(WAIT_LOG2)) dut (.*);

  // CLOCK
  // Held still until the override has been checked, which needs no edge.
  logic clock_on = 1'b0;
  always #5 if (clock_on) CLK = ~CLK;

  int failures = 0;
  int checks = 0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // DET MODEL
  // The replica keeps a written 1 through a sleep only if every sleeping code holds in the table.
  logic [255:0] holds;
  logic         stuck_fail = 1'b0, stuck_hold = 1'b0;
  logic         written = 1'b0, armed = 1'b0, sleeping = 1'b0;
  int           sleep_length = 0;
  logic [N-1:0] sleep_code;
  int           trial_count = 0;
  logic [N-1:0] trial_codes [16];
  int           bad_sleeps = 0;
  int           write_pulses = 0;

  always @(posedge CLK) begin
    if (REP_WE) begin
      write_pulses++;
      if (SLEEP) bad_sleeps++;
      written <= REP_D;
    end
    if (SLEEP) begin
      if (!sleeping) begin
        armed <= written & holds[CODE];
        written <= 1'b0;
        sleep_length <= 1;
        sleep_code <= CODE;
      end else begin
        if (!holds[CODE]) armed <= 1'b0;
        if (CODE !== sleep_code) bad_sleeps++;
        sleep_length <= sleep_length + 1;
      end
      sleeping <= 1'b1;
    end else if (sleeping) begin
      sleeping <= 1'b0;
      if (!CAL_DONE) begin
        if (trial_count < 16) trial_codes[trial_count] = sleep_code;
        trial_count++;
        if (sleep_length != SLEEP_CYCLES) bad_sleeps++;
      end
    end
  end

  assign DET = stuck_fail ? 1'b0 : stuck_hold ? 1'b1 : (DET_EN & armed & !SLEEP);

  // HELPERS
  task automatic cycles(input int count);
    repeat (count) @(negedge CLK);
  endtask

  task automatic clear_log;
    trial_count = 0;
    bad_sleeps = 0;
    write_pulses = 0;
  endtask

  // Edges from the start to CAL_DONE, or -1 if it does not come.
  task automatic wait_done(output int edges);
    edges = -1;
    for (int edge_count = 1; edge_count <= CAL_CYCLES + 20; edge_count++) begin
      @(posedge CLK);
      #1;
      if (CAL_DONE === 1'b1) begin
        edges = edge_count;
        break;
      end
    end
    @(negedge CLK);
  endtask

  task automatic power_on;
    @(negedge CLK);
    RST_N = 1'b0;
    cycles(3);
    clear_log();
    RST_N = 1'b1;
  endtask

  // Trial codes of the search on a table, ending with the check.
  task automatic check_trials(input logic [255:0] table_holds, input string label);
    logic [N-1:0] best, trial;
    best = '1;
    check(trial_count == N + 1, $sformatf("%s: %0d trials, expected %0d", label, trial_count, N + 1));
    for (int bit_index = N - 1; bit_index >= 0; bit_index--) begin
      trial = best & ~(8'd1 << bit_index);
      check(trial_codes[N - 1 - bit_index] === trial,
            $sformatf("%s: trial %0d at code %0d, expected %0d", label, N - 1 - bit_index,
                      trial_codes[N - 1 - bit_index], trial));
      if (table_holds[trial]) best = trial;
    end
    check(trial_codes[N] === best, $sformatf("%s: check at %0d, expected %0d", label, trial_codes[N], best));
    check(bad_sleeps == 0, $sformatf("%s: %0d trial sleeps of wrong length or code", label, bad_sleeps));
    check(write_pulses == N + 1, $sformatf("%s: %0d replica writes, expected %0d", label, write_pulses, N + 1));
  endtask

  task automatic check_result(input int code, input string label);
    check(CAL_DONE === 1'b1, $sformatf("%s: CAL_DONE low", label));
    check(CAL_ERR === 1'b0, $sformatf("%s: CAL_ERR raised", label));
    check(CAL_FLOOR === 1'b0, $sformatf("%s: CAL_FLOOR raised", label));
    check(CODE === N'(code), $sformatf("%s: CODE %0d, model %0d", label, CODE, code));
    check(CODE_OUT === N'(code), $sformatf("%s: CODE_OUT %0d, model %0d", label, CODE_OUT, code));
  endtask

  // Sleep requests after calibration, changed just after a rising edge as a synchronous input.
  task automatic check_sleep_timing(input string label);
    SLEEP_REQ = 1'b0;
    cycles(2);
    check(SLEEP === 1'b0, $sformatf("%s: SLEEP high with SLEEP_REQ low", label));
    @(posedge CLK);
    #1 SLEEP_REQ = 1'b1;
    @(negedge CLK);
    check(SLEEP === 1'b0, $sformatf("%s: SLEEP rose before the edge that sampled SLEEP_REQ", label));
    @(posedge CLK);
    #1 check(SLEEP === 1'b1, $sformatf("%s: SLEEP not high just after the edge that sampled SLEEP_REQ", label));
    SLEEP_REQ = 1'b0;
    @(negedge CLK);
    check(SLEEP === 1'b1, $sformatf("%s: SLEEP fell before the edge that sampled SLEEP_REQ low", label));
    @(posedge CLK);
    #1 check(SLEEP === 1'b0, $sformatf("%s: SLEEP not low just after the edge that sampled SLEEP_REQ low", label));
  endtask

  int edges;
  int glitches;
  logic [N-1:0] kept;

  always @(SLEEP) glitches++;

  initial begin
    load_cases();
    holds = case_holds[0];

    // OVERRIDE
    // Reset with the override from time 0, no clock edge.
    RST_N = 1'b0;
    FUNC_RST_N = 1'b1;
    CAL_START = 1'b0;
    CODE_OVR_EN = 1'b1;
    CODE_OVR = 8'h5a;
    SLEEP_REQ = 1'b1;
    #1;
    check(CAL_DONE === 1'b1, "override: CAL_DONE not set at once");
    check(CODE === 8'h5a && CODE_OUT === 8'h5a, "override: CODE or CODE_OUT not from CODE_OVR");
    check(SLEEP === 1'b1, "override: SLEEP not equal to SLEEP_REQ at time 0");
    check(CAL_ERR === 1'b0 && CAL_FLOOR === 1'b0 && REP_WE === 1'b0 && DET_EN === 1'b0,
          "override: status or replica outputs not low");
    #10 SLEEP_REQ = 1'b0;
    #1 check(SLEEP === 1'b0, "override: SLEEP did not follow SLEEP_REQ low in reset");
    #10 SLEEP_REQ = 1'b1;
    #1 check(SLEEP === 1'b1, "override: SLEEP did not follow SLEEP_REQ high in reset");
    clock_on = 1'b1;
    cycles(2);
    glitches = 0;
    #1 RST_N = 1'b1;
    cycles(3);
    check(glitches == 0 && SLEEP === 1'b1, $sformatf("override: SLEEP moved %0d times at the release", glitches));
    clear_log();
    check_sleep_timing("override");
    cycles(CAL_CYCLES);
    check(write_pulses == 0 && trial_count == 0, "override: a calibration ran");
    check(CAL_DONE === 1'b1 && CODE === 8'h5a && CODE_OUT === 8'h5a, "override: result lost after the release");
    CODE_OVR_EN = 1'b0;

    // EVERY CORNER FROM POWER-ON
    for (int index = 0; index < CASE_COUNT; index++) begin
      holds = case_holds[index];
      power_on();
      wait_done(edges);
      check(edges == CAL_CYCLES + 2,
            $sformatf("%s: CAL_DONE after %0d edges, expected %0d", case_corner[index], edges, CAL_CYCLES + 2));
      check_result(case_code[index], case_corner[index]);
      check_trials(holds, case_corner[index]);
    end
    check_sleep_timing("after calibration");

    // FUNCTIONAL RESET KEEPS CODE
    // The table changes, so any new search would move CODE.
    kept = CODE;
    holds = case_holds[1];
    clear_log();
    FUNC_RST_N = 1'b0;
    cycles(3);
    FUNC_RST_N = 1'b1;
    cycles(CAL_CYCLES + 10);
    check(write_pulses == 0, "functional reset: a calibration ran");
    check_result(kept, "functional reset");
    check_sleep_timing("functional reset");

    // POWER-ON RESET RECALIBRATES
    power_on();
    wait_done(edges);
    check_result(case_code[1], "power-on after functional reset");
    check_trials(holds, "power-on after functional reset");

    // CAL_START RECALIBRATES
    holds = case_holds[2];
    clear_log();
    CAL_START = 1'b1;
    @(negedge CLK);
    CAL_START = 1'b0;
    #1 check(CAL_DONE === 1'b0, "CAL_START: CAL_DONE not cleared");
    wait_done(edges);
    check(edges == CAL_CYCLES, $sformatf("CAL_START: CAL_DONE after %0d edges, expected %0d", edges, CAL_CYCLES));
    check_result(case_code[2], "CAL_START");
    check_trials(holds, "CAL_START");

    // CAL_START DURING CALIBRATION IS IGNORED
    holds = case_holds[3];
    clear_log();
    CAL_START = 1'b1;
    @(negedge CLK);
    CAL_START = 1'b0;
    cycles(3 * TRIAL_CYCLES);
    CAL_START = 1'b1;
    @(negedge CLK);
    CAL_START = 1'b0;
    wait_done(edges);
    check(edges == CAL_CYCLES - 3 * TRIAL_CYCLES - 1,
          $sformatf("CAL_START during calibration: CAL_DONE after %0d more edges", edges));
    check_result(case_code[3], "CAL_START during calibration");
    check_trials(holds, "CAL_START during calibration");

    // SLEEP_REQ DURING CALIBRATION WAITS
    holds = case_holds[4];
    SLEEP_REQ = 1'b1;
    power_on();
    wait_done(edges);
    check(edges == CAL_CYCLES + 2, $sformatf("SLEEP_REQ during calibration: CAL_DONE after %0d edges", edges));
    check_trials(holds, "SLEEP_REQ during calibration");
    check(SLEEP === 1'b0, "SLEEP_REQ during calibration: SLEEP high in the cycle CAL_DONE rose");
    @(negedge CLK);
    check(SLEEP === 1'b1, "SLEEP_REQ during calibration: SLEEP not high one cycle after CAL_DONE");
    check_result(case_code[4], "SLEEP_REQ during calibration");
    SLEEP_REQ = 1'b0;
    cycles(2);

    // FUNCTIONAL RESET DURING CALIBRATION ABANDONS IT
    holds = case_holds[0];
    clear_log();
    CAL_START = 1'b1;
    @(negedge CLK);
    CAL_START = 1'b0;
    cycles(2 * TRIAL_CYCLES + 5);
    check(SLEEP === 1'b1, "functional reset in calibration: not in a trial sleep when reset");
    FUNC_RST_N = 1'b0;
    SLEEP_REQ = 1'b1;
    #1 check(REP_WE === 1'b0 && DET_EN === 1'b0, "functional reset in calibration: replica outputs not cleared");
    cycles(2);
    check(SLEEP === 1'b0, "functional reset in calibration: footer not back on");
    FUNC_RST_N = 1'b1;
    clear_log();
    cycles(CAL_CYCLES);
    check(write_pulses == 0 && SLEEP === 1'b0 && CAL_DONE === 1'b0,
          "functional reset in calibration: calibration resumed or SLEEP followed SLEEP_REQ");
    SLEEP_REQ = 1'b0;
    CAL_START = 1'b1;
    @(negedge CLK);
    CAL_START = 1'b0;
    wait_done(edges);
    check_result(case_code[0], "CAL_START after an abandoned calibration");
    check_trials(holds, "CAL_START after an abandoned calibration");

    // DET STUCK AT FAIL
    stuck_fail = 1'b1;
    power_on();
    wait_done(edges);
    check(CAL_DONE === 1'b1 && CAL_ERR === 1'b1 && CAL_FLOOR === 1'b0, "DET stuck at fail: CAL_ERR not raised");
    check(CODE === 8'hff && CODE_OUT === 8'hff, "DET stuck at fail: CODE not the strongest");
    SLEEP_REQ = 1'b1;
    glitches = 0;
    cycles(100);
    check(glitches == 0 && SLEEP === 1'b0, "DET stuck at fail: SLEEP followed SLEEP_REQ under CAL_ERR");
    SLEEP_REQ = 1'b0;
    stuck_fail = 1'b0;

    // DET STUCK AT HOLD
    stuck_hold = 1'b1;
    power_on();
    wait_done(edges);
    check(CAL_DONE === 1'b1 && CAL_FLOOR === 1'b1 && CAL_ERR === 1'b0, "DET stuck at hold: CAL_FLOOR not raised");
    check(CODE === 8'h00 && CODE_OUT === 8'h00, "DET stuck at hold: CODE not 0");
    check_sleep_timing("CAL_FLOOR");
    stuck_hold = 1'b0;

    $display("CHECKS %0d", checks);
    $display("FAILURES %0d", failures);
    $finish;
  end

  // Bound on the whole run, by cycles.
  initial begin
    repeat (40 * CAL_CYCLES) @(posedge CLK);
    $display("FAIL: bench did not finish");
    $display("CHECKS %0d", checks);
    $display("FAILURES %0d", failures + 1);
    $finish;
  end

endmodule
