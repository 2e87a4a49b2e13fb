// Design values of doc/design.rst in the model's parameter package, for the logic testbench.
// The model bench writes the same package from block simulations at each corner.

package purcal_params;
  // search clock, 14.074 MHz
  localparam real CLOCK_PERIOD = 71.05e-9;

  // replica branch and mirror
  localparam real BRANCH_VOLTAGE = 0.40;
  localparam real BRANCH_RESISTANCE = 35.53e3;
  localparam real SENSE_RESISTANCE = 35.53e3;
  localparam real CHARGE_RATIO = 1.0;
  localparam real SENSE_RATIO = 1.0;
  localparam real COMPARATOR_OFFSET = 0.0;

  // replica: fixed plate 10.34 pF and the node's own 1.60 pF, units of 90.2 fF
  localparam real REPLICA_FIXED = 11.94e-12;
  localparam real REPLICA_LEAK_FIXED = 0.0;

  function automatic real replica_bit(input int bit_index);
    return 90.2e-15 * (1 << bit_index);
  endfunction

  function automatic real replica_leak_bit(input int bit_index);
    return 0.0;
  endfunction

  // filter capbank and trim
  localparam real FILTER_FIXED = 10.34e-12;
  localparam real FILTER_FIXED_RESISTANCE = 1.0;
  localparam real TRIM = 1.465e-12;

  function automatic real filter_bit(input int bit_index);
    return 90.2e-15 * (1 << bit_index);
  endfunction

  function automatic real filter_bit_resistance(input int bit_index);
    return 3.0e3 / (1 << bit_index);
  endfunction

  // rarrays: R0 = 35.53 kOhm with binary branches of G0 x 12/77 x 2^k, damping at R0 x Q
  function automatic real rarray_fixed(input int position);
    case (position)
      1: return 1.0 / (35.53e3 * 1.307);
      2: return 1.0 / (35.53e3 * 0.541);
      default: return 1.0 / 35.53e3;
    endcase
  endfunction

  function automatic real rarray_bit(input int position, input int bit_index);
    return rarray_fixed(position) * 12.0 / 77.0 * (1 << bit_index);
  endfunction

  // integrator in full power: phase lead, OTA and summing node
  localparam real LEAD_RESISTANCE = 58.0;
  localparam real OTA_DC_GAIN = 1.0e3;
  localparam real OTA_POLE1_HZ = 100.0e3;
  localparam real OTA_POLE2_HZ = 300.0e6;
  localparam real SUMMING_CAPACITANCE = 1.0e-12;

  // integrator in low power: 185 Ohm lead, gm1 a third and gm2 0.4 of full power's
  localparam real LEAD_RESISTANCE_LP = 185.0;
  localparam real OTA_DC_GAIN_LP = 1.0e3;
  localparam real OTA_POLE1_HZ_LP = 31.0e3;
  localparam real OTA_POLE2_HZ_LP = 120.0e6;
  localparam real SUMMING_CAPACITANCE_LP = 1.0e-12;
endpackage
