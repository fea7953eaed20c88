`timescale 1ns/1ps

// Real-number model of the analog core: bootstrapped sampling onto the bottom
// plates, charge redistribution on the top plate, and the preamp and
// StrongARM as one comparator with offset, noise and settling residue.
//
// Charge is counted in LSB capacitors times vref, so a plate at vref carries
// its weight and the top plate's deviation and the comparator's errors share
// one scale. vin is a fraction of vref.
module cupcal_model (
    input  logic        trk,
    input  logic        rst,
    input  logic        az,
    input  logic        cal,
    input  logic        en,
    input  logic [9:0]  d,
    input  logic        dd,
    input  logic        dh,
    input  logic [34:0] trim,
    input  logic        clk_cmp,
    output logic        cmp
);

  localparam int DUMMY = 10;
  localparam int ELEMENTS = 35;
  localparam int TRACK_POINTS = 3;

  // capacitors: weight of each bit, the dummy and each trim element
  real weight [0:9];
  real dummy_weight;
  real trim_unit;
  real trim_weight [0:ELEMENTS-1];
  real half_weight;
  bit  element_weights;

  // comparator: offsets common, by pass and in conversion; noise by mode
  real error;
  real error_first;
  real error_second;
  real error_conversion;
  real noise_calibration;
  real noise_conversion;
  integer seed;

  // share of the last plate step still unsettled at the fire
  real residue;

  // sampling: plate lag = track_tau * input slope, tau at vin = 0, 1/2 and 1
  real track_tau [0:TRACK_POINTS-1];

  // input, its slope in fractions of vref per ns, and test hooks
  real vin;
  real vin_slope;
  int  forced;    // 1 clears and 2 keeps every trial
  bit  unknown = 0;

  // state
  real plate [0:DUMMY];
  real reset_charge;
  real stored_top;
  real last_top;
  logic stored_dd;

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
    half_weight = trim_unit / 2;
    element_weights = 0;
    for (int element = 0; element < ELEMENTS; element++)
      trim_weight[element] = trim_unit * (1 << (element % 7));
    error = 0.0;
    error_first = 0.0;
    error_second = 0.0;
    error_conversion = 0.0;
    noise_calibration = 0.0;
    noise_conversion = 0.0;
    residue = 0.0;
    for (int point = 0; point < TRACK_POINTS; point++)
      track_tau[point] = 0.0;
    vin = 0.0;
    vin_slope = 0.0;
    seed = 1;
    forced = 0;
  endtask

  task automatic set_noise(real rms);
    noise_calibration = rms;
    noise_conversion = rms;
  endtask

  // parameter file: one "name value" a line, names as the fields above with
  // weight_N, trim_weight_N and track_tau_N for array entries
  task automatic load(string path);
    int file, count;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: no model parameters in %s", path);
      $fatal(1);
    end
    set_nominal();
    element_weights = 1;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) begin
        $display("error: garbled line in %s", path);
        $fatal(1);
      end
      if (!set_parameter(name, value)) begin
        $display("error: unknown parameter %s in %s", name, path);
        $fatal(1);
      end
    end
    $fclose(file);
    update_trim_sums();
  endtask

  function automatic bit set_parameter(string name, real value);
    int index;
    if (name == "dummy_weight") dummy_weight = value;
    else if (name == "error") error = value;
    else if (name == "error_first") error_first = value;
    else if (name == "error_second") error_second = value;
    else if (name == "error_conversion") error_conversion = value;
    else if (name == "noise_calibration") noise_calibration = value;
    else if (name == "noise_conversion") noise_conversion = value;
    else if (name == "residue") residue = value;
    else if (name == "half_weight") half_weight = value;
    else if ($sscanf(name, "trim_weight_%d", index) == 1 && index >= 0 && index < ELEMENTS)
      trim_weight[index] = value;
    else if ($sscanf(name, "weight_%d", index) == 1 && index >= 0 && index < 10)
      weight[index] = value;
    else if ($sscanf(name, "track_tau_%d", index) == 1 && index >= 0 && index < TRACK_POINTS)
      track_tau[index] = value;
    else
      return 0;
    return 1;
  endfunction

  // sums of the enabled elements, kept up to date as the words change
  real trim_sum [0:4];

  task automatic update_trim_sums();
    for (int capacitor = 0; capacitor < 5; capacitor++) begin
      trim_sum[capacitor] = 0.0;
      for (int element = 0; element < 7; element++)
        if (trim[7 * capacitor + element] === 1'b1)
          trim_sum[capacitor] += trim_weight[7 * capacitor + element];
    end
  endtask

  always @(trim) update_trim_sums();

  function automatic real trim_charge(int capacitor, logic [6:0] word);
    if (!element_weights)
      return trim_unit * word;
    return trim_sum[capacitor];
  endfunction

  // An enabled trim element follows its bit's plate, a disabled one stays at
  // vss. The half-step element is driven at all times and never tracks.
  function automatic real plate_charge();
    return (dh === 1'b1 ? half_weight : 0.0)
           + dummy_weight * plate[DUMMY]
           + weight[0] * plate[0] + weight[1] * plate[1] + weight[2] * plate[2]
           + weight[3] * plate[3] + weight[4] * plate[4]
           + (weight[5] + trim_charge(0, trim[6:0])) * plate[5]
           + (weight[6] + trim_charge(1, trim[13:7])) * plate[6]
           + (weight[7] + trim_charge(2, trim[20:14])) * plate[7]
           + (weight[8] + trim_charge(3, trim[27:21])) * plate[8]
           + (weight[9] + trim_charge(4, trim[34:28])) * plate[9];
  endfunction

  function automatic real top();
    if (rst)
      return 0.0;
    return plate_charge() - reset_charge;
  endfunction

  // the plates lag a moving input by the switch's time constant at that level
  function automatic real tracked_input();
    real position, tau;
    int low;
    position = vin * (TRACK_POINTS - 1);
    if (position < 0.0) position = 0.0;
    if (position > TRACK_POINTS - 1) position = TRACK_POINTS - 1;
    low = int'($floor(position));
    if (low > TRACK_POINTS - 2) low = TRACK_POINTS - 2;
    tau = track_tau[low] + (position - low) * (track_tau[low + 1] - track_tau[low]);
    return vin - tau * vin_slope;
  endfunction

  // bottom plates float while neither tracking nor driven
  event input_changed;

  wire [DUMMY:0] drive = {dd, d};

  for (genvar k = 0; k <= DUMMY; k++) begin : bottom
    always @(trk or en or drive[k] or input_changed) begin
      if (trk)
        plate[k] = tracked_input();
      else if (en)
        plate[k] = drive[k] ? 1.0 : 0.0;
    end
  end

  task automatic set_input(real value);
    vin = value;
    vin_slope = 0.0;
    -> input_changed;
    #0;
  endtask

  task automatic set_moving_input(real value, real slope);
    vin = value;
    vin_slope = slope;
    -> input_changed;
    #0;
  endtask

  initial begin
    set_nominal();
    for (int k = 0; k <= DUMMY; k++)
      plate[k] = 0.0;
    reset_charge = 0.0;
    stored_top = 0.0;
    last_top = 0.0;
    stored_dd = 1'b0;
    cmp = 1'b0;
  end

  // the sample: the reset switch opens with every plate on the input
  always @(negedge rst) begin
    reset_charge = plate_charge();
    last_top = 0.0;
  end

  // the preamp stores its input at the az fall
  always @(negedge az) begin
    stored_top = top();
    stored_dd = dd;
    last_top = stored_top;
  end

  always @(posedge clk_cmp) begin
    real settled, difference, offset, rms;
    logic decision;
    settled = top();
    difference = az ? 0.0 : settled + residue * (last_top - settled) - stored_top;
    last_top = settled;

    // the first pass holds the lower group low in phase a
    if (cal) begin
      offset = error + (stored_dd ? error_second : error_first);
      rms = noise_calibration;
    end else begin
      offset = error + error_conversion;
      rms = noise_conversion;
    end
    if (rms > 0.0)
      difference += rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    decision = (difference + offset) < 0.0;

    if (forced == 1)
      decision = 1'b0;
    else if (forced == 2)
      decision = 1'b1;
    if (unknown)
      decision = 1'bx;
    cmp <= #20 decision;
  end

endmodule
