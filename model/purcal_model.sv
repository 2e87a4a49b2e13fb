// Real-number model of purcal: the replica charge that the search compares, and the filter's
// cutoff from the integrator equations with the OTA's measured A(s) in full power or low power
// (LP high, a quarter of the OTA current and the longer phase lead). Every number comes from
// the package purcal_params, which the model bench writes from block simulations at one corner
// (purcal/model_bench.py), so the same equations serve every corner and the RC spread sweep.
// Names follow doc/design.rst.

package purcal_model;
  import purcal_params::*;

  localparam int CODE_BITS = 7;
  localparam int CODE_MAX = 127;
  localparam int FSEL_BITS = 6;
  localparam int CHARGE_PERIODS = 8;
  localparam int LEAK_PERIODS = 9;          // reset release to latch
  localparam real PI = 3.14159265358979;
  localparam real BASE_CUTOFF_HZ = 280.0e3;
  localparam real HALF_POWER = 0.70710678118655;

  // Rarray positions of the Tow-Thomas sections
  localparam int UNITY = 0;
  localparam int DAMPING_HIGH_Q = 1;
  localparam int DAMPING_LOW_Q = 2;

  function automatic real programmed_cutoff_hz(input int fsel);
    return BASE_CUTOFF_HZ * (1.0 + 12.0 * fsel / 77.0);
  endfunction

  // Replica branch and the two mirror copies

  function automatic real reference_current();
    return BRANCH_VOLTAGE / BRANCH_RESISTANCE;
  endfunction

  function automatic real charge_current();
    return CHARGE_RATIO * reference_current();
  endfunction

  function automatic real sense_voltage();
    return SENSE_RATIO * reference_current() * SENSE_RESISTANCE;
  endfunction

  // Replica capacitance of a trial code: fixed plate and node, plus the bits that are on.
  // rc_scale is the RC product against the parameters' corner, applied to every capacitor.
  function automatic real replica_capacitance(input int code, input real rc_scale);
    real total;
    total = REPLICA_FIXED;
    for (int bit_index = 0; bit_index < CODE_BITS; bit_index++)
      if (code[bit_index]) total += replica_bit(bit_index);
    return total * rc_scale;
  endfunction

  function automatic real replica_leak(input int code);
    real total;
    total = REPLICA_LEAK_FIXED;
    for (int bit_index = 0; bit_index < CODE_BITS; bit_index++)
      if (code[bit_index]) total += replica_leak_bit(bit_index);
    return total;
  endfunction

  // Replica voltage at the latch: the charge copy for eight periods, less what the node leaks
  // from the end of the reset to the latch
  function automatic real replica_voltage(input int code, input real rc_scale,
                                          input real charge_time, input real leak_time);
    return (charge_current() * charge_time - replica_leak(code) * leak_time)
           / replica_capacitance(code, rc_scale);
  endfunction

  function automatic real threshold_voltage();
    return sense_voltage() + COMPARATOR_OFFSET;
  endfunction

  function automatic logic keeps_bit(input int code, input real rc_scale);
    real charge_time;
    charge_time = CHARGE_PERIODS * CLOCK_PERIOD;
    return replica_voltage(code, rc_scale, charge_time, LEAK_PERIODS * CLOCK_PERIOD)
           > threshold_voltage();
  endfunction

  // Code that the binary search reaches on these equations, MSB first
  function automatic int predicted_code(input real rc_scale);
    int result;
    result = 0;
    for (int bit_index = CODE_BITS - 1; bit_index >= 0; bit_index--)
      if (keeps_bit(result | (1 << bit_index), rc_scale)) result |= 1 << bit_index;
    return result;
  endfunction

  // Replica capacitance at which the replica ends the charge exactly on the threshold, with the
  // leakage of the code found
  function automatic real crossing_capacitance(input int code);
    return (charge_current() * CHARGE_PERIODS * CLOCK_PERIOD
            - replica_leak(code) * LEAK_PERIODS * CLOCK_PERIOD) / threshold_voltage();
  endfunction

  // Continuous code of that crossing: the code found plus the fraction of its next unit step.
  // The search keeps a bit while the replica stays above the threshold, so it ends on the
  // largest code below the crossing, and the trim's half unit makes that a rounding.
  function automatic real crossing_code(input int code, input real rc_scale);
    real here, step;
    here = replica_capacitance(code, rc_scale);
    if (code < CODE_MAX) step = replica_capacitance(code + 1, rc_scale) - here;
    else step = replica_bit(0) * rc_scale;
    return code + (crossing_capacitance(code) - here) / step;
  endfunction

  // Complex arithmetic. A complex value is the bit patterns of its real and imaginary parts,
  // because Icarus has no unpacked structs and its functions take inputs only.

  typedef logic [127:0] complex_t;

  function automatic complex_t complex(input real re, input real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  function automatic real re(input complex_t value);
    return $bitstoreal(value[127:64]);
  endfunction

  function automatic real im(input complex_t value);
    return $bitstoreal(value[63:0]);
  endfunction

  function automatic complex_t add(input complex_t a, input complex_t b);
    return complex(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic complex_t multiply(input complex_t a, input complex_t b);
    return complex(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic complex_t inverse(input complex_t a);
    real magnitude_squared;
    magnitude_squared = re(a) * re(a) + im(a) * im(a);
    return complex(re(a) / magnitude_squared, -im(a) / magnitude_squared);
  endfunction

  function automatic real magnitude(input complex_t a);
    return $sqrt(re(a) * re(a) + im(a) * im(a));
  endfunction

  // Admittance of a resistor in series with a capacitor
  function automatic complex_t series_rc(input real resistance, input real capacitance, input real omega);
    return inverse(complex(resistance, -1.0 / (omega * capacitance)));
  endfunction

  // Filter elements

  function automatic real rarray_conductance(input int position, input int fsel);
    real total;
    total = rarray_fixed(position);
    for (int bit_index = 0; bit_index < FSEL_BITS; bit_index++)
      if (fsel[bit_index]) total += rarray_bit(position, bit_index);
    return total;
  endfunction

  // Elements that LP switches: the phase lead (its bypass branch opens), the OTA's A(s) and the
  // summing node's capacitance

  function automatic real lead_resistance(input logic low_power);
    return low_power ? LEAD_RESISTANCE_LP : LEAD_RESISTANCE;
  endfunction

  function automatic real summing_capacitance(input logic low_power);
    return low_power ? SUMMING_CAPACITANCE_LP : SUMMING_CAPACITANCE;
  endfunction

  // 1/A(s) of the OTA in its integrator: A0 over two poles
  function automatic complex_t inverse_gain(input real freq, input logic low_power);
    real dc_gain, pole1, pole2;
    dc_gain = low_power ? OTA_DC_GAIN_LP : OTA_DC_GAIN;
    pole1 = low_power ? OTA_POLE1_HZ_LP : OTA_POLE1_HZ;
    pole2 = low_power ? OTA_POLE2_HZ_LP : OTA_POLE2_HZ;
    return multiply(complex(1.0 / dc_gain, freq / (pole1 * dc_gain)), complex(1.0, freq / pole2));
  endfunction

  // Feedback admittance Yf: the capbank and the trim in series with the phase lead. Each capbank
  // branch is a capacitor with its switch's resistance, as read at 1 MHz. The trim is an
  // argument so that the sweep can take the half unit out of it (truncation against rounding).
  function automatic complex_t feedback_admittance(input int code, input real rc_scale, input real omega,
                                                   input real trim, input logic low_power);
    complex_t bank;
    bank = series_rc(FILTER_FIXED_RESISTANCE, FILTER_FIXED * rc_scale, omega);
    for (int bit_index = 0; bit_index < CODE_BITS; bit_index++)
      if (code[bit_index])
        bank = add(bank, series_rc(filter_bit_resistance(bit_index), filter_bit(bit_index) * rc_scale, omega));
    bank = add(bank, complex(0.0, omega * trim * rc_scale));
    return inverse(add(inverse(bank), complex(lead_resistance(low_power), 0.0)));
  endfunction

  // Tow-Thomas section. With a = 1/A, the summing-node equations of the lossy and the second
  // integrator are
  //   Vo1 (a (2G + Gq + Yf + Ys) + Gq + Yf) - G Vo2 = -G Vin
  //   G Vo1 + Vo2 (a (G + Yf + Ys) + Yf) = 0
  // so H = G^2 / (P S + G^2), P and S the two brackets.
  function automatic complex_t biquad_response(input int damping, input int fsel, input int code,
                                               input real rc_scale, input real freq, input real trim,
                                               input logic low_power);
    real omega, g, gq;
    complex_t feedback, a, summing, p, s;
    omega = 2.0 * PI * freq;
    g = rarray_conductance(UNITY, fsel);
    gq = rarray_conductance(damping, fsel);
    feedback = feedback_admittance(code, rc_scale, omega, trim, low_power);
    a = inverse_gain(freq, low_power);
    summing = complex(0.0, omega * summing_capacitance(low_power));

    p = add(multiply(a, add(add(feedback, summing), complex(2.0 * g + gq, 0.0))),
            add(feedback, complex(gq, 0.0)));
    s = add(multiply(a, add(add(feedback, summing), complex(g, 0.0))), feedback);
    return multiply(complex(g * g, 0.0), inverse(add(multiply(p, s), complex(g * g, 0.0))));
  endfunction

  // High-Q section first, as in the filter
  function automatic real filter_gain(input int fsel, input int code, input real rc_scale, input real freq,
                                      input real trim, input logic low_power);
    return magnitude(multiply(biquad_response(DAMPING_HIGH_Q, fsel, code, rc_scale, freq, trim, low_power),
                              biquad_response(DAMPING_LOW_Q, fsel, code, rc_scale, freq, trim, low_power)));
  endfunction

  // Half-power frequency against the gain two decades below the programmed cutoff, by
  // bisection in log frequency between a quarter and four times the programmed cutoff (40
  // halvings leave 3e-12 of the cutoff)
  function automatic real trimmed_cutoff_hz(input int fsel, input int code, input real rc_scale,
                                            input real trim, input logic low_power);
    real target, low, high, middle;
    target = HALF_POWER * filter_gain(fsel, code, rc_scale, programmed_cutoff_hz(fsel) / 100.0, trim,
                                      low_power);
    low = programmed_cutoff_hz(fsel) / 4.0;
    high = programmed_cutoff_hz(fsel) * 4.0;
    for (int step = 0; step < 40; step++) begin
      middle = $sqrt(low * high);
      if (filter_gain(fsel, code, rc_scale, middle, trim, low_power) > target) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  // low_power is the LP net of the integrators, which the logic raises for LOWP at FSEL 16 or below
  function automatic real cutoff_hz(input int fsel, input int code, input real rc_scale,
                                    input logic low_power = 1'b0);
    return trimmed_cutoff_hz(fsel, code, rc_scale, TRIM, low_power);
  endfunction

  function automatic real cutoff_error_pct(input int fsel, input int code, input real rc_scale,
                                           input logic low_power = 1'b0);
    return 100.0 * (cutoff_hz(fsel, code, rc_scale, low_power) / programmed_cutoff_hz(fsel) - 1.0);
  endfunction

endpackage
