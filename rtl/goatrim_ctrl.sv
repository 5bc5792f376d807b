// Goatrim start-up logic: calibrates the discriminator's threshold by successive approximation on
// the 5-bit trim code, one injection per bit, then sets half, raises cal_done and stops its own clock
// at the block's entrance. Each bit sets its trim bit, fires a hole then an electron test charge, and
// keeps the bit if the disc fires in the window where the test charge's edge can arrive. A disc edge
// anywhere else in the bit repeats that bit, once per calibration. After cal_done, hit = disc & en.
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

  // A disc edge seen at cycle c of a bit happened between the edges of cycles c - 3 and c - 2, the
  // plate falls at the edge of cycle 9, and the bit is decided at the edge of cycle 17. Edges seen
  // at cycles 12 to 16 are those 0 to 500 ns after the plate's fall. The test charge's edge comes
  // 94 to 348 ns after it at the five corners, from 1000 e- at trim 0 to 1.5 e- over the trim-16
  // threshold, and the plate settles within 50 ns.
  localparam int WINDOW_FIRST = 12;
  localparam int WINDOW_LAST = 16;

  // Clock gate at the entrance
  // stopped changes only on the gated clock's falling edge, while clk is low, so gclk cannot
  // glitch. Once it is set no edge reaches its flop again, so it stays static until reset clears it
  // asynchronously and reopens the gate.
  logic stopped, run;
  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) stopped <= 1'b0;
    else        stopped <= cal_done;
  assign run = !stopped;

  // The gate is the kit's AND cell, placed by name so that synthesis cannot fold it into an
  // inverting pair, whose inverter the flow would then clone once a flop. clk drives the bottom
  // device of its NAND stack, whose node then has no path to vdd.
`ifdef SYNTHESIS
  sg13g2_and2_1 clock_gate (.A(run), .B(clk), .X(gclk));
`else
  assign gclk = clk & run;
`endif

  // Reset synchroniser, behind the gate
  logic rst_meta, rst_sync_n;
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

  // en synchroniser
  logic en_meta, en_sync;
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {en_sync, en_meta} <= 2'b00;
    else        {en_sync, en_meta} <= {en_meta, en};

  // Disc edges, counted modulo 2 by a flop that disc clocks, so a narrow pulse is never missed by
  // sampling. The count and disc's level are brought into gclk through two flops each.
  logic disc_toggle;
  always_ff @(posedge disc or negedge rst_sync_n)
    if (!rst_sync_n)    disc_toggle <= 1'b0;
    else if (!cal_done) disc_toggle <= !disc_toggle;

  logic toggle_meta, toggle_sync, toggle_last, level_meta, level_sync;
  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) {toggle_last, toggle_sync, toggle_meta, level_sync, level_meta} <= '0;
    else {toggle_last, toggle_sync, toggle_meta, level_sync, level_meta} <=
        {toggle_sync, toggle_meta, disc_toggle, level_meta, disc};

  logic disc_edge;
  assign disc_edge = toggle_sync ^ toggle_last;

  // Sequencer
  // Binary state with every code used; the flow is told not to re-encode it (SYNTH_ARGS -nofsm).
  typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, DONE} state_t;
  state_t     state;
  logic [4:0] cycle;      // cycle within the settle time or the bit
  logic [2:0] bitn;       // bit under test, 4 down to 0
  logic       inj_cal;    // the search's own injection
  logic       fired;      // a disc edge, or disc high, in the window
  logic       stray;      // a disc edge outside the window
  logic       repeated;   // the one repeat of the calibration is used

  logic in_window, fired_now, stray_now;
  assign in_window = cycle >= 5'(WINDOW_FIRST) && cycle <= 5'(WINDOW_LAST);
  assign fired_now = fired || (in_window && (disc_edge || level_sync));
  assign stray_now = stray || (!in_window && disc_edge);

  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state    <= IDLE;
      cycle    <= '0;
      bitn     <= 3'd4;
      trim     <= 5'd16;
      half     <= 1'b0;
      cal_done <= 1'b0;
      inj_cal  <= 1'b0;
      fired    <= 1'b0;
      stray    <= 1'b0;
      repeated <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (en_sync) begin
            state <= SETTLE;
            cycle <= '0;
          end
        SETTLE:
          if (cycle == 5'(SETTLE_CYCLES - 1)) begin
            // start bit 4: set it and raise the plate
            state   <= SEARCH;
            cycle   <= '0;
            bitn    <= 3'd4;
            trim    <= 5'b10000;
            inj_cal <= 1'b1;
            fired   <= 1'b0;
            stray   <= 1'b0;
          end else begin
            cycle <= cycle + 5'd1;
          end
        SEARCH: begin
          cycle <= cycle + 5'd1;
          fired <= fired_now;
          stray <= stray_now;
          if (cycle == 5'(INJ_CYCLES - 1))
            inj_cal <= 1'b0;   // the test charge
          if (cycle == 5'(BIT_CYCLES - 1)) begin
            cycle   <= '0;
            fired   <= 1'b0;
            stray   <= 1'b0;
            inj_cal <= 1'b1;
            if (stray_now && !repeated) begin
              // the same bit again, with the same code
              repeated <= 1'b1;
            end else begin
              // keep the bit under test only if the test charge fired
              trim[bitn] <= fired_now;
              if (bitn == 3'd0) begin
                state   <= DONE;
                inj_cal <= 1'b0;
              end else begin
                bitn              <= bitn - 3'd1;
                trim[bitn - 3'd1] <= 1'b1;
              end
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
