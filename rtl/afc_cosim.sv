// d_cosim wrapper of afc_sar with one input and one output vector
//
// The d_cosim shim maps port position 0 to the most significant bit of each vector.
// d_cosim holds every output at 0 through the operating point, so the bits whose reset value
// is 1 are sent inverted here and inverted back (~) on the instance in afc_logic. The
// operating point then sees the reset state, and nothing moves at the first time step.
//
// | Bit       | Signal          | Sent as  |
// |-----------|-----------------|----------|
// | in[2]     | CLK             | true     |
// | in[1]     | RST_N           | true     |
// | in[0]     | CMP             | true     |
// | out[18]   | RESET           | inverted |
// | out[17]   | CHARGE          | true     |
// | out[16]   | LATCH           | true     |
// | out[15:9] | REP[6:0]        | inverted |
// | out[8:2]  | CODE[6:0]       | xor 48   |
// | out[1]    | CAL_DONE        | true     |
// | out[0]    | CAL_SAT         | true     |

module afc_cosim (
    input  logic [2:0]  inputs,
    output logic [18:0] outputs
);

  localparam logic [6:0] NOMINAL_CODE = 7'd48;

  logic       reset;
  logic       charge;
  logic       latch;
  logic [6:0] replica;
  logic [6:0] code;
  logic       cal_done;
  logic       cal_sat;

  afc_sar sar (
      .CLK(inputs[2]),
      .RST_N(inputs[1]),
      .CMP(inputs[0]),
      .RESET(reset),
      .CHARGE(charge),
      .LATCH(latch),
      .REP(replica),
      .CODE(code),
      .CAL_DONE(cal_done),
      .CAL_SAT(cal_sat)
  );

  assign outputs = {~reset, charge, latch, ~replica, code ^ NOMINAL_CODE, cal_done, cal_sat};

endmodule
