// Sequencer and 7-bit binary search of the replica-charge calibration. After RST_N is
// released the replica is held in reset for 28 clock periods, then each capacitor bit is
// tried, MSB first, in a step of 12 periods: 1 reset, 8 charge, 1 settle, 1 latch and 1
// update period, at the end of which CMP keeps or clears the bit. The result is loaded into
// CODE when CAL_DONE rises, 112 periods after reset release, and the replica then stays in
// reset. Every output but LP is taken straight from a flop because it drives analog
// switches. LP, the OTAs' low-power mode, is LOWP gated by FSEL <= 16.
// The replica code changes on the falling edge, so the switches that open do so while the
// reset switch still holds the replica, which then takes their channel charge.

module afc_sar (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    input  logic [5:0] FSEL,
    input  logic       LOWP,
    output logic       RESET,
    output logic       CHARGE,
    output logic       LATCH,
    output logic [6:0] REP,
    output logic [6:0] CODE,
    output logic       CAL_DONE,
    output logic       CAL_SAT,
    output logic       LP
);

  localparam logic [6:0] NOMINAL_CODE = 7'd48;
  localparam logic [4:0] START_LAST = 5'd27;
  localparam logic [4:0] STEP_LAST = 5'd11;
  localparam logic [4:0] CHARGE_FIRST = 5'd1;
  localparam logic [4:0] CHARGE_LAST = 5'd8;
  localparam logic [4:0] LATCH_PERIOD = 5'd10;
  localparam logic [2:0] LAST_STEP = 3'd7;
  localparam logic [5:0] LOW_POWER_FSEL_MAX = 6'd16;

  // Step 0 is the start, step k tries bit 7 - k
  logic [4:0] period;
  logic [2:0] step;
  logic       done;
  logic [6:0] result;

  logic [4:0] period_next;
  logic [2:0] step_next;
  logic       done_next;
  logic [6:0] result_next;
  logic       update;
  logic       finish;
  logic       reset_next;
  logic [6:0] trial;

  // Next state
  always_comb begin
    period_next = period + 5'd1;
    step_next = step;
    done_next = done;
    result_next = result;
    update = !done && step != 3'd0 && period == STEP_LAST;
    finish = update && step == LAST_STEP;

    if (done) begin
      period_next = period;
    end else if (step == 3'd0 && period == START_LAST) begin
      period_next = 5'd0;
      step_next = 3'd1;
    end else if (update) begin
      // CMP comes from the comparator's SR latch, which holds it since LATCH fell
      period_next = 5'd0;
      if (CMP) result_next = result | (7'b1000000 >> (step - 3'd1));
      if (finish) done_next = 1'b1;
      else step_next = step + 3'd1;
    end

    reset_next = done_next || step_next == 3'd0 || period_next == 5'd0;
  end

  assign trial = result | (7'b1000000 >> (step - 3'd1));

  // Sequencer and search registers
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      period <= 5'd0;
      step <= 3'd0;
      done <= 1'b0;
      result <= 7'd0;
    end else begin
      period <= period_next;
      step <= step_next;
      done <= done_next;
      result <= result_next;
    end
  end

  // Switch controls, decoded one period ahead
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      RESET <= 1'b1;
      CHARGE <= 1'b0;
      LATCH <= 1'b0;
    end else begin
      RESET <= reset_next;
      CHARGE <= !reset_next && period_next >= CHARGE_FIRST && period_next <= CHARGE_LAST;
      LATCH <= !reset_next && period_next == LATCH_PERIOD;
    end
  end

  // Replica code: the trial from the middle of the reset period, every bit closed from the
  // middle of the update period, after the comparator's SR latch holds the decision
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      REP <= 7'h7f;
    end else if (RESET) begin
      REP <= (done || step == 3'd0) ? 7'h7f : trial;
    end else if (period == STEP_LAST) begin
      REP <= 7'h7f;
    end
  end

  // Held filter code
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      CODE <= NOMINAL_CODE;
      CAL_DONE <= 1'b0;
      CAL_SAT <= 1'b0;
    end else if (finish) begin
      CODE <= result_next;
      CAL_DONE <= 1'b1;
      CAL_SAT <= result_next == 7'd0 || result_next == 7'h7f;
    end
  end

  // Low-power gate, decoded and not registered, because LP must follow FSEL and LOWP while
  // RST_N holds the flops in reset and after CAL_DONE, when the clock may be stopped
  assign LP = LOWP && FSEL <= LOW_POWER_FSEL_MAX;

endmodule
