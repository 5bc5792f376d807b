// Gate-level test of the routed start-up logic (6_final.v with the kit's cell models, Icarus).
// Each case resets the block, releases reset, raises en at its own phase of the clock and waits
// for cal_done; the disc fires 250 ns after each test charge while the trim code is below K, so the
// search must end at K - 1. After the last case the bench's clock keeps running with every other
// input static, and the nets are dumped for toggles.vcd. The last lines are `en_failures = N`.
`timescale 1ns / 1ps
module gate_tb;
  localparam real PERIOD = 100.0;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, disc = 1'b0, strobe = 1'b0;
  logic [4:0] trim;
  logic inj, half, cal_done, hit, gclk;
  goatrim_ctrl dut (.clk, .rst_n, .en, .disc, .strobe, .trim, .inj, .half, .cal_done, .hit, .gclk);

  // rising edges at 50 ns past each 100 ns
  always #(PERIOD / 2) clk = ~clk;

  // disc model: one 30 ns pulse 250 ns after each test charge, while trim is below k
  int k = 16;
  always @(negedge inj)
    if (cal_done === 1'b0 && rst_n === 1'b1 && int'(trim) < k) fork
      begin
        #250 disc = 1'b1;
        #30 disc = 1'b0;
      end
    join_none

  realtime t_done;
  always @(posedge cal_done) t_done = $realtime;

  int failures = 0;
  task automatic run_case(input real en_delay, input int code);
    realtime t_en;
    realtime t0;
    real cal_us;
    bit ok;
    k = code + 1;
    rst_n = 1'b0;
    en = 1'b0;
    #(3 * PERIOD);
    @(posedge clk);
    #17 rst_n = 1'b1;
    #(en_delay) en = 1'b1;
    t_en = $realtime;
    t0 = $realtime;
    while (cal_done !== 1'b1 && $realtime - t0 < 15_000.0) #10;
    #(2 * PERIOD);
    // from en: two synchroniser edges, the first edge in IDLE, then 100 cycles; an en edge on a
    // clock edge is taken at that edge in this zero-delay run
    cal_us = (t_done - t_en) / 1000.0;
    ok = cal_done === 1'b1 && int'(trim) == code && half === 1'b1 && inj === 1'b0 &&
         hit === 1'b0 && gclk === 1'b0 && cal_us >= 10.1 && cal_us <= 10.201;
    if (!ok) failures++;
    $display("%s en_%0.0fns_code%0d cal_done=%b trim=%0d half=%b gclk=%b cal_us=%0.3f",
             ok ? "PASS" : "FAIL", en_delay, code, cal_done, trim, half, gclk, cal_us);
  endtask

  initial begin
    // en at every 10 ns of the clock's period after release, and on the clock's edges (release
    // comes 17 ns after a rising edge)
    for (int i = 0; i < 12; i++) run_case(real'(i) * 10.0 + 3.0, (7 * i + 3) % 32);
    run_case(33.0, 31);     // on a falling edge
    run_case(83.0, 0);      // on a rising edge
    run_case(133.0, 21);
    run_case(1033.0, 10);
    $display("en_failures = %0d", failures);

    // clock on, every other input static, from cal_done + 50 ns
    #50;
    $dumpfile("toggles.vcd");
    $dumpvars(0, dut);
    #(50 * PERIOD);
    $dumpflush;
    $finish;
  end

  initial begin
    #2_000_000;
    $display("FAIL watchdog the gate-level test did not finish within 2 ms");
    $fatal(1);
  end
endmodule
