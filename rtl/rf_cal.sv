// Clamp calibration: successive approximation over the replica, then a check at the result.

// A functional reset during a calibration abandons it. The sequencer returns to idle with the
// footer on, CAL_DONE stays low and SLEEP stays low until a CAL_START completes a new calibration.
// CAL_START is ignored while a calibration runs, and SLEEP_REQ waits until CAL_DONE is set.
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
  output logic [N-1:0] CODE_OUT
);

  localparam int BIT_WIDTH = $clog2(N);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] WRITE  = 3'd1;
  localparam logic [2:0] ASLEEP = 3'd2;
  localparam logic [2:0] WAKE   = 3'd3;
  localparam logic [2:0] DETECT = 3'd4;

  logic [2:0]           state;
  logic [WAIT_LOG2-1:0] count;
  logic [BIT_WIDTH-1:0] bit_index;
  logic                 checking;     // trial at the result
  logic [N-1:0]         best;         // lowest code held so far
  logic [N-1:0]         trial;
  logic                 seq_ready;
  logic                 start_pending;
  logic                 det_meta, det_sync;

  // RESET VALUES FROM INPUTS
  // The override loads CODE, CODE_OUT, CAL_DONE and SLEEP from inputs while RST_N is low. These
  // latches are transparent during reset and each output is its register XOR its latch, with the
  // register reset to 0, so the output follows the inputs with no clock and cannot step at the release.
  logic [N-1:0] code_load;
  logic         done_load, sleep_load;

  always_latch
    if (!RST_N) begin
      code_load  = CODE_OVR_EN ? CODE_OVR : {N{1'b1}};
      done_load  = CODE_OVR_EN;
      sleep_load = CODE_OVR_EN & SLEEP_REQ;
    end

  logic [N-1:0] code_q, result_q;
  logic         done_q, sleep_q, err_q, floor_q;

  assign CODE      = code_q ^ code_load;
  assign CODE_OUT  = result_q ^ code_load;
  assign CAL_DONE  = done_q ^ done_load;
  assign SLEEP     = sleep_q ^ sleep_load;
  assign CAL_ERR   = err_q;
  assign CAL_FLOOR = floor_q;

  // DET SYNCHRONISER
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      det_meta <= 1'b0;
      det_sync <= 1'b0;
    end else begin
      det_meta <= DET;
      det_sync <= det_meta;
    end

  // DECISION
  logic         go, decide, holds, finish;
  logic [N-1:0] next_best, next_trial, first_trial;

  assign first_trial = {1'b0, {(N-1){1'b1}}};
  assign go = seq_ready && state == IDLE && ((start_pending && !CAL_DONE) || CAL_START);
  assign decide = state == DETECT && count[1:0] == 2'd2;
  assign holds = det_sync;
  assign finish = decide && checking;
  assign next_best = holds ? trial : best;

  always_comb
    if (bit_index == '0)
      next_trial = next_best;
    else
      next_trial = next_best & ~({{(N-1){1'b0}}, 1'b1} << (bit_index - 1'b1));

  // SEQUENCER
  // Cleared by either reset. seq_ready holds off a start until one edge after the release.
  wire seq_rst_n = RST_N & FUNC_RST_N;

  always_ff @(posedge CLK or negedge seq_rst_n)
    if (!seq_rst_n) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= BIT_WIDTH'(N - 1);
      checking  <= 1'b0;
      best      <= '1;
      trial     <= '1;
      REP_WE    <= 1'b0;
      REP_D     <= 1'b0;
      DET_EN    <= 1'b0;
      seq_ready <= 1'b0;
    end else begin
      seq_ready <= 1'b1;
      case (state)
        IDLE:
          if (go) begin
            state     <= WRITE;
            bit_index <= BIT_WIDTH'(N - 1);
            checking  <= 1'b0;
            best      <= '1;
            trial     <= first_trial;
            REP_WE    <= 1'b1;
            REP_D     <= 1'b1;
          end
        WRITE: begin
          state  <= ASLEEP;
          count  <= '0;
          REP_WE <= 1'b0;
          REP_D  <= 1'b0;
        end
        ASLEEP: begin
          count <= count + 1'b1;
          if (&count)
            state <= WAKE;
        end
        WAKE: begin
          state  <= DETECT;
          count  <= '0;
          DET_EN <= 1'b1;
        end
        DETECT: begin
          count <= count + 1'b1;
          if (decide) begin
            DET_EN <= 1'b0;
            if (checking) begin
              state <= IDLE;
            end else begin
              state  <= WRITE;
              best   <= next_best;
              trial  <= next_trial;
              REP_WE <= 1'b1;
              REP_D  <= 1'b1;
              if (bit_index == '0)
                checking <= 1'b1;
              else
                bit_index <= bit_index - 1'b1;
            end
          end
        end
        default:
          state <= IDLE;
      endcase
    end

  // Power-on reset only, so a functional reset cannot start a calibration.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      start_pending <= 1'b1;
    else if (seq_ready && state == IDLE)
      start_pending <= 1'b0;

  // CODE, STATUS AND SLEEP
  // Only the power-on reset clears these, so a functional reset keeps the result.
  logic [N-1:0] code_next, result_next;
  logic         done_next, err_next, floor_next, sleep_next;

  always_comb begin
    code_next   = CODE;
    result_next = CODE_OUT;
    done_next   = CAL_DONE;
    err_next    = CAL_ERR;
    floor_next  = CAL_FLOOR;

    if (go) begin
      code_next  = first_trial;
      done_next  = 1'b0;
      err_next   = 1'b0;
      floor_next = 1'b0;
    end else if (finish) begin
      done_next = 1'b1;
      if (holds) begin
        code_next   = best;
        result_next = best;
        floor_next  = best == '0;
      end else begin
        // A failed check leaves the strongest code and keeps the footer on.
        code_next   = '1;
        result_next = '1;
        err_next    = 1'b1;
      end
    end else if (decide) begin
      code_next = next_trial;
    end

    if (state == IDLE)
      sleep_next = !go && SLEEP_REQ && CAL_DONE && !CAL_ERR;
    else
      sleep_next = state == WRITE || (state == ASLEEP && !(&count));
  end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      code_q   <= '0;
      result_q <= '0;
      done_q   <= 1'b0;
      sleep_q  <= 1'b0;
      err_q    <= 1'b0;
      floor_q  <= 1'b0;
    end else begin
      code_q   <= code_next ^ code_load;
      result_q <= result_next ^ code_load;
      done_q   <= done_next ^ done_load;
      sleep_q  <= sleep_next ^ sleep_load;
      err_q    <= err_next;
      floor_q  <= floor_next;
    end

endmodule
