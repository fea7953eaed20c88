`timescale 1ns/1ps

// sample instants of the controller for the clock and reset of a bench
module ctrl_timing_tb;

  real first_edge_ns = 100.5;
  real period_ns = 312.5;
  real high_ns = 156.25;
  real release_ns = 1117.0;
  real stop_ns = 100000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp = 1'b0;
  logic trk, rst, az, cal, en, dd, dh, clk_cmp;
  logic [9:0] d;
  logic [6:0] trim9, trim8, trim7, trim6, trim5;

  ctrl_cosim controller (.*);

  initial begin
    void'($value$plusargs("first_edge_ns=%f", first_edge_ns));
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("high_ns=%f", high_ns));
    void'($value$plusargs("release_ns=%f", release_ns));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    fork
      begin
        #(first_edge_ns);
        forever begin
          clk = 1'b1;
          #(high_ns);
          clk = 1'b0;
          #(period_ns - high_ns);
        end
      end
      begin
        #(release_ns);
        rst_n = 1'b1;
      end
      begin
        #(stop_ns);
        $finish;
      end
    join
  end

endmodule
