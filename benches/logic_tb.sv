`timescale 1ns / 1ps

// Self-checking testbench of afc_sar around the real-number replica, against purcal_model

module logic_tb;
  import purcal_params::CLOCK_PERIOD;
  import purcal_model::*;

  localparam realtime HALF_PERIOD = 35.525;
  localparam realtime PERIOD = 2 * HALF_PERIOD;
  localparam int DONE_PERIOD = 112;
  localparam int WATCHDOG_PERIODS = 300;
  localparam logic [6:0] NOMINAL_CODE = 7'd48;
  localparam int SWEEP_POINTS = 64;
  localparam real SWEEP_LOW = 0.55;
  localparam real SWEEP_HIGH = 1.6;
  localparam real CUTOFF_LIMIT_PCT = 4.0;
  localparam int LOW_POWER_FSEL_MAX = 16;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       CMP;
  logic [5:0] FSEL = 6'd44;
  logic       LOWP = 1'b0;
  logic       RESET;
  logic       CHARGE;
  logic       LATCH;
  logic [6:0] REP;
  logic [6:0] CODE;
  logic       CAL_DONE;
  logic       CAL_SAT;
  logic       LP;
  real        rc_scale = 1.0;
  real        replica_node;

  afc_sar dut (.*);

  afc_replica replica (
      .RESET(RESET),
      .CHARGE(CHARGE),
      .LATCH(LATCH),
      .REP(REP),
      .rc_scale(rc_scale),
      .CMP(CMP),
      .replica(replica_node)
  );

  // Clock, held at its level while clock_stopped is set
  logic    clock_stopped = 1'b0;
  realtime clock_delay = 0;
  realtime scheduled;

  always begin
    #(HALF_PERIOD);
    scheduled = $realtime;
    wait (!clock_stopped);
    clock_delay += $realtime - scheduled;
    CLK = !CLK;
  end

  // Rising edges from the release of RST_N, and the edge at which CAL_DONE rose. An edge at
  // the release time itself counts, whichever order the simulator runs the two in.
  realtime released_at = 0;
  int      edges = 0;
  int      done_edge = -1;

  always @(posedge CLK) if ($realtime >= released_at) edges++;

  always @(posedge CAL_DONE) done_edge = edges;

  // Check bookkeeping
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic bit outputs_at_reset();
    return RESET === 1'b1 && CHARGE === 1'b0 && LATCH === 1'b0 && REP === 7'h7f
           && CODE === NOMINAL_CODE && CAL_DONE === 1'b0 && CAL_SAT === 1'b0;
  endfunction

  function automatic string outputs_text();
    return $sformatf("RESET %b CHARGE %b LATCH %b REP %0d CODE %0d CAL_DONE %b CAL_SAT %b LP %b",
                     RESET, CHARGE, LATCH, REP, CODE, CAL_DONE, CAL_SAT, LP);
  endfunction

  // Every output but LP, to show that FSEL and LOWP reach nothing else
  function automatic logic [18:0] search_outputs();
    return {RESET, CHARGE, LATCH, REP, CODE, CAL_DONE, CAL_SAT};
  endfunction

  // Code that the search reaches when one bit's charge and leak times are longer than the
  // model's eight and nine periods
  function automatic int stretched_code(input real rc, input int stretched_bit,
                                        input real extra_charge, input real extra_leak);
    int  result;
    real charge_time;
    real leak_time;
    result = 0;
    for (int bit_index = CODE_BITS - 1; bit_index >= 0; bit_index--) begin
      charge_time = CHARGE_PERIODS * CLOCK_PERIOD;
      leak_time = LEAK_PERIODS * CLOCK_PERIOD;
      if (bit_index == stretched_bit) begin
        charge_time += extra_charge;
        leak_time += extra_leak;
      end
      if (replica_voltage(result | (1 << bit_index), rc, charge_time, leak_time)
          > threshold_voltage())
        result |= 1 << bit_index;
    end
    return result;
  endfunction

  // Reset for three periods, then release RST_N at offset from the following rising edge
  task automatic restart(input real rc, input realtime offset);
    realtime release_time;
    RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    rc_scale = rc;
    check(outputs_at_reset(), $sformatf("reset held, rc_scale %0.3f: %s", rc, outputs_text()));
    release_time = $realtime + 2 * PERIOD + offset;
    released_at = release_time;
    edges = 0;
    done_edge = -1;
    #(release_time - $realtime);
    RST_N = 1'b1;
  endtask

  task automatic wait_done();
    wait (CAL_DONE === 1'b1 || edges >= WATCHDOG_PERIODS);
    #1;
  endtask

  // Code, CAL_SAT and CAL_DONE's edge after a search, against the model
  task automatic check_result(input string name, input int expected, input int first_done,
                              input int last_done);
    check(CAL_DONE === 1'b1, $sformatf("%s: CAL_DONE still low after %0d periods", name,
                                       WATCHDOG_PERIODS));
    if (CAL_DONE === 1'b1) begin
      check(CODE === expected, $sformatf("%s: CODE %0d, model %0d", name, CODE, expected));
      check(CAL_SAT === (expected == 0 || expected == CODE_MAX),
            $sformatf("%s: CAL_SAT %b at code %0d", name, CAL_SAT, expected));
      check(done_edge >= first_done && done_edge <= last_done,
            $sformatf("%s: CAL_DONE rose at edge %0d, expected %0d to %0d", name, done_edge,
                      first_done, last_done));
    end
  endtask

  task automatic search(input string name, input real rc, input realtime offset,
                        input int first_done, input int last_done);
    restart(rc, offset);
    wait_done();
    check_result(name, predicted_code(rc), first_done, last_done);
  endtask

  // RC sweep across and beyond the capbank's range
  task automatic sweep();
    real rc;
    int  saturated_low;
    int  saturated_high;
    saturated_low = 0;
    saturated_high = 0;
    for (int point = 0; point < SWEEP_POINTS; point++) begin
      rc = SWEEP_LOW + point * (SWEEP_HIGH - SWEEP_LOW) / (SWEEP_POINTS - 1);
      search($sformatf("sweep rc_scale %0.4f", rc), rc, HALF_PERIOD / 2, DONE_PERIOD,
             DONE_PERIOD);
      if (CODE === 7'd0) saturated_high++;
      if (CODE === 7'd127) saturated_low++;
    end
    check(saturated_low > 0 && saturated_high > 0,
          $sformatf("sweep: %0d points at code 127 and %0d at code 0, both rails expected",
                    saturated_low, saturated_high));
    $display("sweep: %0d RC spreads from %0.2f to %0.2f, %0d at code 127, %0d at code 0",
             SWEEP_POINTS, SWEEP_LOW, SWEEP_HIGH, saturated_low, saturated_high);
  endtask

  // Reset asserted offset after rising edge at_edge of a search at rc_first, then a fresh
  // search at rc_second
  task automatic reset_midway(input int at_edge, input realtime offset, input real rc_first,
                              input real rc_second);
    string name;
    name = $sformatf("reset after edge %0d", at_edge);
    restart(rc_first, HALF_PERIOD / 2);
    wait (edges == at_edge);
    #(offset);
    RST_N = 1'b0;
    #0.001;
    check(outputs_at_reset(), $sformatf("%s: outputs 1 ps after RST_N fell, %s", name,
                                        outputs_text()));
    repeat (2) @(posedge CLK);
    #1;
    check(outputs_at_reset(), $sformatf("%s: outputs with RST_N held low, %s", name,
                                        outputs_text()));
    search({name, ", fresh search"}, rc_second, HALF_PERIOD / 2, DONE_PERIOD, DONE_PERIOD);
  endtask

  // Clock held offset after rising edge at_edge for hold ns. The stretch is what the clock
  // lost, and the replica sees it on the bit under test only if the clock stopped in CHARGE.
  task automatic stop_clock(input string where, input int at_edge, input realtime offset,
                            input realtime hold, input real rc, input int stretched_bit,
                            input bit in_charge);
    string name;
    int    expected;
    real   stretch;
    name = $sformatf("clock stopped %0.1f ns after edge %0d for %0.0f ns, %s", offset,
                     at_edge, hold, where);
    restart(rc, HALF_PERIOD / 2);
    wait (edges == at_edge);
    #(offset);
    check(CHARGE === in_charge, $sformatf("%s: CHARGE %b when the clock stopped", name,
                                          CHARGE));
    clock_delay = 0;
    clock_stopped = 1'b1;
    #(hold);
    clock_stopped = 1'b0;
    wait_done();
    stretch = clock_delay * 1.0e-9;
    if (in_charge) expected = stretched_code(rc, stretched_bit, stretch, stretch);
    else expected = predicted_code(rc);
    check_result(name, expected, DONE_PERIOD, DONE_PERIOD);
    $display("%s: code %0d, model %0d, without the stop %0d", name, CODE, expected,
             predicted_code(rc));
  endtask

  // FSEL moved after CAL_DONE: the code holds and sets both cutoffs within the limit
  task automatic change_fsel(input real rc, input int fsel_old, input int fsel_new);
    string name;
    logic [6:0] held_code;
    bit  held;
    real error_old;
    real error_new;
    name = $sformatf("FSEL %0d to %0d at rc_scale %0.2f", fsel_old, fsel_new, rc);
    FSEL = fsel_old;
    search({name, ", calibration"}, rc, HALF_PERIOD / 2, DONE_PERIOD, DONE_PERIOD);
    held_code = CODE;
    repeat (5) @(posedge CLK);
    FSEL = fsel_new;
    held = 1'b1;
    repeat (40) begin
      @(posedge CLK);
      #1;
      held &= CODE === held_code && CAL_DONE === 1'b1;
    end
    check(held, $sformatf("%s: CODE %0d and CAL_DONE %b at the end, held %0d", name, CODE,
                          CAL_DONE, held_code));
    error_old = cutoff_error_pct(fsel_old, held_code, rc);
    error_new = cutoff_error_pct(fsel_new, held_code, rc);
    check(error_old >= -CUTOFF_LIMIT_PCT && error_old <= CUTOFF_LIMIT_PCT,
          $sformatf("%s: cutoff error %0.3f %% at FSEL %0d, code %0d", name, error_old,
                    fsel_old, held_code));
    check(error_new >= -CUTOFF_LIMIT_PCT && error_new <= CUTOFF_LIMIT_PCT,
          $sformatf("%s: cutoff error %0.3f %% at FSEL %0d, code %0d", name, error_new,
                    fsel_new, held_code));
    $display("%s: code %0d, cutoff error %0.3f %% before and %0.3f %% after", name,
             held_code, error_old, error_new);
  endtask

  // LP must be LOWP while FSEL is at most 16 and low above, at once, and nothing else may move
  task automatic set_low_power(input string name, input int fsel, input bit lowp);
    logic [18:0] unchanged;
    bit          expected;
    unchanged = search_outputs();
    FSEL = fsel;
    LOWP = lowp;
    #0.5;
    expected = lowp && fsel <= LOW_POWER_FSEL_MAX;
    check(LP === expected, $sformatf("%s: LP %b at FSEL %0d and LOWP %b", name, LP, fsel, lowp));
    check(search_outputs() === unchanged,
          $sformatf("%s: FSEL %0d and LOWP %b moved another output, %s", name, fsel, lowp,
                    outputs_text()));
  endtask

  // Every FSEL code with LOWP low and high, 2 ns apart
  task automatic sweep_low_power(input string name);
    for (int lowp = 0; lowp <= 1; lowp++)
      for (int fsel = 0; fsel < 64; fsel++) begin
        set_low_power(name, fsel, lowp[0]);
        #1.5;
      end
  endtask

  task automatic low_power_in_reset();
    RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    check(outputs_at_reset(), $sformatf("low power in reset: %s", outputs_text()));
    sweep_low_power("RST_N low, clock running");
    clock_stopped = 1'b1;
    sweep_low_power("RST_N low, clock stopped");
    clock_stopped = 1'b0;
    check(outputs_at_reset(), $sformatf("low power in reset, at the end: %s", outputs_text()));
    $display("RST_N low: LP at every FSEL code with LOWP low and high, clock running and stopped");
  endtask

  // FSEL and LOWP moved across the mode boundary 10 ns after 16 rising edges of a search,
  // which must still find the model's code
  task automatic low_power_during_search(input real rc);
    string name;
    int    codes[16] = '{16, 17, 0, 63, 16, 15, 32, 33, 1, 48, 31, 12, 17, 44, 16, 20};
    bit    modes[16] = '{1, 1, 1, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 1, 1, 1};
    name = $sformatf("FSEL and LOWP moved during a search at rc_scale %0.2f", rc);
    FSEL = 6'd44;
    LOWP = 1'b0;
    restart(rc, HALF_PERIOD / 2);
    for (int index = 0; index < 16; index++) begin
      wait (edges == 3 + 7 * index);
      #10;
      set_low_power($sformatf("%s, edge %0d", name, edges), codes[index], modes[index]);
    end
    wait_done();
    check_result(name, predicted_code(rc), DONE_PERIOD, DONE_PERIOD);
    $display("%s: code %0d, model %0d", name, CODE, predicted_code(rc));
  endtask

  // After CAL_DONE, with the clock running and stopped: CODE and CAL_DONE hold
  task automatic low_power_after_search(input real rc);
    string name;
    name = $sformatf("after CAL_DONE at rc_scale %0.2f", rc);
    FSEL = 6'd44;
    LOWP = 1'b0;
    search({name, ", calibration"}, rc, HALF_PERIOD / 2, DONE_PERIOD, DONE_PERIOD);
    repeat (2) @(posedge CLK);
    #10;
    sweep_low_power({name, ", clock running"});
    clock_stopped = 1'b1;
    sweep_low_power({name, ", clock stopped"});
    clock_stopped = 1'b0;
    check(CAL_DONE === 1'b1 && CODE === predicted_code(rc),
          $sformatf("%s: CODE %0d and CAL_DONE %b at the end, model %0d", name, CODE, CAL_DONE,
                    predicted_code(rc)));
    $display("%s: code %0d held through every FSEL code with LOWP low and high", name, CODE);
  endtask

  // RST_N released offset from a rising edge
  task automatic release_near_edge(input realtime offset, input real rc);
    search($sformatf("RST_N released %0.3f ns from a rising edge, rc_scale %0.2f", offset, rc),
           rc, offset, DONE_PERIOD, DONE_PERIOD + 1);
    $display("RST_N released %0.3f ns from a rising edge: code %0d, CAL_DONE at edge %0d",
             offset, CODE, done_edge);
  endtask

  initial begin
    low_power_in_reset();
    sweep();

    // reset in the start, in a charge, at a latch, in the last update, after CAL_DONE
    reset_midway(10, 20.0, 1.0, 0.8);
    reset_midway(28 + 2 * 12 + 4, 20.0, 0.8, 1.2);
    reset_midway(28 + 4 * 12 + 10, 5.0, 1.2, 1.0);
    reset_midway(28 + 6 * 12 + 11, 60.0, 0.75, 1.25);
    reset_midway(DONE_PERIOD + 3, 10.0, 1.0, 0.7);

    // Stops outside CHARGE: the start, the update of the bit 3 step, the reset period of the
    // bit 5 step. In CHARGE: the MSB and the LSB charge, where the model keeps the bit.
    stop_clock("start", 14, 10.0, 2000.0, 1.0, -1, 1'b0);
    stop_clock("update period, bit 3", 28 + 3 * 12 + 11, 40.0, 500.0, 0.8, -1, 1'b0);
    stop_clock("reset period, bit 5", 28 + 1 * 12, 10.0, 500.0, 1.2, -1, 1'b0);
    stop_clock("charge, bit 6", 28 + 4, 10.0, 200.0, 1.0, 6, 1'b1);
    stop_clock("charge, bit 0", 28 + 6 * 12 + 6, 50.0, 150.0, 1.0, 0, 1'b1);

    change_fsel(1.0, 44, 0);
    change_fsel(1.0, 44, 63);
    change_fsel(0.75, 0, 44);
    change_fsel(1.25, 63, 20);

    low_power_during_search(1.0);
    low_power_during_search(0.8);
    low_power_during_search(1.25);
    low_power_after_search(1.1);
    FSEL = 6'd44;
    LOWP = 1'b0;

    release_near_edge(-0.5, 1.0);
    release_near_edge(-0.05, 0.8);
    release_near_edge(-0.001, 1.2);
    release_near_edge(0.0, 1.0);
    release_near_edge(0.001, 0.8);
    release_near_edge(0.05, 1.2);
    release_near_edge(0.5, 1.0);

    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
