`timescale 1ns / 1ps

// Reset test of afc_sar: output bits still unknown after RST_N is asserted

module reset_case (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [5:0]  FSEL,
    input  logic        LOWP,
    output logic [19:0] outputs
);

  logic       CMP;
  logic       RESET;
  logic       CHARGE;
  logic       LATCH;
  logic [6:0] REP;
  logic [6:0] CODE;
  logic       CAL_DONE;
  logic       CAL_SAT;
  logic       LP;
  real        replica_node;

  afc_sar dut (.*);

  afc_replica replica (
      .RESET(RESET),
      .CHARGE(CHARGE),
      .LATCH(LATCH),
      .REP(REP),
      .rc_scale(1.0),
      .CMP(CMP),
      .replica(replica_node)
  );

  assign outputs = {RESET, CHARGE, LATCH, REP, CODE, CAL_DONE, CAL_SAT, LP};

endmodule

module logic_reset_tb;

  localparam realtime HALF_PERIOD = 35.525;
  localparam int CASES = 3;
  localparam int OUTPUTS = 20;

  // Every case starts from power-up with RST_N high, so its flops hold X until the reset.
  // FSEL 16 and LOWP high set LP.
  logic clock_running = 1'b0;
  logic RST_N = 1'b1;
  logic [5:0] FSEL = 6'd16;
  logic LOWP = 1'b1;
  logic [OUTPUTS-1:0] outputs[CASES];
  logic [OUTPUTS-1:0] unknown[CASES];
  logic [OUTPUTS-1:0] unknown_before[CASES];

  always #(HALF_PERIOD) clock_running = !clock_running;

  reset_case running (.CLK(clock_running), .RST_N(RST_N), .FSEL(FSEL), .LOWP(LOWP),
                      .outputs(outputs[0]));
  reset_case stopped_low (.CLK(1'b0), .RST_N(RST_N), .FSEL(FSEL), .LOWP(LOWP),
                          .outputs(outputs[1]));
  reset_case stopped_high (.CLK(1'b1), .RST_N(RST_N), .FSEL(FSEL), .LOWP(LOWP),
                           .outputs(outputs[2]));

  function automatic string case_name(input int index);
    case (index)
      0: return "clock running";
      1: return "clock stopped low";
      default: return "clock stopped high";
    endcase
  endfunction

  function automatic string output_name(input int position);
    case (position)
      19: return "RESET";
      18: return "CHARGE";
      17: return "LATCH";
      16, 15, 14, 13, 12, 11, 10: return $sformatf("REP[%0d]", position - 10);
      9, 8, 7, 6, 5, 4, 3: return $sformatf("CODE[%0d]", position - 3);
      2: return "CAL_DONE";
      1: return "CAL_SAT";
      default: return "LP";
    endcase
  endfunction

  function automatic logic [OUTPUTS-1:0] unknown_bits(input logic [OUTPUTS-1:0] value);
    for (int position = 0; position < OUTPUTS; position++)
      unknown_bits[position] = value[position] !== 1'b0 && value[position] !== 1'b1;
  endfunction

  task automatic sample();
    for (int index = 0; index < CASES; index++)
      unknown[index] |= unknown_bits(outputs[index]);
  endtask

  int total;
  string names;

  // Sample 1 ps after RST_N falls and again after four periods held low. The count before
  // the reset shows that the flops did start unknown.
  initial begin
    for (int index = 0; index < CASES; index++) unknown[index] = '0;
    #200;
    for (int index = 0; index < CASES; index++) unknown_before[index] = unknown_bits(outputs[index]);
    RST_N = 1'b0;
    #0.001;
    sample();
    #(8 * HALF_PERIOD);
    sample();

    total = 0;
    for (int index = 0; index < CASES; index++) begin
      names = "";
      for (int position = OUTPUTS - 1; position >= 0; position--)
        if (unknown[index][position]) begin
          names = {names, " ", output_name(position)};
          total++;
        end
      if (names == "") names = " none";
      $display("%s, %0d of %0d unknown before reset, unknown after reset:%s", case_name(index),
               $countones(unknown_before[index]), OUTPUTS, names);
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
