// Bench of the start-up logic against a behavioural comparator (the rtl bench).
//
// The comparator stands for the analog channel: a test charge Q_TARGET is injected when inj falls,
// and disc gives one pulse after LAT ns if Q_TARGET exceeds the threshold
//   thr(trim, half) = thr16 + (trim - 16 + half/2) * LSB         (electrons)
// The rising edge of inj (a hole pulse) never fires. Each case prints PASS or FAIL with its figures;
// the last lines are `failures = N` and `N passed, N failed`.
`timescale 1ns / 1ps
module goatrim_ctrl_tb;
  localparam real LSB = 34.0;          // trim LSB at the input, e- (typical corner of the plan)
  localparam real Q_TARGET = 1000.0;   // calibration charge, e-
  localparam real PERIOD = 100.0;      // 10 MHz

  logic clk = 0, rst_n = 0, en = 0, disc = 0, strobe = 0;
  logic [4:0] trim;
  logic inj, half, cal_done, hit, gclk;

  goatrim_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---- behavioural comparator ----
  real thr16 = 1000.0;   // threshold at trim 16, half 0 (the channel's untrimmed threshold)
  real lat = 300.0;      // delay from the plate's fall to disc's rising edge, ns
  real stuck_low = 0;    // 1: the comparator's threshold is below zero, disc stays high
  function automatic real thr_now();
    return thr16 + (real'(trim) - 16.0 + (half ? 0.5 : 0.0)) * LSB;
  endfunction
  always @(negedge inj) begin
    automatic real q = Q_TARGET;
    if (stuck_low == 0 && q > thr_now()) begin
      #(lat) disc = 1;
      #(80) disc = 0;
    end
  end

  // ---- counters for the invariants ----
  int gclk_after = 0, trim_after = 0, early_hits = 0;
  realtime t_done = 0, t_release = 0;
  logic watch = 0;     // counting from cal_done + 50 ns
  always @(posedge gclk) if (watch) gclk_after++;
  always @(trim) if (watch) trim_after++;
  always @(posedge hit) if (!cal_done) early_hits++;
  always @(posedge cal_done) begin
    t_done = $realtime;
    #50 watch = 1;
  end

  int failures = 0, passes = 0;
  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passes++;
      $display("PASS %s %s", name, detail);
    end else begin
      failures++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  task automatic reset_and_release(input real en_delay_ns);
    watch = 0;
    gclk_after = 0;
    trim_after = 0;
    early_hits = 0;
    rst_n = 0;
    en = (en_delay_ns == 0);
    #(3 * PERIOD + 17);
    rst_n = 1;
    t_release = $realtime;
    if (en_delay_ns > 0) begin
      #(en_delay_ns) en = 1;
    end
  endtask

  // Expected end of the search for the comparator: the largest code whose threshold is below the
  // charge (0 if none), then half adds 1/2 LSB.
  function automatic int expected_code();
    int c = 0;
    for (int t = 0; t < 32; t++)
      if (Q_TARGET > thr16 + (real'(t) - 16.0) * LSB) c = t;
    return c;
  endfunction

  // Waits for cal_done, at most 20 us; ok tells whether it came.
  task automatic wait_done(output bit ok);
    int waited = 0;
    while (cal_done !== 1'b1 && waited < 2000) begin
      #(10);
      waited++;
    end
    ok = (cal_done === 1'b1);
  endtask

  task automatic one_search(input string name, input real off, input real latency);
    bit ok;
    int exp;
    real fin, tcal;
    thr16 = Q_TARGET + off;
    lat = latency;
    reset_and_release(0);
    wait_done(ok);
    #(5 * PERIOD);
    exp = expected_code();
    fin = thr_now();
    tcal = (t_done - t_release) / 1000.0;
    if (!ok) begin
      check(name, 0, "no cal_done within 20 us");
    end else if (exp == 0 && thr16 - 16.0 * LSB >= Q_TARGET) begin
      check(name, trim == 0, $sformatf("off=%0.0f trim=%0d (end code 0 expected) cal_us=%0.2f",
                                       off, trim, tcal));
    end else if (exp == 31) begin
      check(name, trim == 31, $sformatf("off=%0.0f trim=%0d (end code 31 expected) cal_us=%0.2f",
                                        off, trim, tcal));
    end else begin
      check(name, trim == exp && fin > Q_TARGET - LSB / 2 && fin <= Q_TARGET + LSB / 2 && tcal <= 12.0,
            $sformatf("off=%0.0f trim=%0d expected=%0d thr_final=%0.1f cal_us=%0.2f",
                      off, trim, exp, fin, tcal));
    end
  endtask

  initial begin
    bit ok;
    int trim_before;
    // 1. Offsets swept over and past the trim range, at a fast and at the slowest allowed latency.
    for (int k = -24; k <= 24; k++) begin
      one_search($sformatf("sweep_lat150_off%0d", k * 30), real'(k) * 30.0 + 7.0, 150.0);
      one_search($sformatf("sweep_lat550_off%0d", k * 30), real'(k) * 30.0 + 7.0, 550.0);
    end

    // 2. Reset in the middle of calibration: the search restarts from trim 16 and ends right.
    thr16 = Q_TARGET + 123.0;
    lat = 300.0;
    reset_and_release(0);
    #(4_300);
    rst_n = 0;
    #(1);
    check("reset_mid_cal_asserts", trim == 16 && !cal_done && !half && !inj,
          $sformatf("trim=%0d cal_done=%0d half=%0d inj=%0d right after reset", trim, cal_done, half, inj));
    #(250);
    rst_n = 1;
    t_release = $realtime;
    wait_done(ok);
    #(5 * PERIOD);
    check("reset_mid_cal_result", ok && trim == expected_code(),
          $sformatf("trim=%0d expected=%0d cal_us=%0.2f", trim, expected_code(),
                    (t_done - t_release) / 1000.0));
    check("reset_mid_cal_invariants", gclk_after == 0 && trim_after == 0,
          $sformatf("gclk_edges=%0d trim_edges=%0d after cal_done", gclk_after, trim_after));

    // 3. en low at reset release and raised 3 us later: calibration waits for en.
    thr16 = Q_TARGET - 200.0;
    reset_and_release(3000.0);
    wait_done(ok);
    #(5 * PERIOD);
    check("en_late", ok && (t_done - t_release) > 3000.0 + 9_900.0 && trim == expected_code(),
          $sformatf("cal_done %0.2f us after release, en raised at 3.00 us; trim=%0d expected=%0d",
                    (t_done - t_release) / 1000.0, trim, expected_code()));

    // 4. Strobe during calibration is ignored.
    thr16 = Q_TARGET + 60.0;
    reset_and_release(0);
    fork
      begin : strobing
        repeat (12) begin
          #(700) strobe = 1;
          #(300) strobe = 0;
        end
      end
    join_none
    wait_done(ok);
    disable fork;
    strobe = 0;
    #(5 * PERIOD);
    check("strobe_during_cal_ignored", ok && trim == expected_code(),
          $sformatf("trim=%0d expected=%0d with strobes during calibration", trim, expected_code()));

    // 4b. Spurious disc pulses before cal_done give no hit edge (they may move the search).
    reset_and_release(0);
    fork
      begin : spurious
        repeat (40) begin
          #(433) force disc = 1;
          #(20) release disc;
        end
      end
    join_none
    wait_done(ok);
    disable fork;
    release disc;
    #(5 * PERIOD);
    check("no_early_hits", ok && early_hits == 0, $sformatf("early_hits=%0d", early_hits));

    // settle the search once more with no disturbance, for the checks after cal_done
    reset_and_release(0);
    wait_done(ok);
    #(5 * PERIOD);

    // 5. After cal_done: strobes give inj, disc gives hit; en masks hits; clock and trim are still.
    trim_before = trim;
    repeat (4) begin
      #(400) strobe = 1;
      #(1) check("inj_follows_strobe_hi", inj == 1, "");
      #(999) strobe = 0;
      #(1) check("inj_follows_strobe_lo", inj == 0, "");
      #(400);
    end
    force disc = 1;
    #(10);
    check("hit_after_cal", hit == 1, $sformatf("hit=%0d with disc=1 en=1", hit));
    en = 0;
    #(10);
    check("en_masks_hit", hit == 0, $sformatf("hit=%0d with disc=1 en=0", hit));
    en = 1;
    #(10);
    check("en_unmasks_hit", hit == 1, $sformatf("hit=%0d with disc=1 en=1 again", hit));
    release disc;
    #(10_000);
    check("clock_stopped", gclk_after == 0, $sformatf("gclk rising edges after cal_done=%0d", gclk_after));
    check("trim_frozen", trim_after == 0 && trim == trim_before,
          $sformatf("trim edges after cal_done=%0d", trim_after));
    check("half_set", half == 1, $sformatf("half=%0d", half));

    // 6. A comparator that stays high (threshold below zero) counts as a hit at every bit.
    stuck_low = 1;
    thr16 = -2000.0;
    reset_and_release(0);
    force disc = 1;
    wait_done(ok);
    #(5 * PERIOD);
    check("disc_stuck_high", ok && trim == 31, $sformatf("trim=%0d (31 expected)", trim));
    release disc;
    stuck_low = 0;

    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", passes, failures);
    $finish;
  end

  // watchdog
  initial begin
    #(10_000_000);
    $display("FAIL watchdog");
    $display("failures = %0d", failures + 1);
    $display("%0d passed, %0d failed", passes, failures + 1);
    $finish;
  end
endmodule
