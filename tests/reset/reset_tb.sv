// Reset test of the start-up logic in Icarus (four-state): every output bit is sampled every 10 ns
// after the reset has been taken, and counted once per scenario if it is ever x or z. Scenarios,
// each on its own instance from power-up (rst_n x, then low at 1 ns): A clock running, en low;
// B clock running, en high (the search starts after release); C clock held low during reset (it
// starts after release); D reset after cal_done.
// The last line is `unknown_outputs = N`.
`timescale 1ns / 1ps

module reset_case #(
    parameter string NAME = "A",
    parameter bit EN = 1'b0,
    parameter bit CLOCK_IN_RESET = 1'b1,
    parameter bit AFTER_DONE = 1'b0
);
  localparam real PERIOD = 100.0;
  logic clk = 1'b0, run = 1'b0, rst_n, en = EN, disc = 1'b0, strobe = 1'b0;
  logic [4:0] trim;
  logic inj, half, cal_done, hit, gclk;
  goatrim_ctrl dut (.clk, .rst_n, .en, .disc, .strobe, .trim, .inj, .half, .cal_done, .hit, .gclk);

  always #(PERIOD / 2) if (run) clk = ~clk;

  logic [9:0] outs;
  assign outs = {gclk, hit, cal_done, half, inj, trim};
  logic [9:0] unknown = '0;     // bits seen x or z
  realtime first [10];
  logic sampling = 1'b0;
  bit finished = 1'b0;

  always #10 if (sampling)
    for (int i = 0; i < 10; i++)
      if ((outs[i] === 1'bx || outs[i] === 1'bz) && !unknown[i]) begin
        unknown[i] = 1'b1;
        first[i] = $realtime;
      end

  function automatic string pin(input int i);
    case (i)
      5: return "inj";
      6: return "half";
      7: return "cal_done";
      8: return "hit";
      9: return "gclk";
      default: return $sformatf("trim[%0d]", i);
    endcase
  endfunction

  // one line an output; returns how many were unknown
  task automatic report(output int n);
    n = 0;
    for (int i = 0; i < 10; i++)
      if (unknown[i]) begin
        n++;
        $display("FAIL %s %s unknown at %0.1f ns", NAME, pin(i), first[i]);
      end else
        $display("PASS %s %s known", NAME, pin(i));
  endtask

  initial begin
    run = CLOCK_IN_RESET;
    #1 rst_n = 1'b0;                      // power-up: rst_n from x to low
    if (AFTER_DONE) begin
      // the search with disc low ends at code 0; reset comes 2 us after cal_done
      en = 1'b1;
      #(3 * PERIOD + 17.0) rst_n = 1'b1;
      wait (cal_done === 1'b1);
      #2000 rst_n = 1'b0;
      sampling = 1'b1;
    end else begin
      #(1.5 * PERIOD) sampling = 1'b1;   // reset taken: one clock period, or none without a clock
    end
    #(3 * PERIOD);
    #17 rst_n = 1'b1;                     // release, 17 ns off the clock's edges
    run = 1'b1;
    #(12 * PERIOD);                       // synchroniser, first edges of the search when en is high
    sampling = 1'b0;
    finished = 1'b1;
  end
endmodule

module reset_tb;
  reset_case #(.NAME("A_clock_en_low"))                        a ();
  reset_case #(.NAME("B_clock_en_high"), .EN(1'b1))            b ();
  reset_case #(.NAME("C_no_clock_in_reset"), .CLOCK_IN_RESET(1'b0)) c ();
  reset_case #(.NAME("D_reset_after_cal_done"), .EN(1'b1), .AFTER_DONE(1'b1)) d ();

  int n = 0, k;
  initial begin
    wait (a.finished && b.finished && c.finished && d.finished);
    a.report(k);
    n += k;
    b.report(k);
    n += k;
    c.report(k);
    n += k;
    d.report(k);
    n += k;
    $display("unknown_outputs = %0d", n);
    $finish;
  end

  initial begin
    #1_000_000;
    $display("FAIL watchdog the reset test did not finish within 1 ms");
    $fatal(1);
  end
endmodule
