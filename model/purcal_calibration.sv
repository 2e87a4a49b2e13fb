`timescale 1ns / 1ps

// Calibration in the model: afc_sar searching on the replica model from reset release to
// CAL_DONE, then the filter's cutoff at the found code

module purcal_calibration;
  import purcal_params::*;
  import purcal_model::*;

  localparam int FSEL_2M2 = 44;
  localparam int FSEL_280K = 0;
  localparam int TIMEOUT_PERIODS = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [6:0] code;
  logic       cal_done, cal_sat;

  purcal_loop loop (
      .CLK(clk), .RST_N(rst_n), .rc_scale(1.0), .CODE(code), .CAL_DONE(cal_done),
      .CAL_SAT(cal_sat)
  );

  always #(CLOCK_PERIOD * 0.5e9) clk = ~clk;

  initial begin
    #(3 * CLOCK_PERIOD * 1e9) rst_n = 1'b1;
    fork
      wait (cal_done);
      #(TIMEOUT_PERIODS * CLOCK_PERIOD * 1e9);
    join_any
    if (!cal_done) begin
      $display("error: CAL_DONE is low %0d periods after reset release", TIMEOUT_PERIODS);
      $finish;
    end
    #1;
    $display("code = %0d", code);
    $display("predicted_code = %0d", predicted_code(1.0));
    $display("fc_2m2_hz = %.9e", cutoff_hz(FSEL_2M2, code, 1.0));
    $display("fc_280k_hz = %.9e", cutoff_hz(FSEL_280K, code, 1.0));
    $display("fc_err_2m2_pct = %.6f", cutoff_error_pct(FSEL_2M2, code, 1.0));
    $finish;
  end
endmodule
