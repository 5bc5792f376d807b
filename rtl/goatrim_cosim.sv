// Goatrim start-up logic packed for ngspice's d_cosim (Verilator): one input vector and one output
// vector, because `ngspice vlnggen` reorders separate ports. Bit order, most significant first,
// is the order in which the bench lists the bridge nodes.
module goatrim_cosim (
    input  logic [4:0] din,   // {clk, rst_n, en, disc, strobe}
    output logic [10:0] dout  // {run, gclk, hit, cal_done, half, inj, trim[4:0]}
);
  logic [4:0] trim;
  logic inj, half, cal_done, hit, gclk;
  goatrim_ctrl u_ctrl (
      .clk(din[4]), .rst_n(din[3]), .en(din[2]), .disc(din[1]), .strobe(din[0]),
      .trim(trim), .inj(inj), .half(half), .cal_done(cal_done), .hit(hit), .gclk(gclk));
  // the clock gate's own enable drives the gate's transistors in the channel deck
  assign dout = {u_ctrl.run, gclk, hit, cal_done, half, inj, trim};
endmodule
