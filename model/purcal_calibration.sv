`timescale 1ns / 1ps

// Calibration in the model: one search on the replica model, then the filter's cutoff at the
// code found, in full power and at FSEL 16 in low power

module purcal_calibration;
  import purcal_params::*;
  import purcal_model::*;

  localparam int FSEL_2M2 = 44;
  localparam int FSEL_280K = 0;
  localparam int FSEL_LP = 16;

  logic [6:0] code;
  logic       cal_done, cal_sat;

  purcal_loop loop (.rc_scale(1.0), .CODE(code), .CAL_DONE(cal_done), .CAL_SAT(cal_sat));

  initial begin
    loop.calibrate();
    $display("code = %0d", code);
    $display("predicted_code = %0d", predicted_code(1.0));
    $display("fc_2m2_hz = %.9e", cutoff_hz(FSEL_2M2, code, 1.0));
    $display("fc_280k_hz = %.9e", cutoff_hz(FSEL_280K, code, 1.0));
    $display("fc_err_2m2_pct = %.6f", cutoff_error_pct(FSEL_2M2, code, 1.0));
    $display("fc_lp_hz = %.9e", cutoff_hz(FSEL_LP, code, 1.0, 1'b1));
    $display("fc_err_lp_pct = %.6f", cutoff_error_pct(FSEL_LP, code, 1.0, 1'b1));
    $finish;
  end
endmodule
