// Bench top for rx_logic under cocotb
`timescale 1ps/1ps

module logic_top;
  // clock and inputs
  // Starting high puts the first rising edge at 500 ps, after the reset that the bench
  // writes at time 0 has come through its 250 ps delay.
  logic clk2 = 1'b1;
  logic rst_n;
  logic [7:0] d;
  logic [3:0] e;
  logic host_sel, host_write;
  logic [4:0] host_addr;
  logic [15:0] host_wdata;

  // outputs
  logic clk500;
  logic [31:0] word;
  logic [15:0] err_word;
  logic [31:0] gen_word;
  logic mute;
  logic [6:0] path;
  logic [5:0] trim_e, trim_o, trim_x, thr;
  logic [6:0] tap;
  logic [2:0] tau;
  logic [1:0] peak;
  logic [15:0] host_rdata;
  logic ready, fail;

  always #250 clk2 = ~clk2;

  // The bench writes these at the clk2 rising edge. The delay puts every change 250 ps
  // after that edge, where the lane's demultiplexer puts its words, so no write races a flop.
  logic [11:0] lane_word;
  logic rst_drive;
  logic [22:0] host_drive;
  assign #250 {e, d} = lane_word;
  assign #250 rst_n = rst_drive;
  assign #250 {host_sel, host_write, host_addr, host_wdata} = host_drive;

  // Every output sits in one of these, so a scan of both covers them all. Each is read
  // with one access a cycle, which is most of what keeps the bench fast.
  wire [46:0] status_bus = {clk500, ready, fail, mute, peak, tau, tap, thr, trim_x, trim_o, trim_e, path};
  wire [95:0] data_bus = {gen_word, host_rdata, err_word, word};

  rx_logic dut (.*);
endmodule
