// Trim logic with a tester that searches, loads the null and steps a test current, for the trim bench.
`timescale 1ps/1ps
module trim_bench (
  input  wire [2:0]  pins_in,    // bitclk, rst_n, rx_data
  output wire [19:0] pins_out    // dac_code[4:0], dac_round, trim_done, trim_range, trim_code[4:0], test_code[6:0]
);

  wire bitclk  = pins_in[2];
  wire rst_n   = pins_in[1];
  wire rx_data = pins_in[0];

  wire [4:0] dac_code, trim_code;
  wire       dac_round, trim_done, trim_range;

  localparam int STEP = 3;
  localparam [6:0] ZERO = 7'd64;

  // TESTER SEQUENCE
  // search, then a successive approximation of the test current that flips the decision at the null,
  // then rest bits at each code of interest; a new code is held two bits because the trim logic registers it
  localparam [3:0] SEARCH = 4'd0, LOAD = 4'd1, FLIP = 4'd2, NULL_REST = 4'd3, MID = 4'd4, LOW = 4'd5,
                   HIGH = 4'd6, TRIMMED = 4'd7, IDLE = 4'd8;

  reg [3:0] state = SEARCH;
  reg       trim_en = 1'b0;
  reg [4:0] thr_code = 5'd0;
  reg [4:0] null_code = 5'd0;
  reg [6:0] test_code = ZERO;
  reg [2:0] trial = 3'd6;
  reg       settle = 1'b0;

  always @(posedge bitclk or negedge rst_n)
    if (!rst_n) begin
      state     <= SEARCH;
      trim_en   <= 1'b0;
      thr_code  <= 5'd0;
      null_code <= 5'd0;
      test_code <= ZERO;
      trial     <= 3'd6;
      settle    <= 1'b0;
    end else begin
      settle <= 1'b0;
      case (state)
        SEARCH: begin
          trim_en <= 1'b1;
          if (trim_done) begin
            null_code <= (trim_code >= STEP) ? trim_code - STEP : 5'd0;
            thr_code  <= (trim_code >= STEP) ? trim_code - STEP : 5'd0;
            trim_en   <= 1'b0;
            state     <= LOAD;
          end
        end
        // TRIM_DONE clears on the same edge at which the DAC takes the trim register
        LOAD: if (!trim_done) begin
          test_code <= ZERO;
          state <= FLIP;
        end
        FLIP: begin
          // a one means the test current already beats the threshold, so drop the trial bit
          if (rx_data) test_code[trial] <= 1'b0;
          if (trial == 3'd0) begin
            state <= NULL_REST;
            test_code <= ZERO;
            settle <= 1'b1;
          end else begin
            test_code[trial - 3'd1] <= 1'b1;
            trial <= trial - 3'd1;
          end
        end
        NULL_REST: if (!settle) begin thr_code <= 5'd16;      state <= MID;     settle <= 1'b1; end
        MID:       if (!settle) begin thr_code <= 5'd0;       state <= LOW;     settle <= 1'b1; end
        LOW:       if (!settle) begin thr_code <= 5'd31;      state <= HIGH;    settle <= 1'b1; end
        HIGH:      if (!settle) begin thr_code <= trim_code;  state <= TRIMMED; settle <= 1'b1; end
        TRIMMED:   if (!settle) begin state <= IDLE; end
        default: ;
      endcase
    end

  trim_sar dut (
    .bitclk(bitclk), .rst_n(rst_n), .trim_en(trim_en), .rx_data(rx_data), .thr_code(thr_code),
    .dac_code(dac_code), .dac_round(dac_round), .trim_code(trim_code), .trim_done(trim_done),
    .trim_range(trim_range)
  );

  assign pins_out = {dac_code, dac_round, trim_done, trim_range, trim_code, test_code};

endmodule
