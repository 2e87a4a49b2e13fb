`timescale 1ns / 1ps

// Calibration side in real numbers: the replica charged by the mirror's charge copy while
// CHARGE is high, discharged by RESET, and compared with SENSE when LATCH rises. CMP then holds
// until the next latch, as the comparator's SR latch does. The charge and leak times are taken
// from the control edges, so a clock that stops or runs off frequency moves the decision as it
// would on the chip.

module afc_replica
  import purcal_model::*;
(
    input  logic       RESET,
    input  logic       CHARGE,
    input  logic       LATCH,
    input  logic [6:0] REP,
    input  real        rc_scale,
    output logic       CMP,
    output real        replica
);

  realtime released;
  realtime charge_start;
  real     charge_time;

  initial begin
    CMP = 1'b0;
    replica = 0.0;
    charge_time = 0.0;
    released = 0;
    charge_start = 0;
  end

  always @(RESET) begin
    if (RESET) charge_time = 0.0;
    else released = $realtime;
  end

  always @(posedge CHARGE) charge_start = $realtime;

  always @(negedge CHARGE)
    if (!RESET) charge_time += ($realtime - charge_start) * 1.0e-9;

  always @(posedge LATCH) begin
    replica = replica_voltage(REP, rc_scale, charge_time, ($realtime - released) * 1.0e-9);
    CMP = replica > threshold_voltage();
  end

endmodule
