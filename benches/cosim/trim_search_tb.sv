`timescale 1ns/1ps

// calibration search of the controller rtl on measured couplings
//
// the couplings file holds one line per driven net, "name ratio", where ratio
// is the net's share of the top plate's capacitance, then lines "offset_1 v",
// "offset_2 v" (comparator error in volts in the first and the exchanged pass) and
// "noise v" (rms, input-referred).
module trim_search_tb;

  localparam real PERIOD_NS = 312.5;
  localparam int NETS = 46;
  localparam int STOP_CYCLES = 450;

  real vref = 1.2;
  real bit_ratio [10];
  real dummy_ratio;
  real trim_ratio [5][7];
  real offset_1, offset_2, noise;
  int seed = 1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp = 1'b0;
  logic trk, rst, az, cal, en, dd, clk_cmp, valid, cal_done, track;
  logic [9:0] d, dout;
  logic [34:0] trim;

  cupcal_ctrl controller (.*);

  real held;
  logic held_dd;

  function automatic real top_voltage();
    real sum = 0.0;
    if (!en) return 0.0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if (d[bit_index]) sum += bit_ratio[bit_index] * vref;
    if (dd) sum += dummy_ratio * vref;
    for (int capacitor = 0; capacitor < 5; capacitor++)
      for (int element = 0; element < 7; element++)
        if (trim[7 * capacitor + element] && d[capacitor + 5])
          sum += trim_ratio[capacitor][element] * vref;
    return sum;
  endfunction

  task automatic read_couplings(string path);
    int file, count;
    string name;
    real value;
    int found = 0;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: no couplings file %s", path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) begin
        $display("error: garbled line in %s", path);
        $fatal(1);
      end
      found++;
      if (name == "bd") dummy_ratio = value;
      else if (name == "offset_1") offset_1 = value;
      else if (name == "offset_2") offset_2 = value;
      else if (name == "noise") noise = value;
      else if (name.len() == 2 && name[0] == "b") bit_ratio[name[1] - "0"] = value;
      else if (name.len() == 4 && name[0] == "t")
        trim_ratio[name[1] - "5"][name[3] - "0"] = value;
      else begin
        $display("error: unknown net %s in %s", name, path);
        $fatal(1);
      end
    end
    $fclose(file);
    if (found != NETS + 3) begin
      $display("error: %0d entries in %s, expected %0d", found, path, NETS + 3);
      $fatal(1);
    end
  endtask

  // the preamp stores the top plate at the az fall, the latch compares at clk_cmp
  always @(negedge az) begin
    held = top_voltage();
    held_dd = dd;
  end

  always @(posedge clk_cmp) begin
    real step, error;
    step = top_voltage() - held;
    // the first pass holds the lower group low in phase a
    error = held_dd ? offset_2 : offset_1;
    step += error + noise * $dist_normal(seed, 0, 1000) / 1000.0;
    cmp <= (step < 0.0);
  end

  initial begin
    string path;
    if (!$value$plusargs("couplings=%s", path)) begin
      $display("error: +couplings=FILE is required");
      $fatal(1);
    end
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("vref=%f", vref));
    read_couplings(path);
    fork
      forever begin
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
      end
      begin
        #(3 * PERIOD_NS + 17.0) rst_n = 1'b1;
        @(posedge cal_done);
        $display("words %0d %0d %0d %0d %0d", trim[34:28], trim[27:21], trim[20:14],
                 trim[13:7], trim[6:0]);
        $finish;
      end
      begin
        #(STOP_CYCLES * PERIOD_NS);
        $display("error: calibration did not finish in %0d cycles", STOP_CYCLES);
        $fatal(1);
      end
    join
  end

endmodule
