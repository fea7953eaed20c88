`timescale 1ns/1ps

// Charge is counted in units of one LSB capacitor times vref, so the top
// plate deviation and the comparator error share one scale. vin is a
// fraction of vref.
module dac_comparator (
    input  logic        trk,
    input  logic        rst,
    input  logic        az,
    input  logic        en,
    input  logic [9:0]  d,
    input  logic        dd,
    input  logic [34:0] trim,
    input  logic        clk_cmp,
    output logic        cmp
);

  localparam int DUMMY = 10;

  // settings
  real weight [0:9];
  real dummy_weight;
  real trim_unit;
  real vin;
  real error;
  real noise_rms;
  integer seed;
  int  forced;    // 1 clears and 2 keeps every trial
  bit  unknown = 0;

  // state
  real plate [0:DUMMY];
  real reset_charge;
  real stored_top;

  task automatic set_nominal();
    weight[0] = 1.0;
    weight[1] = 2.0;
    weight[2] = 4.0;
    weight[3] = 8.0;
    weight[4] = 16.0;
    weight[5] = 24.0;
    weight[6] = 56.0;
    weight[7] = 120.0;
    weight[8] = 248.0;
    weight[9] = 504.0;
    dummy_weight = 1.0;
    trim_unit = 0.125;
    vin = 0.0;
    error = 0.0;
    noise_rms = 0.0;
    seed = 1;
    forced = 0;
  endtask

  // written out in full because loops are slow in the simulator
  function automatic real plate_charge();
    return dummy_weight * plate[DUMMY]
           + weight[0] * plate[0] + weight[1] * plate[1] + weight[2] * plate[2]
           + weight[3] * plate[3] + weight[4] * plate[4]
           + (weight[5] + trim_unit * trim[6:0]) * plate[5]
           + (weight[6] + trim_unit * trim[13:7]) * plate[6]
           + (weight[7] + trim_unit * trim[20:14]) * plate[7]
           + (weight[8] + trim_unit * trim[27:21]) * plate[8]
           + (weight[9] + trim_unit * trim[34:28]) * plate[9];
  endfunction

  function automatic real top();
    if (rst)
      return 0.0;
    return plate_charge() - reset_charge;
  endfunction

  // bottom plates float while neither tracking nor driven
  event input_changed;

  wire [DUMMY:0] drive = {dd, d};

  for (genvar k = 0; k <= DUMMY; k++) begin : bottom
    always @(trk or en or drive[k] or input_changed) begin
      if (trk)
        plate[k] = vin;
      else if (en)
        plate[k] = drive[k] ? 1.0 : 0.0;
    end
  end

  task automatic set_input(real value);
    vin = value;
    -> input_changed;
    #0;
  endtask

  initial begin
    set_nominal();
    for (int k = 0; k <= DUMMY; k++)
      plate[k] = 0.0;
    reset_charge = 0.0;
    stored_top = 0.0;
    cmp = 1'b0;
  end

  always @(negedge rst)
    reset_charge = plate_charge();

  // the preamp stores its input at the az fall
  always @(negedge az)
    stored_top = top();

  always @(posedge clk_cmp) begin
    real difference;
    logic decision;
    difference = az ? 0.0 : top() - stored_top;
    if (noise_rms > 0.0)
      difference += noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    decision = (difference + error) < 0.0;
    if (forced == 1)
      decision = 1'b0;
    else if (forced == 2)
      decision = 1'b1;
    if (unknown)
      decision = 1'bx;
    cmp <= #20 decision;
  end

endmodule
