// The logic bench: the start-up logic around the behavioural model of the channel at the disc.
// One line a case, PASS or FAIL and its name with its figures, and a MISS line for each search that
// ends off its clean code with a detector charge or with a 550 ns latency; the last lines are `failures = N` and
// `N passed, N failed`.
`timescale 1ns / 1ps
module logic_tb;
  localparam real PERIOD = 100.0;     // 10 MHz
  localparam int BIT_PERIODS = 18;
  localparam real Q_CAL = 1000.0;     // calibration charge, e-
  // trim LSB, e- (Goatrim: architecture and budgets, Changes after the first cut)
  localparam real LSB = 45.0;
  // plate's fall to the test charge's disc edge: the ends of the capture window, inside which the
  // latency bench's shortest and longest latencies lie with margin
  localparam real LAT_SWEEP [3] = '{20.0, 150.0, 480.0};
  // the plan's upper latency bound, past the window's end: searches listed, not judged
  localparam real LAT_LATE = 550.0;
  // a detector charge of a few thousand electrons: its disc edge and its pulse
  localparam real STRAY_LAT = 100.0;
  localparam real STRAY_WIDTH = 300.0;
  localparam int STRAY_CASES = 250;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, strobe = 1'b0, disc_extra = 1'b0;
  logic [4:0] trim;
  logic inj, half, cal_done, hit, gclk, disc, disc_m, fired;

  int unsigned seed = 1;
  real q_e = Q_CAL, offset_e = Q_CAL, half_e = LSB / 2.0, sigma_e = 0.0, lat_ns = 300.0, noise_e;
  real step_e [32];

  assign disc = disc_m | disc_extra;   // disc_extra: pulses that no test charge made

  goatrim_ctrl dut (.clk, .rst_n, .en, .disc, .strobe, .trim, .inj, .half, .cal_done, .hit, .gclk);
  disc_model model (.inj, .trim, .half, .seed, .q_e, .offset_e, .step_e, .half_e, .sigma_e,
                    .lat_ns, .disc(disc_m), .fired, .noise_e);

  always #(PERIOD / 2) clk = ~clk;

  // ---- Trim DAC of the model: binary weights with their own errors, so each code has its own step
  real w_e [5];
  function automatic real dac_e(input int c);   // sum of the set bits' weights
    real t = 0.0;
    for (int b = 0; b < 5; b++) if (c[b]) t += w_e[b];
    return t;
  endfunction
  function automatic real thr_at(input int c, input bit h);   // thr(c, h), e-
    return offset_e + dac_e(c) - dac_e(16) + (h ? half_e : 0.0);
  endfunction
  initial begin
    w_e[0] = 1.0 * LSB * (1.0 + 0.012);
    w_e[1] = 2.0 * LSB * (1.0 - 0.010);
    w_e[2] = 4.0 * LSB * (1.0 + 0.008);
    w_e[3] = 8.0 * LSB * (1.0 - 0.006);
    w_e[4] = 16.0 * LSB * (1.0 + 0.004);
    step_e[0] = 0.0;
    for (int c = 1; c < 32; c++) step_e[c] = dac_e(c) - dac_e(c - 1);
    half_e = 0.5 * LSB * (1.0 + 0.02);
  end

  // ---- Monitors, cleared at the start of each case ----
  int early_hits, hit_wrong, gclk_after, trim_after, inj_wrong, done_drops, hit_edges;
  int n_inj;                  // test charges of the current search
  logic [4:0] codes [8];      // trim at each of its test charges
  logic fires [8];            // the model's decision for each
  logic watch = 1'b0;         // from cal_done + 50 ns until reset
  realtime t_start, t_done;   // start: reset release, or en's rise when later

  always @(posedge hit) begin
    hit_edges++;
    if (!cal_done) early_hits++;
  end
  always @(hit, disc, en, cal_done) begin
    #0.01;
    if (hit !== (disc & en & cal_done)) hit_wrong++;
  end
  always @(strobe, inj) begin
    #0.01;
    if (cal_done && inj !== strobe) inj_wrong++;
  end
  always @(posedge gclk) if (watch) gclk_after++;
  always @(trim, half) if (watch) trim_after++;
  always @(negedge cal_done) if (rst_n) done_drops++;
  always @(negedge rst_n) watch = 1'b0;
  always @(posedge cal_done) begin
    t_done = $realtime;
    #50;
    if (cal_done) watch = 1'b1;
  end
  always @(negedge inj) begin
    if (!cal_done && rst_n) begin
      automatic int k = n_inj;
      n_inj++;
      if (k < 8) codes[k] = trim;
      #1;
      if (k < 8) fires[k] = fired;
    end
  end

  task automatic start_case();
    early_hits = 0;
    hit_wrong = 0;
    gclk_after = 0;
    trim_after = 0;
    inj_wrong = 0;
    done_drops = 0;
    hit_edges = 0;
    n_inj = 0;
  endtask

  int failures = 0, passes = 0;
  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passes++;
    else failures++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // Reset for 3 periods, released 17 ns after a clock edge; en as given at release.
  task automatic reset_release(input bit en_at_release);
    rst_n = 1'b0;
    en = en_at_release;
    #(3 * PERIOD + 17.0);
    rst_n = 1'b1;
    t_start = $realtime;
    n_inj = 0;
  endtask

  // Waits for cal_done, at most max_ns; ok tells whether it came.
  task automatic wait_done(input real max_ns, output bit ok);
    realtime t0 = $realtime;
    while (cal_done !== 1'b1 && $realtime - t0 < max_ns) #10;
    ok = (cal_done === 1'b1);
  endtask

  // The search against the model's own decisions: bit 4 first at code 16; each bit kept if its test
  // charge fired; the next bit set. Returns the end code, or -1 if the logic's codes left the
  // chain.
  function automatic int chain_end();
    logic [4:0] c = 5'd16;
    if (n_inj != 5) return -1;
    for (int k = 0; k < 5; k++) begin
      int b = 4 - k;
      if (codes[k] !== c) return -1;
      if (!fires[k]) c[b] = 1'b0;
      if (b > 0) c[b - 1] = 1'b1;
    end
    return int'(c);
  endfunction

  // Noiseless end code for a monotonic DAC: the largest code whose threshold is below the charge.
  function automatic int expected_code();
    int c = 0;
    for (int t = 0; t < 32; t++) if (q_e > thr_at(t, 1'b0)) c = t;
    return c;
  endfunction

  function automatic string invariants();
    return {$sformatf("early_hits=%0d hit_wrong=%0d gclk_after=%0d ", early_hits, hit_wrong,
                      gclk_after),
            $sformatf("trim_after=%0d inj_wrong=%0d done_drops=%0d", trim_after, inj_wrong,
                      done_drops)};
  endfunction
  function automatic bit invariants_ok();
    return early_hits == 0 && hit_wrong == 0 && gclk_after == 0 && trim_after == 0 &&
           inj_wrong == 0 && done_drops == 0;
  endfunction

  // Judges a finished search: on time, along the chain, at the expected code (exp >= 0), half set,
  // invariants clean. The start is reset release or en's rise, whichever is later: two synchroniser
  // edges and the first clock, then 100 cycles (10.0 to 10.2 us).
  task automatic judge(input string name, input bit ok, input int exp);
    int ce = chain_end();
    real tcal = (t_done - t_start) / 1000.0;
    bit on_time = tcal > 10.0 && tcal <= 10.201;
    real resid = thr_at(int'(trim), half) - q_e;
    if (!ok) begin
      check(name, 1'b0, $sformatf("no cal_done; test_charges=%0d trim=%0d", n_inj, trim));
      return;
    end
    check(name, on_time && tcal <= 12.0 && ce >= 0 && int'(trim) == ce && half === 1'b1 &&
          (exp < 0 || int'(trim) == exp) && invariants_ok(),
          {$sformatf("trim=%0d chain=%0d expected=%0d half=%0d ", trim, ce, exp, half),
           $sformatf("resid_e=%0.1f cal_us=%0.3f test_charges=%0d ", resid, tcal, n_inj),
           invariants()});
  endtask

  task automatic channel(input real rel_e, input real lat, input real sigma, input int unsigned s);
    offset_e = Q_CAL + rel_e;
    q_e = Q_CAL;
    lat_ns = lat;
    sigma_e = sigma;
    seed = s;
  endtask

  // One search from reset release with en high.
  task automatic search(input string name, input bit noiseless);
    bit ok;
    start_case();
    reset_release(1'b1);
    wait_done(20_000.0, ok);
    #(5 * PERIOD);
    judge(name, ok, noiseless ? expected_code() : -1);
  endtask

  // Reset asserted `delay` ns after reset release (fall = 0) or after the fall-th test charge,
  // held 250 ns, released; the search then runs again from code 16.
  task automatic reset_mid(input string name, input int fall, input real delay);
    bit ok;
    start_case();
    reset_release(1'b1);
    if (fall == 0) #(delay);
    else begin
      repeat (fall) @(negedge inj);
      #(delay);
    end
    rst_n = 1'b0;
    #1;
    check({name, "_asserts"}, trim == 5'd16 && !half && !cal_done && !inj && !hit,
          $sformatf("trim=%0d half=%0d cal_done=%0d inj=%0d hit=%0d 1 ns after reset", trim, half,
                    cal_done, inj, hit));
    #249;
    rst_n = 1'b1;
    t_start = $realtime;
    n_inj = 0;
    wait_done(20_000.0, ok);
    #(5 * PERIOD);
    judge({name, "_search"}, ok, expected_code());
  endtask

  // Four strobes in the search's cadence (10 periods high, 18 from fall to fall): hit edges seen.
  task automatic strobes(output int edges);
    int n0 = hit_edges;
    repeat (4) begin
      strobe = 1'b1;
      #(10 * PERIOD);
      strobe = 1'b0;
      #(8 * PERIOD);
    end
    edges = hit_edges - n0;
  endtask

  // A detector charge of q e- now: one disc pulse if it is over the threshold of the present code.
  task automatic stray_charge(input real q);
    if (q > thr_at(int'(trim), half)) fork
      begin
        #(STRAY_LAT) disc_extra = 1'b1;
        #(STRAY_WIDTH) disc_extra = 1'b0;
      end
    join_none
  endtask

  // One search from reset release with a detector charge of q e- at t_ns after the start of the
  // given bit (the plate's rise).
  task automatic search_with_charge(input int bit_hit, input real t_ns, input real q,
                                    output bit ok);
    start_case();
    reset_release(1'b1);
    fork
      begin
        repeat (5 - bit_hit) @(posedge inj);
        #(t_ns);
        stray_charge(q);
      end
    join_none
    wait_done(20_000.0, ok);
    #(STRAY_LAT + STRAY_WIDTH + 5 * PERIOD);
  endtask

  // Judges a search with one repeat: at the expected code, half set, within 11.8 to 12.0 us (one
  // bit more), invariants clean.
  task automatic judge_repeat(input string name, input bit ok, input int exp);
    real tcal = (t_done - t_start) / 1000.0;
    check(name, ok && int'(trim) == exp && half === 1'b1 && tcal > 11.8 && tcal <= 12.001 &&
          n_inj == 6 && invariants_ok(),
          {$sformatf("trim=%0d expected=%0d half=%0d cal_us=%0.3f ", trim, exp, half, tcal),
           $sformatf("test_charges=%0d ", n_inj), invariants()});
  endtask

  // bench's own generator for the detector charges: xorshift32, uniform in [0, 1)
  int unsigned stray_rng = 32'h2545_F491;
  function automatic real stray_unit();
    stray_rng ^= stray_rng << 13;
    stray_rng ^= stray_rng >> 17;
    stray_rng ^= stray_rng << 5;
    return real'(stray_rng) / 4294967296.0;
  endfunction

  int lo_ends = 0, hi_ends = 0;
  initial begin
    bit ok;
    int e1, e2, e3, e4;
    logic h1, h2, h3, h4;
    real smin = 1e9, smax = 0.0;
    #1;
    for (int c = 1; c < 32; c++) begin
      if (step_e[c] < smin) smin = step_e[c];
      if (step_e[c] > smax) smax = step_e[c];
    end
    check("model_steps", smin > 0.0,
          $sformatf("trim steps %0.1f to %0.1f e- (ratio %0.3f), half %0.1f e-", smin, smax,
                    smax / smin, half_e));

    // 1. Offsets swept through the trim range and past both ends, noiseless, at the shortest and
    //    longest latency that the capture window takes.
    foreach (LAT_SWEEP[i])
      for (int k = -30; k <= 30; k++) begin
        channel(real'(k) * 30.0 + 7.0, LAT_SWEEP[i], 0.0, 1);
        search($sformatf("sweep_lat%0.0f_off%0d", LAT_SWEEP[i], k * 30 + 7), 1'b1);
        if (trim == 0 && thr_at(0, 1'b0) >= q_e) lo_ends++;
        if (trim == 31 && thr_at(31, 1'b0) < q_e) hi_ends++;
      end
    check("sweep_saturates_both_ends", lo_ends > 0 && hi_ends > 0,
          $sformatf("searches ending at 0 past the range: %0d, at 31: %0d", lo_ends, hi_ends));

    // 1a. The same sweep at the plan's 550 ns, whose edges fall after the window. A search off its
    //     noiseless code is listed as a MISS and counted, not judged.
    begin
      int same = 0, cases = 0;
      for (int k = -30; k <= 30; k++) begin
        bit done_ok;
        channel(real'(k) * 30.0 + 7.0, LAT_LATE, 0.0, 1);
        start_case();
        reset_release(1'b1);
        wait_done(20_000.0, done_ok);
        #(5 * PERIOD);
        cases++;
        if (done_ok && int'(trim) == expected_code()) same++;
        else
          $display("MISS late_lat%0.0f_off%0d trim=%0d expected=%0d cal_done=%0d", LAT_LATE,
                   k * 30 + 7, trim, expected_code(), done_ok);
      end
      $display("late_cases = %0d", cases);
      $display("late_same = %0d", same);
    end

    // 2. The same with 40 e- rms decision noise: the logic follows the model's own decisions.
    for (int k = -15; k <= 15; k++) begin
      channel(real'(k) * 60.0 + 7.0, 300.0, 40.0, 32'(1000 + k));
      search($sformatf("noisy_sigma40_off%0d", k * 60 + 7), 1'b0);
    end

    // 3. A threshold below zero at every code: disc is high before the capture is armed.
    channel(-2000.0, 300.0, 0.0, 1);
    search("disc_stuck_high", 1'b1);

    // 4. Reset in the middle of the calibration, at every stage, and after it.
    channel(123.0, 300.0, 0.0, 1);
    reset_mid("reset_in_settle", 0, 500.0);
    reset_mid("reset_plate_high_bit4", 0, 1500.0);
    reset_mid("reset_before_disc_bit4", 1, 100.0);    // the pulse comes during the new settle time
    reset_mid("reset_at_decision_bit2", 3, 750.0);
    reset_mid("reset_after_bit0", 5, 850.0);          // bit 0 decided, cal_done not yet
    channel(-77.0, LAT_SWEEP[2], 0.0, 1);
    reset_mid("reset_after_cal_done", 5, 3000.0);

    // 5. en: held low, late, toggled before, during and after the calibration.
    channel(-200.0, 300.0, 0.0, 1);
    start_case();
    reset_release(1'b0);
    wait_done(20_000.0, ok);
    check("en_low_holds", !ok && n_inj == 0 && trim == 5'd16 && !half && invariants_ok(),
          $sformatf("20 us with en low: cal_done=%0d test_charges=%0d trim=%0d half=%0d %s",
                    cal_done, n_inj, trim, half, invariants()));

    start_case();
    reset_release(1'b0);
    #3000;
    en = 1'b1;
    t_start = $realtime;
    wait_done(20_000.0, ok);
    #(5 * PERIOD);
    judge("en_late", ok, expected_code());

    start_case();
    rst_n = 1'b0;
    en = 1'b1;
    #(2 * PERIOD);
    en = 1'b0;
    #(PERIOD + 17.0);
    rst_n = 1'b1;
    n_inj = 0;
    #2000;
    e1 = n_inj;
    en = 1'b1;
    t_start = $realtime;
    wait_done(20_000.0, ok);
    #(5 * PERIOD);
    check("en_toggle_before_cal_waits", e1 == 0, $sformatf("test charges before en rose: %0d", e1));
    judge("en_toggle_before_cal", ok, expected_code());

    channel(250.0, 300.0, 0.0, 1);
    start_case();
    reset_release(1'b1);
    #2000;
    en = 1'b0;
    #3000;
    en = 1'b1;
    wait_done(20_000.0, ok);
    #(5 * PERIOD);
    judge("en_toggle_during_cal", ok, expected_code());

    // after cal_done: en low masks the hits of test charges above threshold; en high again
    // unmasks them; nothing else moves. q 150 e- over the target always fires, 150 under never.
    q_e = Q_CAL + 150.0;
    strobes(e1);
    en = 1'b0;
    #(2 * PERIOD);
    strobes(e2);
    en = 1'b1;
    #(2 * PERIOD);
    strobes(e3);
    q_e = Q_CAL - 150.0;
    strobes(e4);
    check("en_toggle_after_done", e1 == 4 && e2 == 0 && e3 == 4 && e4 == 0 && cal_done &&
          invariants_ok(),
          {$sformatf("hit edges of 4 strobes: %0d, en low %0d, en high again %0d, ", e1, e2, e3),
           $sformatf("below threshold %0d; ", e4), invariants()});

    // 6. Strobes during calibration are ignored: the plate moves only with the search.
    channel(60.0, 300.0, 0.0, 1);
    start_case();
    reset_release(1'b1);
    fork
      begin : strobing
        repeat (12) begin
          #700 strobe = 1'b1;
          #300 strobe = 1'b0;
        end
      end
    join_none
    wait_done(20_000.0, ok);
    disable fork;
    strobe = 1'b0;
    #(5 * PERIOD);
    judge("strobe_during_cal", ok, expected_code());

    // 7. Pulses on disc that no test charge made, before cal_done, give no hit (the search may
    //    move with them, so only time and invariants are judged).
    start_case();
    reset_release(1'b1);
    fork
      begin : spurious
        repeat (40) begin
          #433 disc_extra = 1'b1;
          #20 disc_extra = 1'b0;
        end
      end
    join_none
    wait_done(20_000.0, ok);
    disable fork;
    disc_extra = 1'b0;
    #(5 * PERIOD);
    check("spurious_disc_before_done", ok && early_hits == 0 && hit_wrong == 0,
          $sformatf("cal_done=%0d %s", cal_done, invariants()));

    // 8. en raised at ten phases of the clock after reset release, the first on a rising edge.
    for (int ph = 0; ph < 10; ph++) begin
      channel(real'(ph) * 40.0 - 190.0, 300.0, 0.0, 1);
      start_case();
      reset_release(1'b0);
      #(5 * PERIOD);
      @(posedge clk);
      #(real'(ph) * 10.0);
      en = 1'b1;
      t_start = $realtime;
      wait_done(20_000.0, ok);
      #(5 * PERIOD);
      judge($sformatf("en_phase_%0dns", ph * 10), ok, expected_code());
    end

    // 9. A detector charge outside the window repeats the bit once; a second is decided on.
    channel(70.0, 300.0, 0.0, 1);
    search_with_charge(4, 500.0, 4000.0, ok);
    judge_repeat("charge_plate_high_bit4", ok, expected_code());
    search_with_charge(2, 1600.0, 4000.0, ok);
    judge_repeat("charge_late_bit2", ok, expected_code());
    channel(-160.0, 300.0, 0.0, 1);
    start_case();
    reset_release(1'b1);
    fork
      begin
        @(posedge inj);
        @(posedge inj);
        #300 stray_charge(4000.0);
        @(posedge inj);
        @(posedge inj);
        @(posedge inj);
        #1500 stray_charge(4000.0);
      end
    join_none
    wait_done(20_000.0, ok);
    #(STRAY_LAT + STRAY_WIDTH + 5 * PERIOD);
    judge_repeat("charges_bit3_and_bit1", ok, expected_code());

    // 10. One detector charge at a random time in one bit of each case, the bits in turn, with a
    //     random offset; a case counts if it ends on the code that it reaches without the charge.
    //     Misses are listed; every case must still finish within 12 us.
    begin
      int same = 0, late = 0;
      for (int n = 0; n < STRAY_CASES; n++) begin
        int b;
        real off, t_ns, q, tcal;
        b = 4 - n % 5;
        off = (stray_unit() - 0.5) * 900.0;
        t_ns = stray_unit() * real'(BIT_PERIODS) * PERIOD;
        q = 2000.0 + stray_unit() * 6000.0;
        channel(off, 300.0, 0.0, 1);
        search_with_charge(b, t_ns, q, ok);
        tcal = (t_done - t_start) / 1000.0;
        if (!ok || tcal > 12.001 || !invariants_ok()) late++;
        if (ok && int'(trim) == expected_code()) same++;
        else
          $display("MISS charge_%0d bit=%0d t_in_bit_ns=%0.0f q_e=%0.0f offset_e=%0.1f trim=%0d expected=%0d cal_us=%0.3f",
                   n, b, t_ns, q, off, trim, expected_code(), tcal);
      end
      check("charges_on_time", late == 0,
            $sformatf("%0d of %0d cases late, unfinished or with an invariant broken", late,
                      STRAY_CASES));
      $display("charge_cases = %0d", STRAY_CASES);
      $display("charge_same = %0d", same);
      $display("charge_same_share = %0.4f", real'(same) / real'(STRAY_CASES));
    end

    // 11. After cal_done: hit = disc & en, asynchronous, with the clock stopped and trim frozen.
    channel(-30.0, 300.0, 0.0, 1);
    start_case();
    reset_release(1'b1);
    wait_done(20_000.0, ok);
    #(5 * PERIOD);
    judge("invariants_search", ok, expected_code());
    disc_extra = 1'b1;
    #10;
    h1 = hit;
    en = 1'b0;
    #10;
    h2 = hit;
    en = 1'b1;
    #10;
    h3 = hit;
    disc_extra = 1'b0;
    #10;
    h4 = hit;
    q_e = Q_CAL + 150.0;
    strobes(e1);
    #10_000;
    check("hit_is_disc_and_en", h1 && !h2 && h3 && !h4 && e1 == 4 && hit_wrong == 0,
          {$sformatf("hit with disc high: en=1 %0d, en=0 %0d, en=1 again %0d; ", h1, h2, h3),
           $sformatf("disc low %0d; hit edges of 4 strobes %0d; hit_wrong=%0d", h4, e1,
                     hit_wrong)});
    check("clock_stopped", gclk_after == 0 && n_inj == 5,
          $sformatf("gated clock edges after cal_done=%0d (test charges in the search: %0d)",
                    gclk_after, n_inj));
    check("trim_frozen", trim_after == 0 && half && done_drops == 0,
          $sformatf("trim or half edges after cal_done=%0d, cal_done drops=%0d", trim_after,
                    done_drops));
    check("no_hit_before_done", early_hits == 0, $sformatf("early_hits=%0d", early_hits));

    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", passes, failures);
    $finish;
  end

  // watchdog: a case that never ends is a failure
  initial begin
    #(20_000_000);
    $display("FAIL watchdog the bench did not finish within 20 ms");
    $display("failures = %0d", failures + 1);
    $display("%0d passed, %0d failed", passes, failures + 1);
    $finish;
  end
endmodule
