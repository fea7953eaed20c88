`timescale 1ns/1ps

module cupcal_ctrl_tb;

  localparam real HALF_PERIOD = 156.25;
  localparam int  HOLD_CYCLES = 16;
  localparam int  COMPARISONS = 70;
  localparam int  COMPARISON_CYCLES = 5;
  localparam int  CAL_CYCLES = HOLD_CYCLES + COMPARISON_CYCLES * COMPARISONS;
  localparam int  CAPACITOR_CYCLES = 14 * COMPARISON_CYCLES;
  localparam int  FRAME_CYCLES = 16;
  localparam logic [34:0] MID_TRIM = {5{7'd64}};
  localparam logic [9:0]  MSB_TRIAL = 10'b1000000000;
  localparam logic [9:0]  PRECHARGE = 10'b1111111111;

  // calibration sweep, narrowed by +sweep_points for quick runs
  localparam real SWEEP_LOW = 16.0;
  localparam real SWEEP_STEP = 0.05;
  int sweep_points;

  // the sweep runs for about 0.46 s of simulated time
  localparam real WATCHDOG_NS = 8.0e8;

  logic        clk;
  logic        rst_n;
  logic        clock_on;
  logic        cmp;
  logic        trk, rst, az, cal, en, dd, dh, clk_cmp, valid, cal_done, track;
  logic [9:0]  d, dout;
  logic [34:0] trim;

  cupcal_ctrl dut (
      .clk, .rst_n, .cmp, .trk, .rst, .az, .cal, .en, .d, .dd, .dh, .trim,
      .clk_cmp, .dout, .valid, .cal_done, .track
  );

  cupcal_model model (
      .trk, .rst, .az, .cal, .en, .d, .dd, .dh, .trim, .clk_cmp, .cmp
  );

  always #HALF_PERIOD if (clock_on) clk = !clk;

  wire [63:0] outputs = {trk, rst, az, en, d, dd, trim, clk_cmp, dout, valid, cal_done, track};

  // results
  string case_name [0:3];
  int    case_state [0:3];
  string case_detail [0:3];
  string only_case;
  string stimulus_fault;
  int    active_case;

  localparam int NOT_RUN = 0, RUNNING = 1, PASSED = 2, FAILED = 3;

  // helpers shared by the cases and their self-test

  function automatic int ideal_code(real vin);
    real scaled;
    scaled = vin * 1024.0;
    if (scaled < 0.0)
      return 0;
    if (scaled >= 1023.0)
      return 1023;
    return int'($floor(scaled));
  endfunction

  function automatic bit within_steps(logic [6:0] word, real balance, real steps);
    real deviation;
    if ($isunknown(word))
      return 1'b0;
    deviation = word - balance;
    return deviation <= steps + 1e-9 && deviation >= -steps - 1e-9;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real worse(real worst, real value);
    return magnitude(value) > magnitude(worst) ? value : worst;
  endfunction

  function automatic int count_unknown(logic [63:0] value);
    int count;
    count = 0;
    if (!$isunknown(value))
      return 0;
    for (int i = 0; i < 64; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  function automatic logic [10:0] configuration(int capacitor, bit capacitor_high);
    logic [9:0] plate;
    plate = 10'd1 << (capacitor + 5);
    return capacitor_high ? {plate, 1'b0} : {plate - 10'd1, 1'b1};
  endfunction

  // expected outputs just after an edge of cycle g, counted from release.
  // e_stored marks the trim bits that must hold stored words and e_free the
  // bits of the word under search. Other trim bits must be at mid-scale.
  logic        e_trk, e_track, e_rst, e_az, e_en, e_clk_cmp, e_valid, e_cal_done, e_dd, e_dh;
  logic [9:0]  e_d;
  logic [34:0] e_stored, e_free;
  bit          e_check_d, e_dout_load;

  function automatic void expect_at(int g, bit rising);
    int q, p, c, n, frame, next;
    bit pass;

    e_trk = 0;
    e_track = 0;
    e_rst = 1;
    e_az = 1;
    e_en = 0;
    e_clk_cmp = 0;
    e_valid = 0;
    e_cal_done = 0;
    e_d = 10'd0;
    e_dd = 0;
    e_dh = 0;
    e_check_d = 1;
    e_dout_load = 0;
    e_stored = 35'd0;
    e_free = 35'd0;

    if (g < HOLD_CYCLES) begin
      e_en = 1;
      if (!rising && g == HOLD_CYCLES - 1)
        {e_d, e_dd} = configuration(0, 1);
      else
        {e_d, e_dd} = {PRECHARGE, 1'b1};
    end else if (g < CAL_CYCLES) begin
      q = (g - HOLD_CYCLES) / COMPARISON_CYCLES;
      p = (g - HOLD_CYCLES) % COMPARISON_CYCLES;
      c = q / 14;
      pass = (q / 7) % 2;

      e_en = 1;
      e_rst = p == 4 && !rising;
      e_az = p == 0 || (p == 1 && rising) || (p == 4 && !rising);
      e_clk_cmp = p == 4 && rising;
      if (p < 2 || (p == 2 && rising))
        {e_d, e_dd} = configuration(c, !pass);
      else
        {e_d, e_dd} = configuration(c, pass);
      e_stored = (35'd1 << (7 * c)) - 35'd1;
      e_free = 35'h7f << (7 * c);
      e_dh = e_dd;

      if (p == 4 && !rising) begin
        next = q + 1;
        if (next == COMPARISONS) begin
          e_d = PRECHARGE;
          e_dd = 1;
          e_dh = 0;
          e_cal_done = 1;
          e_stored = {35{1'b1}};
          e_free = 35'd0;
        end else begin
          {e_d, e_dd} = configuration(next / 14, !((next / 7) % 2));
          e_dh = e_dd;
          e_stored = (35'd1 << (7 * (next / 14))) - 35'd1;

          // every pass starts from the mid-scale trial
          e_free = next % 7 == 0 ? 35'd0 : 35'h7f << (7 * (next / 14));
        end
      end
    end else begin
      frame = (g - CAL_CYCLES) / FRAME_CYCLES;
      n = (g - CAL_CYCLES) % FRAME_CYCLES;
      e_cal_done = 1;
      e_stored = {35{1'b1}};
      e_valid = n == 0 && frame >= 1;
      e_check_d = 0;
      if (rising) begin
        e_trk = n >= 1 && n <= 3;
        e_track = n >= 1 && n <= 4;
        e_rst = n < 4;
        e_az = n <= 3;
        e_en = n >= 6;
        e_clk_cmp = n >= 6;
        e_dout_load = e_valid;
        e_dd = n == 0;
        e_check_d = n <= 5;
        e_d = n == 0 ? PRECHARGE : MSB_TRIAL;
      end else begin
        e_trk = n <= 3;
        e_track = n <= 3;
        e_rst = n < 4 || n == 15;
        e_az = n < 3 || n == 15;
        e_en = n >= 5;
        e_dd = n == 15;
        if (n == 15) begin
          e_check_d = 1;
          e_d = PRECHARGE;
        end else if (n <= 5) begin
          e_check_d = 1;
          e_d = MSB_TRIAL;
        end
      end
    end
  endfunction

  // The monitor reads expectations from a table built once from expect_at,
  // because calling it at every edge makes the sweep several times slower.
  // Frames after the second repeat the second.
  localparam int TABLE_CYCLES = CAL_CYCLES + 2 * FRAME_CYCLES;

  logic [63:0] table_expected [0:2*TABLE_CYCLES-1];
  logic [63:0] table_mask [0:2*TABLE_CYCLES-1];
  logic [34:0] table_stored [0:2*TABLE_CYCLES-1];
  logic        table_dh [0:2*TABLE_CYCLES-1];

  task automatic build_table();
    for (int g = 0; g < TABLE_CYCLES; g++) begin
      for (int edge_index = 0; edge_index < 2; edge_index++) begin
        expect_at(g, edge_index);
        table_expected[2*g + edge_index] = {e_trk, e_rst, e_az, e_en, e_d, e_dd, MID_TRIM,
                                            e_clk_cmp, 10'd0, e_valid, e_cal_done, e_track};
        table_mask[2*g + edge_index] = {4'hf, e_check_d ? 10'h3ff : 10'h000, 1'b1, ~e_free, 1'b1,
                                        e_dout_load ? 10'h000 : 10'h3ff, 3'b111};
        table_stored[2*g + edge_index] = e_stored;
        table_dh[2*g + edge_index] = e_dh;
      end
    end
  endtask

  // edge-by-edge monitor of every output

  bit          reset_seen;
  bit          running;
  int          cycle_index;
  logic [34:0] stored_trim;
  logic [9:0]  last_dout;
  int          schedule_errors;
  int          reported_errors;
  int          samples;
  int          unknown_bits;
  int          unknown_events;

  function automatic string field_report(logic [63:0] actual, logic [63:0] expected, logic [63:0] mask);
    string text;
    text = "";
    if (mask[63] && actual[63] !== expected[63]) text = {text, $sformatf(" trk=%b", actual[63])};
    if (mask[62] && actual[62] !== expected[62]) text = {text, $sformatf(" rst=%b", actual[62])};
    if (mask[61] && actual[61] !== expected[61]) text = {text, $sformatf(" az=%b", actual[61])};
    if (mask[60] && actual[60] !== expected[60]) text = {text, $sformatf(" en=%b", actual[60])};
    if (((actual[59:50] ^ expected[59:50]) & mask[59:50]) !== 10'd0)
      text = {text, $sformatf(" d=%b/%b", actual[59:50], expected[59:50])};
    if (mask[49] && actual[49] !== expected[49]) text = {text, $sformatf(" dd=%b", actual[49])};
    if (((actual[48:14] ^ expected[48:14]) & mask[48:14]) !== 35'd0)
      text = {text, $sformatf(" trim=%h/%h", actual[48:14], expected[48:14])};
    if (mask[13] && actual[13] !== expected[13]) text = {text, $sformatf(" clk_cmp=%b", actual[13])};
    if (((actual[12:3] ^ expected[12:3]) & mask[12:3]) !== 10'd0)
      text = {text, $sformatf(" dout=%0d/%0d", actual[12:3], expected[12:3])};
    if (mask[2] && actual[2] !== expected[2]) text = {text, $sformatf(" valid=%b", actual[2])};
    if (mask[1] && actual[1] !== expected[1]) text = {text, $sformatf(" cal_done=%b", actual[1])};
    if (mask[0] && actual[0] !== expected[0]) text = {text, $sformatf(" track=%b", actual[0])};
    return text;
  endfunction

  task automatic compare(string where, logic [63:0] expected, logic [63:0] mask);
    if (((outputs ^ expected) & mask) !== 64'd0) begin
      schedule_errors++;
      if (reported_errors < 8) begin
        reported_errors++;
        $display("  mismatch at %s (%0t):%s", where, $time, field_report(outputs, expected, mask));
      end
    end
  endtask

  // cal and dh stay outside the 64-bit output word
  task automatic check_level(string where, string name, logic actual, logic expected);
    if (actual !== expected) begin
      schedule_errors++;
      if (reported_errors < 8) begin
        reported_errors++;
        $display("  mismatch at %s (%0t): %s=%b", where, $time, name, actual);
      end
    end
  endtask

  task automatic check_cal(string where, logic expected);
    check_level(where, "cal", cal, expected);
  endtask

  task automatic count_sample();
    samples++;
    if ($isunknown(outputs))
      unknown_bits += count_unknown(outputs);
    if ($isunknown(cal))
      unknown_bits++;
    if ($isunknown(dh))
      unknown_bits++;
  endtask

  task automatic check_reset_state(string where);
    compare(where, {1'b0, 1'b1, 1'b1, 1'b1, PRECHARGE, 1'b1, MID_TRIM, 1'b0, 10'd0, 3'b000}, {64{1'b1}});
    check_cal(where, 1'b1);
    check_level(where, "dh", dh, 1'b0);
    last_dout = 10'd0;
    stored_trim = MID_TRIM;
  endtask

  task automatic sample(bit rising);
    logic [63:0] expected, mask;
    logic [34:0] stored_bits;
    int q, entry;

    count_sample();
    if (!rst_n) begin
      check_reset_state("reset");
      return;
    end
    if (!running)
      return;

    // keep each word as it is stored
    if (!rising && cycle_index >= HOLD_CYCLES && cycle_index < CAL_CYCLES
        && (cycle_index - HOLD_CYCLES) % COMPARISON_CYCLES == COMPARISON_CYCLES - 1) begin
      q = (cycle_index - HOLD_CYCLES) / COMPARISON_CYCLES;
      if (q % 14 == 13)
        stored_trim[7*(q/14) +: 7] = trim[7*(q/14) +: 7];
    end

    if (cycle_index < TABLE_CYCLES)
      entry = 2 * cycle_index + rising;
    else
      entry = 2 * (CAL_CYCLES + FRAME_CYCLES + (cycle_index - CAL_CYCLES) % FRAME_CYCLES) + rising;
    expected = table_expected[entry];
    mask = table_mask[entry];
    stored_bits = table_stored[entry];
    expected[48:14] = (stored_trim & stored_bits) | (MID_TRIM & ~stored_bits);
    expected[12:3] = last_dout;

    if (((outputs ^ expected) & mask) !== 64'd0)
      compare($sformatf("%s%0d", rising ? "r" : "f", cycle_index), expected, mask);
    check_cal($sformatf("%s%0d", rising ? "r" : "f", cycle_index), !expected[1]);
    check_level($sformatf("%s%0d", rising ? "r" : "f", cycle_index), "dh", dh, table_dh[entry]);

    if (mask[3] == 1'b0)
      last_dout = dout;
    if (!rising)
      cycle_index++;
  endtask

  always @(posedge clk) begin
    if (reset_seen) begin
      #1 sample(1'b1);
    end
  end

  always @(negedge clk) begin
    if (reset_seen) begin
      #1 sample(1'b0);
    end
  end

  always @(negedge rst_n) begin
    running = 0;
    #1 count_sample();
    check_reset_state("reset assertion");
  end

  always @(posedge rst_n) begin
    running = 1;
    cycle_index = 0;
  end

  always @(outputs or cal or dh)
    if (reset_seen && ($isunknown(outputs) || $isunknown(cal) || $isunknown(dh)))
      unknown_events++;


  // cases

  int case_errors;

  task automatic start_case(int index);
    active_case = index;
    case_state[index] = RUNNING;
    case_errors = 0;
    schedule_errors = 0;
    reported_errors = 0;
    $display("%s", case_name[index]);
  endtask

  task automatic note_error(string text);
    case_errors++;
    if (case_errors <= 8)
      $display("  %s", text);
  endtask

  task automatic finish_case(string detail);
    case_errors += schedule_errors;
    case_state[active_case] = case_errors == 0 ? PASSED : FAILED;
    case_detail[active_case] = $sformatf("%s, %0d schedule mismatches", detail, schedule_errors);
  endtask

  function automatic bit selected(int index);
    return only_case == "" || only_case == case_name[index];
  endfunction

  task automatic apply_reset(int cycles);
    rst_n = 0;
    repeat (cycles) @(negedge clk);
    #10 rst_n = 1;
  endtask

  // falling edges from release until cal_done, -1 when it never comes
  task automatic wait_calibration(output int cycles);
    cycles = -1;
    for (int n = 1; n <= CAL_CYCLES + 64; n++) begin
      @(negedge clk);
      #2;
      if (cal_done === 1'b1) begin
        cycles = n;
        break;
      end
    end
  endtask

  int unsigned random_state;

  function automatic int unsigned next_random();
    random_state = random_state * 32'd1664525 + 32'd1013904223;
    return random_state;
  endfunction

  task automatic case_conversion();
    int cycles, pulses, high_samples, converted;
    logic previous_valid;
    real inputs [0:10];
    int  expected [0:10];
    int  forced [0:10];

    start_case(0);
    model.set_nominal();
    if (stimulus_fault == "cmp_stuck")
      model.forced = 1;
    apply_reset(2);
    wait_calibration(cycles);
    if (cycles != CAL_CYCLES)
      note_error($sformatf("cal_done after %0d cycles", cycles));
    if (trim !== MID_TRIM)
      note_error($sformatf("ideal dac calibrated to trim %h", trim));

    // code 0 over a fixed window of four frames and two cycles
    model.forced = 1;
    if (stimulus_fault == "clock_stop")
      clock_on = 0;
    pulses = 0;
    high_samples = 0;
    previous_valid = 0;
    for (int count = 1; count <= 4 * FRAME_CYCLES + 2; count++) begin
      @(posedge clk);
      #2;
      if (valid === 1'b1) begin
        high_samples++;
        if (!previous_valid)
          pulses++;
        if (count % FRAME_CYCLES != 1 || count == 1)
          note_error($sformatf("valid at rising edge %0d after calibration", count));
        if (dout !== 10'd0)
          note_error($sformatf("dout %0d with the clearing pattern", dout));
      end else if (valid !== 1'b0) begin
        note_error($sformatf("valid is %b", valid));
      end
      previous_valid = valid === 1'b1;
    end
    if (pulses != 4 || high_samples != 4)
      note_error($sformatf("%0d valid pulses (%0d cycles high) in four frames", pulses, high_samples));

    // mid-scale, random dc inputs, then full scale and back to zero
    inputs[0] = 512.5 / 1024.0;
    random_state = 32'd20240;
    for (int i = 1; i <= 8; i++)
      inputs[i] = ((next_random() % 1024) + 0.05 + 0.9 * (next_random() % 1000) / 1000.0) / 1024.0;
    for (int i = 0; i <= 8; i++) begin
      forced[i] = 0;
      expected[i] = ideal_code(inputs[i]);
    end
    forced[9] = 2;
    expected[9] = 1023;
    inputs[9] = 0.0;
    forced[10] = 1;
    expected[10] = 0;
    inputs[10] = 1.0;

    // the window ends in cycle 1 of the fifth frame, before its sample at r4
    converted = 0;
    if (stimulus_fault != "cmp_stuck")
      model.forced = forced[0];
    model.set_input(inputs[0]);
    for (int i = 0; i <= 10; i++) begin
      repeat (i == 0 ? FRAME_CYCLES - 1 : FRAME_CYCLES) @(posedge clk);
      #2;
      if (valid !== 1'b1 || dout !== expected[i]) begin
        note_error($sformatf("input %.6f gave dout %0d valid %b, expected %0d",
                             inputs[i], dout, valid, expected[i]));
      end else begin
        converted++;
      end
      if (i < 10) begin
        if (stimulus_fault != "cmp_stuck")
          model.forced = forced[i+1];
        model.set_input(inputs[i+1]);
      end
    end
    clock_on = 1;

    finish_case($sformatf("%0d valid pulses in four frames of code 0, %0d of 11 codes exact",
                          pulses, converted));
  endtask

  // With a comparator error the two passes can stop on either side of a
  // word, so their rounded mean is held to one step. Without one the
  // half-step element makes both passes round, and the word is held to half
  // a step.
  task automatic case_calibration_sweep();
    real balance [0:4];
    real lower, deviation, worst [0:2];
    int  checked, misses [0:2];
    real error, scale, limit;
    logic [6:0] word;

    start_case(1);
    checked = 0;
    for (int setting = 0; setting < 3; setting++) begin
      error = setting == 0 ? 1.5 : setting == 1 ? -1.5 : 0.0;
      scale = setting == 0 ? 1.1 : setting == 1 ? 0.9 : 1.0;
      limit = setting == 2 ? 0.5 : 1.0;
      worst[setting] = 0.0;
      misses[setting] = 0;
      for (int point = 0; point < sweep_points; point++) begin
        model.set_nominal();
        model.trim_unit = 0.125 * scale;
        model.half_weight = model.trim_unit / 2;
        model.error = error;
        model.weight[0] = 1.02;
        model.weight[1] = 1.97;
        model.weight[2] = 4.05;
        model.weight[3] = 7.96;
        model.weight[4] = 16.03;
        model.dummy_weight = 0.99;
        if (stimulus_fault == "cmp_stuck")
          model.forced = 1;
        apply_reset(2);
        repeat (HOLD_CYCLES) @(negedge clk);

        // place each capacitor's balance once the words below it are stored
        for (int c = 0; c < 5; c++) begin
          #1;
          balance[c] = SWEEP_LOW + ((point + sweep_points / 5 * c) % sweep_points) * SWEEP_STEP;
          lower = model.dummy_weight;
          for (int k = 0; k < 5 + c; k++)
            lower += model.weight[k];
          for (int j = 0; j < c; j++)
            lower += model.trim_unit * trim[7*j +: 7];
          model.weight[5 + c] = lower - balance[c] * model.trim_unit;
          repeat (CAPACITOR_CYCLES) @(negedge clk);
        end

        #2;
        if (cal_done !== 1'b1)
          note_error($sformatf("no cal_done at cycle %0d of point %0d", CAL_CYCLES, point));
        for (int c = 0; c < 5; c++) begin
          word = trim[7*c +: 7];
          checked++;
          deviation = $isunknown(word) ? 99.0 : word - balance[c];
          worst[setting] = worse(worst[setting], deviation);
          if (!within_steps(word, balance[c], limit)) begin
            misses[setting]++;
            note_error($sformatf("error %+.1f: C%0d word %0d for balance %.2f",
                                 error, c + 5, word, balance[c]));
          end
        end
      end
    end
    finish_case($sformatf({"%0d words, balance %.2f to %.2f steps, worst %+.2f steps at +1.5 LSB (trim unit x1.1) ",
                           "and %+.2f at -1.5 LSB (x0.9), %0d and %0d beyond one step, worst %+.2f with no ",
                           "error, %0d beyond half a step"},
                          checked, SWEEP_LOW, SWEEP_LOW + (sweep_points - 1) * SWEEP_STEP,
                          worst[0], worst[1], misses[0], misses[1], worst[2], misses[2]));
  endtask

  task automatic case_reset_restart();
    int cycles, fire_cycle;
    logic [34:0] reference, at_reset;

    start_case(2);
    model.set_nominal();
    model.weight[5] = 24.9;
    model.weight[6] = 54.7;
    model.weight[7] = 122.1;
    model.weight[8] = 247.4;
    model.weight[9] = 505.7;
    model.error = 0.4;
    model.set_noise(0.02);
    if (stimulus_fault == "cmp_stuck")
      model.forced = 1;

    model.seed = 11;
    apply_reset(2);
    wait_calibration(cycles);
    reference = trim;
    if (cycles != CAL_CYCLES)
      note_error($sformatf("first calibration took %0d cycles", cycles));
    if (reference[6:0] === 7'd64 || reference[13:7] === 7'd64 || $isunknown(reference))
      note_error($sformatf("reference words %h leave C5 or C6 at mid-scale", reference));

    // reset while clk_cmp is high in the exchanged pass of C7
    model.seed = 11;
    apply_reset(2);
    fire_cycle = HOLD_CYCLES + COMPARISON_CYCLES * (14 * 2 + 7 + 3) + 4;
    repeat (fire_cycle + 1) @(posedge clk);
    #30;
    at_reset = trim;
    if (clk_cmp !== 1'b1)
      note_error("reset did not land on a comparator fire");
    if (at_reset[13:0] === {2{7'd64}})
      note_error("C5 and C6 words still at mid-scale when reset");
    rst_n = 0;
    #1;
    if (clk_cmp !== 1'b0 || trim !== MID_TRIM || rst !== 1'b1 || en !== 1'b1 || d !== PRECHARGE)
      note_error("outputs not cleared at once by rst_n");
    repeat (3) @(negedge clk);
    model.seed = 11;
    #10 rst_n = 1;
    wait_calibration(cycles);
    if (cycles != CAL_CYCLES)
      note_error($sformatf("calibration after the reset took %0d cycles", cycles));
    if (trim !== reference)
      note_error($sformatf("words %h after the reset, %h before", trim, reference));

    // reset in the middle of a conversion frame
    model.set_input(0.3);
    repeat (FRAME_CYCLES + 9) @(posedge clk);
    #30 rst_n = 0;
    repeat (1) @(negedge clk);
    model.seed = 11;
    #10 rst_n = 1;
    wait_calibration(cycles);
    if (cycles != CAL_CYCLES)
      note_error($sformatf("calibration after a reset in a frame took %0d cycles", cycles));
    if (trim !== reference)
      note_error($sformatf("words %h after a reset in a frame, %h before", trim, reference));
    repeat (2 * FRAME_CYCLES + 2) @(posedge clk);

    finish_case($sformatf("reference words %h, restart from C7 and from a frame", reference));
  endtask

  task automatic case_unknown_outputs();
    int cycles;

    start_case(3);
    model.set_nominal();
    if (stimulus_fault == "cmp_stuck")
      model.forced = 1;
    model.set_input(0.7);
    apply_reset(1);
    wait_calibration(cycles);
    repeat (3 * FRAME_CYCLES) @(posedge clk);
    #1;
    if (samples == 0)
      note_error("no output samples");
    if (unknown_bits != 0 || unknown_events != 0)
      note_error($sformatf("%0d unknown output bits sampled, %0d unknown output events",
                           unknown_bits, unknown_events));
    finish_case($sformatf("%0d unknown bits in %0d samples of 66 output bits", unknown_bits, samples));
  endtask

  // known answers for the helpers and the model

  logic        probe_trk, probe_rst, probe_az, probe_en, probe_dd, probe_fire, probe_cmp;
  logic [9:0]  probe_d;
  logic [34:0] probe_trim;

  cupcal_model probe (
      .trk(probe_trk), .rst(probe_rst), .az(probe_az), .cal(1'b0), .en(probe_en), .d(probe_d),
      .dd(probe_dd), .dh(1'b0), .trim(probe_trim), .clk_cmp(probe_fire), .cmp(probe_cmp)
  );

  int self_passed, self_failed;

  task automatic expect_true(string name, bit condition);
    if (condition) begin
      self_passed++;
    end else begin
      self_failed++;
      $display("  self-test failed: %s", name);
    end
  endtask

  task automatic probe_fire_now(output logic decision);
    #10 probe_fire = 1;
    #40 decision = probe_cmp;
    probe_fire = 0;
    #10;
  endtask

  // one two-phase comparison of C9 against the lower group, first pass
  task automatic probe_comparison(real c9, real error, output logic decision);
    probe.set_nominal();
    probe.weight[9] = c9;
    probe.error = error;
    probe_trim = MID_TRIM;
    probe_trk = 0;
    probe_en = 1;
    probe_rst = 1;
    probe_az = 1;
    {probe_d, probe_dd} = configuration(4, 1);
    #10 probe_rst = 0;
    #10 probe_az = 0;
    #10 {probe_d, probe_dd} = configuration(4, 0);
    probe_fire_now(decision);
  endtask

  task automatic probe_sample(real vin, logic [9:0] trial, output real top, output logic decision);
    probe.set_nominal();
    probe_trim = MID_TRIM;
    probe_en = 0;
    probe_rst = 1;
    probe_az = 1;
    probe_trk = 1;
    probe.set_input(vin);
    #10 probe_rst = 0;
    probe_trk = 0;
    #10 probe_az = 0;
    #10 probe_d = trial;
    probe_dd = 0;
    probe_en = 1;
    #1 top = probe.top();
    probe_fire_now(decision);
  endtask

  task automatic run_selftest();
    logic decision;
    real top;

    self_passed = 0;
    self_failed = 0;

    expect_true("ideal code at mid-scale", ideal_code(512.5 / 1024.0) == 512);
    expect_true("ideal code at a quarter", ideal_code(256.3 / 1024.0) == 256);
    expect_true("ideal code below one LSB", ideal_code(0.99 / 1024.0) == 0);
    expect_true("ideal code below zero", ideal_code(-0.01) == 0);
    expect_true("ideal code above full scale", ideal_code(1.01) == 1023);

    expect_true("word at balance", within_steps(7'd64, 64.0, 1.0));
    expect_true("word one step above", within_steps(7'd65, 64.0, 1.0));
    expect_true("word one step below", within_steps(7'd63, 64.0, 1.0));
    expect_true("word two steps above", !within_steps(7'd66, 64.0, 1.0));
    expect_true("word two steps below", !within_steps(7'd62, 64.0, 1.0));
    expect_true("word 1.05 steps below", !within_steps(7'd64, 65.05, 1.0));
    expect_true("unknown word", !within_steps(7'bx, 64.0, 1.0));
    expect_true("word half a step above", within_steps(7'd64, 63.5, 0.5));
    expect_true("word half a step below", within_steps(7'd64, 64.5, 0.5));
    expect_true("word 0.55 steps above", !within_steps(7'd64, 63.45, 0.5));
    expect_true("word 0.55 steps below", !within_steps(7'd64, 64.55, 0.5));

    expect_true("worst of 0.3 then -0.9", worse(worse(0.0, 0.3), -0.9) == -0.9);
    expect_true("worst of -0.9 then 0.3", worse(worse(0.0, -0.9), 0.3) == -0.9);
    expect_true("worst of 0.2 then 0.7", worse(worse(0.0, 0.2), 0.7) == 0.7);
    expect_true("worst of 0.7 then 0.2", worse(worse(0.0, 0.7), 0.2) == 0.7);

    expect_true("no unknown bits", count_unknown(64'h0123456789abcdef) == 0);
    expect_true("one x bit", count_unknown({63'd0, 1'bx}) == 1);
    expect_true("one z bit", count_unknown({1'bz, 63'd0}) == 1);
    expect_true("all bits x", count_unknown({64{1'bx}}) == 64);

    // edge table
    expect_at(15, 1);
    expect_true("hold r15 keeps plates on vref", e_rst && e_az && e_en && e_d == PRECHARGE && e_dd);
    expect_at(15, 0);
    expect_true("hold f15 applies C5 high", e_en && e_d == 10'b0000100000 && !e_dd);
    expect_at(16, 1);
    expect_true("comparison r0 drops rst", !e_rst && e_az && !e_clk_cmp);
    expect_at(16, 0);
    expect_true("comparison f0 keeps az", !e_rst && e_az);
    expect_at(17, 0);
    expect_true("comparison f1 drops az", !e_rst && !e_az && e_d == 10'b0000100000);
    expect_at(18, 0);
    expect_true("comparison f2 lower group high", e_d == 10'b0000011111 && e_dd);
    expect_at(19, 0);
    expect_true("comparison f3 no fire yet", !e_clk_cmp && !e_rst);
    expect_at(20, 1);
    expect_true("comparison r4 fires", e_clk_cmp && !e_rst);
    expect_at(20, 0);
    expect_true("comparison f4 resets", e_rst && e_az && !e_clk_cmp && e_d == 10'b0000100000);
    expect_at(17, 1);
    expect_true("search word free during a comparison", e_free == 35'h7f && e_stored == 35'd0);
    expect_at(16 + 5 * 6 + 4, 0);
    expect_true("exchanged pass starts from mid-scale", e_free == 35'd0 && e_stored == 35'd0);
    expect_at(16 + 5 * 13 + 4, 0);
    expect_true("C5 word held from the hand-over", e_free == 35'd0 && e_stored == 35'h7f);
    expect_at(16 + 5 * 7, 1);
    expect_true("exchanged pass starts lower group high", e_d == 10'b0000011111 && e_dd);
    expect_at(16 + 5 * 14 + 4, 0);
    expect_true("hand-over to C6", e_d == 10'b0001000000 && !e_dd);
    expect_at(CAL_CYCLES - 1, 0);
    expect_true("calibration ends on vref", e_cal_done && e_en && e_rst && e_az && e_d == PRECHARGE && e_dd);
    expect_at(CAL_CYCLES, 1);
    expect_true("first frame r0 releases the plates", !e_trk && !e_en && e_rst && !e_valid);
    expect_at(CAL_CYCLES, 0);
    expect_true("frame f0 starts tracking", e_trk && e_track && !e_en && e_rst);
    expect_true("frame f0 sets up the msb trial", e_d == MSB_TRIAL && !e_dd && e_check_d);
    expect_at(CAL_CYCLES + FRAME_CYCLES, 1);
    expect_true("second frame r0 has valid", e_valid && e_dout_load);
    expect_at(CAL_CYCLES + 3, 0);
    expect_true("frame f3 drops az", e_rst && !e_az && e_trk);
    expect_at(CAL_CYCLES + 4, 1);
    expect_true("frame r4", !e_trk && e_track && !e_rst && !e_az);
    expect_at(CAL_CYCLES + 4, 0);
    expect_true("frame f4", !e_az && !e_en && !e_track);
    expect_at(CAL_CYCLES + 5, 0);
    expect_true("frame f5", e_en && e_d == MSB_TRIAL && !e_dd && e_check_d);
    expect_at(CAL_CYCLES + 6, 1);
    expect_true("frame r6 fires", e_clk_cmp);
    expect_at(CAL_CYCLES + 15, 0);
    expect_true("frame f15", e_en && e_rst && e_az && !e_clk_cmp && e_d == PRECHARGE && e_dd);

    // model: weights, trim order and the sign of a decision
    probe.set_nominal();
    probe_trk = 0;
    probe_en = 1;
    probe_d = MSB_TRIAL;
    probe_dd = 0;
    probe_trim = {7'd127, 28'd0};
    #1;
    expect_true("C9 trim word in trim[34:28]", probe.plate_charge() == 519.875);
    probe_trim = {28'd0, 7'd127};
    #1;
    expect_true("C5 trim word in trim[6:0]", probe.plate_charge() == 504.0);
    probe_d = 10'b0010000000;
    probe_trim = MID_TRIM;
    #1;
    expect_true("mid-scale trim is 8 LSB", probe.plate_charge() == 128.0);

    probe_comparison(504.5, 0.0, decision);
    expect_true("larger C9 gives cmp 1", decision === 1'b1);
    probe_comparison(503.5, 0.0, decision);
    expect_true("smaller C9 gives cmp 0", decision === 1'b0);
    probe_comparison(504.5, 1.0, decision);
    expect_true("error of +1 LSB flips a 0.5 LSB difference", decision === 1'b0);

    probe_sample(0.3, MSB_TRIAL, top, decision);
    expect_true("msb trial against 0.3 vref", magnitude(top - 204.8) < 1e-6 && decision === 1'b0);
    probe_sample(0.3, 10'b0100000000, top, decision);
    expect_true("b8 trial against 0.3 vref", magnitude(top + 51.2) < 1e-6 && decision === 1'b1);

    $display("%0d passed, %0d failed", self_passed, self_failed);
  endtask

  // a hung case is reported as failed
  initial begin
    #WATCHDOG_NS;
    $display("  watchdog: no result after %.0f ns", WATCHDOG_NS);
    for (int i = 0; i < 4; i++)
      if (case_state[i] == RUNNING) begin
        case_state[i] = FAILED;
        case_detail[i] = "did not finish";
      end
    report();
    $finish(0);
  end

  task automatic report();
    int passed, failed;
    passed = 0;
    failed = 0;
    for (int i = 0; i < 4; i++) begin
      if (case_state[i] == PASSED || case_state[i] == FAILED) begin
        $display("%s: %s, %s", case_name[i], case_state[i] == PASSED ? "pass" : "fail", case_detail[i]);
        if (case_state[i] == PASSED)
          passed++;
        else
          failed++;
      end
    end
    $display("%0d passed, %0d failed", passed, failed);
  endtask

  initial begin
    case_name[0] = "conversion";
    case_name[1] = "calibration_sweep";
    case_name[2] = "reset_restart";
    case_name[3] = "unknown_outputs";
    for (int i = 0; i < 4; i++) begin
      case_state[i] = NOT_RUN;
      case_detail[i] = "";
    end
    if (!$value$plusargs("only=%s", only_case))
      only_case = "";
    if (!$value$plusargs("fault=%s", stimulus_fault))
      stimulus_fault = "";
    if (!$value$plusargs("sweep_points=%d", sweep_points))
      sweep_points = 1920;

    clk = 0;
    clock_on = 1;
    rst_n = 0;
    reset_seen = 0;
    running = 0;
    samples = 0;
    unknown_bits = 0;
    unknown_events = 0;
    last_dout = 10'd0;
    stored_trim = MID_TRIM;
    probe_trk = 0;
    probe_rst = 1;
    probe_az = 1;
    probe_en = 0;
    probe_d = 10'd0;
    probe_dd = 0;
    probe_fire = 0;
    probe_trim = MID_TRIM;

    build_table();
    if ($test$plusargs("selftest")) begin
      run_selftest();
      $finish(0);
    end

    #1;
    if (stimulus_fault == "cmp_unknown")
      model.unknown = 1;
    reset_seen = 1;
    count_sample();
    check_reset_state("first reset");

    if (selected(0)) case_conversion();
    if (selected(1)) case_calibration_sweep();
    if (selected(2)) case_reset_restart();
    if (selected(3)) case_unknown_outputs();

    report();
    $finish(0);
  end

endmodule
