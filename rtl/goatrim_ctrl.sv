// Goatrim start-up logic: calibrates the discriminator's threshold by successive approximation on
// the 5-bit trim code, one injection per bit, then sets half, raises cal_done and stops its own clock.
// Each bit sets its trim bit, fires a hole then an electron test charge, and keeps the bit if the disc
// fired; cal_done comes 100 cycles after reset release with en high. After it, hit = disc & en.
module goatrim_ctrl (
    input  logic       clk,       // 10 MHz from the bench, free-running
    input  logic       rst_n,     // asynchronous reset, active low
    input  logic       en,        // channel enable: holds the logic before calibration, masks hits
    input  logic       disc,      // discriminator output, asynchronous
    input  logic       strobe,    // test-charge strobe from the bench, used only after cal_done
    output logic [4:0] trim,      // trim DAC code, 16 at reset
    output logic       inj,       // injector plate: 1 = tap_hi, falling edge injects electrons
    output logic       half,      // +1/2 trim LSB, set only from cal_done on
    output logic       cal_done,  // calibration finished; the gated clock is stopped
    output logic       hit,       // hit output
    output logic       gclk       // the gated clock, brought out for the clock_edges invariant
);
  localparam int SETTLE_CYCLES = 8;
  localparam int BIT_CYCLES = 18;
  localparam int INJ_CYCLES = 10;   // inj high for this many cycles at the start of a bit

  // ---- Reset: asserted asynchronously, released on the free-running clock ----
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // ---- Clock gate: a latch, transparent while clk is low, enabled by the registered !cal_done ----
  logic gate_en;
  always_latch
    if (!clk) gate_en = !cal_done;
  assign gclk = clk & gate_en;

  // ---- Hit capture, clocked by disc so that a narrow pulse is never missed by sampling ----
  // armed clears the capture asynchronously and also gates a disc that is still high when it is
  // sampled; both uses are meant, so Verilator's SYNCASYNCNET warning is switched off for it.
  /* verilator lint_off SYNCASYNCNET */
  logic armed;      // set when inj falls, cleared at the start of the next bit
  /* verilator lint_on SYNCASYNCNET */
  logic captured;
  always_ff @(posedge disc or negedge armed)
    if (!armed) captured <= 1'b0;
    else        captured <= 1'b1;

  // Brought into the clock domain through two flops; a disc still high counts as a hit too.
  logic seen_meta, seen_sync;
  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) {seen_sync, seen_meta} <= 2'b00;
    else             {seen_sync, seen_meta} <= {seen_meta, captured | (disc & armed)};

  // ---- Sequencer ----
  typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, DONE} state_t;
  state_t     state;
  logic [4:0] cycle;     // cycle within the settle time or the bit
  logic [2:0] bitn;      // bit under test, 4 down to 0
  logic       inj_cal;   // the search's own injection

  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state    <= IDLE;
      cycle    <= '0;
      bitn     <= 3'd4;
      trim     <= 5'd16;
      half     <= 1'b0;
      cal_done <= 1'b0;
      inj_cal  <= 1'b0;
      armed    <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (en) begin
            state <= SETTLE;
            cycle <= '0;
          end
        SETTLE:
          if (cycle == 5'(SETTLE_CYCLES - 1)) begin
            // start bit 4: set it, clear the capture, raise the plate
            state      <= SEARCH;
            cycle      <= '0;
            bitn       <= 3'd4;
            trim       <= 5'b10000;
            inj_cal    <= 1'b1;
            armed      <= 1'b0;
          end else begin
            cycle <= cycle + 5'd1;
          end
        SEARCH: begin
          cycle <= cycle + 5'd1;
          if (cycle == 5'(INJ_CYCLES - 1)) begin
            inj_cal <= 1'b0;   // the test charge
            armed   <= 1'b1;
          end
          if (cycle == 5'(BIT_CYCLES - 1)) begin
            // decide the bit under test: keep it only if the test charge gave a hit
            trim[bitn] <= seen_sync;
            armed      <= 1'b0;
            cycle      <= '0;
            if (bitn == 3'd0) begin
              state <= DONE;
            end else begin
              bitn             <= bitn - 3'd1;
              trim[bitn - 3'd1] <= 1'b1;
              inj_cal          <= 1'b1;
            end
          end
        end
        DONE: begin
          // one cycle after bit 0 was decided: centre the threshold and stop the clock
          half     <= 1'b1;
          cal_done <= 1'b1;
        end
        default: state <= IDLE;
      endcase
    end

  assign inj = cal_done ? strobe : inj_cal;
  assign hit = disc & cal_done & en;
endmodule
