`timescale 1ns / 1ps

// afc_sar searching on the replica model, on the bench clock. calibrate() runs one search from
// a reset and returns at CAL_DONE.

module purcal_loop
  import purcal_params::*;
  import purcal_model::*;
(
    input  real        rc_scale,
    output logic [6:0] CODE,
    output logic       CAL_DONE,
    output logic       CAL_SAT
);

  localparam int TIMEOUT_PERIODS = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic       reset, charge, latch;
  logic [6:0] rep;
  real        replica;

  afc_sar search (
      .CLK(clk), .RST_N(rst_n), .CMP(cmp), .FSEL(6'd0), .LOWP(1'b0), .RESET(reset),
      .CHARGE(charge), .LATCH(latch), .REP(rep), .CODE(CODE), .CAL_DONE(CAL_DONE),
      .CAL_SAT(CAL_SAT), .LP()
  );

  afc_replica side (
      .RESET(reset), .CHARGE(charge), .LATCH(latch), .REP(rep), .rc_scale(rc_scale), .CMP(cmp),
      .replica(replica)
  );

  always #(CLOCK_PERIOD * 0.5e9) clk = ~clk;

  // RST_N moves on the falling edge, away from the rising one where the search acts
  task automatic calibrate();
    @(negedge clk) rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    fork
      wait (CAL_DONE);
      #(TIMEOUT_PERIODS * CLOCK_PERIOD * 1e9);
    join_any
    disable fork;
    if (!CAL_DONE) begin
      $display("error: CAL_DONE is low %0d periods after reset release at rc_scale %f",
               TIMEOUT_PERIODS, rc_scale);
      $finish;
    end
    #1;
  endtask

endmodule
