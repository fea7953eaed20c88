`timescale 1ns/1ps

module cupcal_ctrl (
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
    output logic [34:0] trim,
    output logic        clk_cmp,
    output logic [9:0]  dout,
    output logic        valid,
    output logic        cal_done,
    output logic        track
);

  typedef enum logic [1:0] {HOLD, CALIBRATE, CONVERT} mode_t;

  localparam logic [6:0] MID_WORD = 7'd64;
  localparam logic [2:0] TOP_CAPACITOR = 3'd4;
  localparam logic [9:0] MSB_TRIAL = 10'b1000000000;
  localparam logic [9:0] PRECHARGE = 10'b1111111111;

  // cycle is the index of the clock cycle in progress. It advances at every
  // falling edge, so r_n and f_n of cycle n both see cycle == n.
  mode_t      mode;
  logic [3:0] cycle;

  // calibration search
  logic [2:0]       capacitor;
  logic             pass;
  logic [2:0]       trial_bit;
  logic [6:0]       first_word;
  logic [4:0][6:0]  words;

  logic fire;
  logic rst_hold;
  logic rst_gate;
  logic en_hold;
  logic en_gate;
  logic trk_hold;
  logic trk_gate;
  logic have_code;
  logic [9:0] code;

  // search step
  logic [6:0] trial_mask;
  logic [6:0] decided_word;
  logic [7:0] word_sum;
  logic [6:0] mean_word;
  logic       keep;

  always_comb begin
    trial_mask   = 7'd1 << trial_bit;
    keep         = pass ? cmp : !cmp;
    decided_word = keep ? words[capacitor] : words[capacitor] & ~trial_mask;
    word_sum     = {1'b0, first_word} + {1'b0, decided_word} + 8'd1;
  end

  // rounded mean of the two passes
  assign mean_word = word_sum[7:1];

  // dac settings during calibration
  logic [9:0] plate_mask;
  logic [9:0] next_plate_mask;
  logic [2:0] next_capacitor;

  always_comb begin
    next_capacitor  = capacitor + 3'd1;
    plate_mask      = 10'd1 << ({1'b0, capacitor} + 4'd5);
    next_plate_mask = 10'd1 << ({1'b0, next_capacitor} + 4'd5);
  end

  // conversion step
  logic [3:0] conversion_bit;
  logic [9:0] conversion_mask;
  logic [9:0] decided_code;

  always_comb begin
    conversion_bit  = 4'd15 - cycle;
    conversion_mask = 10'd1 << conversion_bit;
    decided_code    = (cmp ? d : d & ~conversion_mask) | (conversion_mask >> 1);
  end

  // falling edge sequencer
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode       <= HOLD;
      cycle      <= 4'd0;
      capacitor  <= 3'd0;
      pass       <= 1'b0;
      trial_bit  <= 3'd6;
      first_word <= 7'd0;
      words      <= {5{MID_WORD}};
      // plates driven to vref with top in reset, as at f15, so none floats
      en_hold    <= 1'b1;
      trk_hold   <= 1'b0;
      d          <= PRECHARGE;
      dd         <= 1'b1;
      dh         <= 1'b0;
      az         <= 1'b1;
      rst_hold   <= 1'b1;
      fire       <= 1'b0;
      cal_done   <= 1'b0;
      have_code  <= 1'b0;
      code       <= 10'd0;
    end else begin
      cycle <= cycle + 4'd1;

      case (mode)
        HOLD: begin
          if (cycle == 4'd15) begin
            mode    <= CALIBRATE;
            cycle   <= 4'd0;
            en_hold <= 1'b1;
            d       <= plate_mask;
            dd      <= 1'b0;
            dh      <= 1'b0;
          end
        end

        // Five cycles a comparison, so that the band-limited preamp settles.
        // The half-step element moves with the lower group (dh with dd), so
        // the search stops at the word nearest balance rather than below it., so that the band-limited preamp settles
        CALIBRATE: begin
          case (cycle)
            4'd0: rst_hold <= 1'b0;

            4'd1: az <= 1'b0;

            4'd2: begin
              d  <= pass ? plate_mask : plate_mask - 10'd1;
              dd <= !pass;
              dh <= !pass;
            end

            // fire at the next rising edge
            4'd3: fire <= 1'b1;

            default: begin
              cycle    <= 4'd0;
              fire     <= 1'b0;
              rst_hold <= 1'b1;
              az       <= 1'b1;

              if (trial_bit != 3'd0) begin
                words[capacitor] <= decided_word | (trial_mask >> 1);
                trial_bit        <= trial_bit - 3'd1;
                d                <= pass ? plate_mask - 10'd1 : plate_mask;
                dd               <= pass;
                dh               <= pass;
              end else if (!pass) begin
                first_word       <= decided_word;
                words[capacitor] <= MID_WORD;
                pass             <= 1'b1;
                trial_bit        <= 3'd6;
                d                <= plate_mask - 10'd1;
                dd               <= 1'b1;
                dh               <= 1'b1;
              end else begin
                words[capacitor] <= mean_word;
                pass             <= 1'b0;
                trial_bit        <= 3'd6;
                dh               <= 1'b0;

                if (capacitor == TOP_CAPACITOR) begin
                  // ends as a frame ends, every plate on vref
                  mode     <= CONVERT;
                  d        <= PRECHARGE;
                  dd       <= 1'b1;
                  cal_done <= 1'b1;
                end else begin
                  capacitor <= next_capacitor;
                  d         <= next_plate_mask;
                  dd        <= 1'b0;
                end
              end
            end
          endcase
        end

        default: begin
          case (cycle)
            // the msb trial is set up while the drivers are off, so that en
            // alone changes at f5 and no driver sees a stale level as it turns on
            4'd0: begin
              en_hold  <= 1'b0;
              trk_hold <= 1'b1;
              d        <= MSB_TRIAL;
              dd       <= 1'b0;
            end

            // az falls while rst still holds the top plate, so the stored
            // zero is taken before the sampling switches open
            4'd3: az <= 1'b0;

            4'd4: begin
              rst_hold <= 1'b0;
              trk_hold <= 1'b0;
            end

            4'd5: begin
              en_hold <= 1'b1;
              fire    <= 1'b1;
            end

            // plates go to vref with the top in reset until en falls at r0
            4'd15: begin
              code      <= decided_code;
              d         <= PRECHARGE;
              dd        <= 1'b1;
              rst_hold  <= 1'b1;
              az        <= 1'b1;
              fire      <= 1'b0;
              have_code <= 1'b1;
            end

            default: begin
              if (cycle > 4'd5)
                d <= decided_code;
            end
          endcase
        end
      endcase
    end
  end

  // rising edge outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_gate <= 1'b1;
      en_gate  <= 1'b1;
      trk_gate <= 1'b1;
      valid    <= 1'b0;
      dout     <= 10'd0;
    end else begin
      valid <= 1'b0;

      if (mode == CALIBRATE) begin
        if (cycle == 4'd0)
          rst_gate <= 1'b0;
        else if (cycle == 4'd1)
          rst_gate <= 1'b1;
      end

      if (mode == CONVERT) begin
        case (cycle)
          4'd0: begin
            en_gate <= 1'b0;
            valid   <= have_code;
            if (have_code)
              dout <= code;
          end

          4'd1: en_gate <= 1'b1;

          4'd4: begin
            trk_gate <= 1'b0;
            rst_gate <= 1'b0;
          end

          4'd5: begin
            trk_gate <= 1'b1;
            rst_gate <= 1'b1;
          end

          default: ;
        endcase
      end
    end
  end

  // Each of rst, en and trk is the and of a falling edge flop and a rising
  // edge flop. The two never change on the same edge, so the outputs stay
  // free of glitches.
  assign rst = rst_hold & rst_gate;
  assign en  = en_hold & en_gate;
  assign trk = trk_hold & trk_gate;

  // fire only changes while clk is low
  assign clk_cmp = clk & fire;

  assign cal   = !cal_done;
  assign trim  = words;
  assign track = trk_hold;

endmodule
