`timescale 1ns/1ps

// controller rtl on the real-number model: calibration, then conversions of
// dc points, a ramp or a coherent sine, one code a line into +codes
module model_tb;

  localparam real PERIOD_NS = 312.5;
  localparam real FRAME_NS = 16 * PERIOD_NS;
  localparam int CAL_LIMIT_CYCLES = 450;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp;
  logic trk, rst, az, cal, en, dd, dh, clk_cmp, valid, cal_done, track;
  logic [9:0] d, dout;
  logic [34:0] trim;

  cupcal_ctrl controller (.*);

  cupcal_model model (
      .trk, .rst, .az, .cal, .en, .d, .dd, .dh, .trim, .clk_cmp, .cmp
  );

  string mode, params, after, inputs_path, codes_path;
  int seed = 1;
  int count = 0;
  int codes_file;
  real low = 0.0, high = 1.0;
  real amplitude = 0.5, offset = 0.5;
  int bin = 1;
  real inputs [$];

  always #(PERIOD_NS / 2) clk = !clk;

  task automatic read_inputs(string path);
    int file, scanned;
    real value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: no input file %s", path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      scanned = $fscanf(file, "%f\n", value);
      if (scanned != 1) begin
        $display("error: garbled line in %s", path);
        $fatal(1);
      end
      inputs.push_back(value);
    end
    $fclose(file);
  endtask

  // input of conversion n and its slope in fractions of vref per ns
  task automatic input_of(int n, output real value, output real slope);
    real phase;
    if (mode == "ramp") begin
      value = low + (high - low) * n / (count - 1);
      slope = (high - low) / (count - 1) / FRAME_NS;
    end else if (mode == "sine") begin
      phase = 2.0 * 3.14159265358979 * bin * n / count;
      value = offset + amplitude * $sin(phase);
      slope = amplitude * 2.0 * 3.14159265358979 * bin / count / FRAME_NS * $cos(phase);
    end else begin
      value = inputs[n];
      slope = 0.0;
    end
  endtask

  initial begin
    real value, slope;
    if (!$value$plusargs("params=%s", params) || !$value$plusargs("mode=%s", mode)) begin
      $display("error: +params=FILE and +mode=calibrate|dc|ramp|sine are required");
      $fatal(1);
    end
    void'($value$plusargs("seed=%d", seed));
    model.load(params);
    model.seed = seed;

    if (mode == "dc") begin
      if (!$value$plusargs("inputs=%s", inputs_path)) begin
        $display("error: +inputs=FILE is required for dc");
        $fatal(1);
      end
      read_inputs(inputs_path);
      count = inputs.size();
    end else if (mode == "ramp" || mode == "sine") begin
      if (!$value$plusargs("count=%d", count) || count < 2) begin
        $display("error: +count=N of two or more is required for %s", mode);
        $fatal(1);
      end
      void'($value$plusargs("low=%f", low));
      void'($value$plusargs("high=%f", high));
      void'($value$plusargs("amplitude=%f", amplitude));
      void'($value$plusargs("offset=%f", offset));
      void'($value$plusargs("bin=%d", bin));
    end else if (mode != "calibrate") begin
      $display("error: unknown mode %s", mode);
      $fatal(1);
    end
    if (count > 0 && !$value$plusargs("codes=%s", codes_path)) begin
      $display("error: +codes=FILE is required for %s", mode);
      $fatal(1);
    end

    // reset, then calibration
    #(3 * PERIOD_NS + 17.0) rst_n = 1'b1;
    fork : calibration
      @(posedge cal_done) disable calibration;
      begin
        #(CAL_LIMIT_CYCLES * PERIOD_NS);
        $display("error: calibration did not finish in %0d cycles", CAL_LIMIT_CYCLES);
        $fatal(1);
      end
    join
    $display("words %0d %0d %0d %0d %0d", trim[34:28], trim[27:21], trim[20:14],
             trim[13:7], trim[6:0]);
    if (count == 0)
      $finish;

    // conversions may run on other parameters than calibration did, such as
    // another temperature's, with the words kept
    if ($value$plusargs("after=%s", after)) begin
      model.load(after);
      model.seed = seed + 1;
    end

    // each input is set after a valid pulse and sampled at r4 of that frame;
    // its code loads at r0 of the next
    codes_file = $fopen(codes_path, "w");
    @(posedge valid);
    input_of(0, value, slope);
    model.set_moving_input(value, slope);
    for (int n = 1; n <= count; n++) begin
      @(posedge valid);
      #1;
      $fdisplay(codes_file, "%0d", dout);
      if (n < count) begin
        input_of(n, value, slope);
        model.set_moving_input(value, slope);
      end
    end
    $fclose(codes_file);
    $display("converted %0d", count);
    $finish;
  end

endmodule
