// d_cosim wrapper of afc_sar with one input and one output vector
//
// The d_cosim shim maps port position 0 to the most significant bit of each vector.
// d_cosim holds every output at 0 through the operating point, so the bits whose reset value
// is 1 are sent inverted here and inverted back (~) on the instance in afc_logic. The
// operating point then sees the reset state, and nothing moves at the first time step.
// LP follows the inputs and has no reset value, so it is sent true and reads 0 there.
//
// | Bit        | Signal          | Sent as  |
// |------------|-----------------|----------|
// | in[9]      | CLK             | true     |
// | in[8]      | RST_N           | true     |
// | in[7]      | CMP             | true     |
// | in[6:1]    | FSEL[5:0]       | true     |
// | in[0]      | LOWP            | true     |
// | out[19]    | RESET           | inverted |
// | out[18]    | CHARGE          | true     |
// | out[17]    | LATCH           | true     |
// | out[16:10] | REP[6:0]        | inverted |
// | out[9:3]   | CODE[6:0]       | xor 48   |
// | out[2]     | CAL_DONE        | true     |
// | out[1]     | CAL_SAT         | true     |
// | out[0]     | LP              | true     |

module afc_cosim (
    input  logic [9:0]  inputs,
    output logic [19:0] outputs
);

  localparam logic [6:0] NOMINAL_CODE = 7'd48;

  logic       reset;
  logic       charge;
  logic       latch;
  logic [6:0] replica;
  logic [6:0] code;
  logic       cal_done;
  logic       cal_sat;
  logic       low_power;

  afc_sar sar (
      .CLK(inputs[9]),
      .RST_N(inputs[8]),
      .CMP(inputs[7]),
      .FSEL(inputs[6:1]),
      .LOWP(inputs[0]),
      .RESET(reset),
      .CHARGE(charge),
      .LATCH(latch),
      .REP(replica),
      .CODE(code),
      .CAL_DONE(cal_done),
      .CAL_SAT(cal_sat),
      .LP(low_power)
  );

  assign outputs = {~reset, charge, latch, ~replica, code ^ NOMINAL_CODE, cal_done, cal_sat,
                    low_power};

endmodule
