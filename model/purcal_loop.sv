`timescale 1ns / 1ps

// afc_sar searching on the replica model, as on the chip

module purcal_loop
  import purcal_model::*;
(
    input  logic       CLK,
    input  logic       RST_N,
    input  real        rc_scale,
    output logic [6:0] CODE,
    output logic       CAL_DONE,
    output logic       CAL_SAT
);

  logic       cmp;
  logic       reset, charge, latch;
  logic [6:0] rep;
  real        replica;

  afc_sar search (
      .CLK(CLK), .RST_N(RST_N), .CMP(cmp), .RESET(reset), .CHARGE(charge), .LATCH(latch),
      .REP(rep), .CODE(CODE), .CAL_DONE(CAL_DONE), .CAL_SAT(CAL_SAT)
  );

  afc_replica side (
      .RESET(reset), .CHARGE(charge), .LATCH(latch), .REP(rep), .rc_scale(rc_scale), .CMP(cmp),
      .replica(replica)
  );

endmodule
