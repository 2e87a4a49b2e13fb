`timescale 1ns / 1ps

// Model sweep at one corner's parameters: the cutoff of every FSEL code at the code found, in
// full power and, for FSEL 0 to 16, in low power, and the RC product in steps of 0.1 LSB with a
// fresh search at each step. purcal/sweep.py reads the
// printed lines. +held_code=N holds that code for the uncalibrated figure (default: the code
// found here).

module purcal_sweep;
  import purcal_params::*;
  import purcal_model::*;

  localparam int FSEL_2M2 = 44;
  localparam int FSEL_LP_MAX = 16;
  localparam real SPREAD_LOW = 0.45;
  localparam real SPREAD_HIGH = 1.75;
  localparam real STEP_LSB = 0.1;

  logic [6:0] code;
  logic       cal_done, cal_sat;
  real        rc_scale = 1.0;

  purcal_loop loop (.rc_scale(rc_scale), .CODE(code), .CAL_DONE(cal_done), .CAL_SAT(cal_sat));

  int   held_code;
  int   found;
  real  half_unit, crossing;

  initial begin
    half_unit = 0.5 * filter_bit(0);

    rc_scale = 1.0;
    loop.calibrate();
    found = code;
    if (!$value$plusargs("held_code=%d", held_code)) held_code = found;
    $display("calibrated_code %0d", found);
    for (int fsel = 0; fsel < 64; fsel++)
      $display("fsel %0d %.6e %.6e %.5f", fsel, programmed_cutoff_hz(fsel),
               cutoff_hz(fsel, found, rc_scale), cutoff_error_pct(fsel, found, rc_scale));
    for (int fsel = 0; fsel <= FSEL_LP_MAX; fsel++)
      $display("lp_fsel %0d %.6e %.6e %.5f", fsel, programmed_cutoff_hz(fsel),
               cutoff_hz(fsel, found, rc_scale, 1'b1), cutoff_error_pct(fsel, found, rc_scale, 1'b1));
    $display("uncalibrated %0d %.5f", held_code, cutoff_error_pct(FSEL_2M2, held_code, 1.0));

    rc_scale = SPREAD_LOW;
    while (rc_scale <= SPREAD_HIGH) begin
      loop.calibrate();
      crossing = crossing_code(code, rc_scale);
      $display("spread %.6f %0d %0d %.4f %.4f %.4f %.5f %.5f", rc_scale, code, cal_sat, crossing,
               code + 0.5 - crossing, code - crossing, cutoff_error_pct(FSEL_2M2, code, rc_scale),
               100.0 * (trimmed_cutoff_hz(FSEL_2M2, code, rc_scale, TRIM - half_unit, 1'b0)
                        / programmed_cutoff_hz(FSEL_2M2) - 1.0));
      rc_scale *= 1.0 + STEP_LSB * replica_bit(0) / replica_capacitance(code, 1.0);
    end
    $display("sweep done");
    $finish;
  end
endmodule
