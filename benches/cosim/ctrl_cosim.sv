`timescale 1ns/1ps

// controller as ngspice sees it: core controls out, events logged as text.
// d_cosim with icarus stalls on a vector port wider than 32 bits, so the trim
// words leave as five ports of their own.
module ctrl_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    output logic        trk,
    output logic        rst,
    output logic        az,
    output logic        cal,
    output logic        en,
    output logic [9:0]  d,
    output logic        dd,
    output logic        dh,
    output logic [6:0]  trim9,
    output logic [6:0]  trim8,
    output logic [6:0]  trim7,
    output logic [6:0]  trim6,
    output logic [6:0]  trim5,
    output logic        clk_cmp
);

  logic [9:0] dout;
  logic       valid;
  logic       cal_done;
  logic       track;
  logic       cal_seen;
  logic [34:0] trim;

  cupcal_ctrl controller (.*);

  assign {trim9, trim8, trim7, trim6, trim5} = trim;

  always @(negedge trk)
    if (rst_n) $display("event sample %0.3f", $realtime);

  always @(negedge track)
    if (rst_n) $display("event track_fall %0.3f", $realtime);

`ifdef SHORT_CALIBRATION
  // Frame benches calibrate C9 alone, in one comparison. The search state is
  // set to the last step of the exchanged pass while the controller holds
  // after reset, with the first pass's word at mid-scale, so every trim word
  // stays at 64.
  initial begin
    @(posedge rst_n);
    #1;
    force controller.capacitor = 3'd4;
    force controller.pass = 1'b1;
    force controller.trial_bit = 3'd0;
    force controller.first_word = 7'd64;
    #1;
    release controller.capacitor;
    release controller.pass;
    release controller.trial_bit;
    release controller.first_word;
  end
`endif

  always @(posedge clk) begin
    if (valid) $display("event code %0d %0.3f", dout, $realtime);
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) cal_seen <= 1'b0;
    else if (cal_done && !cal_seen) begin
      cal_seen <= 1'b1;
      $display("event trim %0d %0d %0d %0d %0d %0.3f", trim[34:28], trim[27:21],
               trim[20:14], trim[13:7], trim[6:0], $realtime);
    end

endmodule
