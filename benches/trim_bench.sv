// Trim logic with a tester that searches, loads the null and steps a test current, for the trim bench.
`timescale 1ps/1ps
module trim_bench (
  input  wire [3:0]  pins_in,    // bitclk, rst_n, rx_data, dump
  output wire [27:0] pins_out    // dac_code[4:0], dac_round, sq_code[5:0], sq_round, hold_b, trim_done,
                                 // trim_range, trim_code[4:0], test_code[6:0]
);

  wire bitclk  = pins_in[3];
  wire rst_n   = pins_in[2];
  wire rx_data = pins_in[1];
  wire dump    = pins_in[0];

  wire [4:0] dac_code, trim_code;
  wire [5:0] sq_code;
  wire       dac_round, sq_round, hold_b, trim_done, trim_range;

  localparam int STEP = 3;
  localparam [6:0] ZERO = 7'd64;

  // TESTER SEQUENCE
  // It acts on the falling edge of BITCLK, at the end of window A. The test current it sets flows in the
  // window B of the same bit, and a trim register it writes reaches the DAC at the next BITCLK, so every
  // trial and every rest code takes one bit. After the search: one bit at the trimmed code, one idle bit,
  // six bits of successive approximation of the test current that flips the decision at the null (the
  // first at zero current, which is also the null's rest bit), then rest bits at the mid, low and high codes.
  localparam [2:0] SEARCH = 3'd0, WAIT = 3'd1, FLIP = 3'd2, LOW = 3'd3, HIGH = 3'd4, IDLE = 3'd5;
  localparam [6:0] BASE = ZERO - 7'd32;

  reg [2:0] state = SEARCH;
  reg       trim_en = 1'b0;
  reg [4:0] thr_code = 5'd0;
  reg [5:0] search = 6'd32;       // test code less BASE
  reg [2:0] trial = 3'd5;
  reg [1:0] wait_bits = 2'd0;

  always @(negedge bitclk or negedge rst_n)
    if (!rst_n) begin
      state     <= SEARCH;
      trim_en   <= 1'b0;
      thr_code  <= 5'd0;
      search    <= 6'd32;
      trial     <= 3'd5;
      wait_bits <= 2'd0;
    end else begin
      case (state)
        SEARCH: begin
          trim_en <= 1'b1;
          if (trim_done) begin
            thr_code  <= (trim_code >= STEP) ? trim_code - STEP : 5'd0;
            trim_en   <= 1'b0;
            wait_bits <= 2'd2;
            state     <= WAIT;
          end
        end
        // the DAC keeps the trimmed code until the synchronizer has seen TRIM_EN fall
        WAIT: begin
          wait_bits <= wait_bits - 2'd1;
          if (wait_bits == 2'd1) state <= FLIP;
        end
        // the first trial is at zero current; a one means the test current beats the threshold, so the
        // trial bit is dropped
        FLIP: begin
          if (wait_bits == 2'd0) wait_bits <= 2'd3;
          else if (trial == 3'd0) begin
            search   <= 6'd32;
            thr_code <= 5'd0;
            state    <= LOW;
          end else begin
            if (rx_data) search[trial] <= 1'b0;
            search[trial - 3'd1] <= 1'b1;
            trial <= trial - 3'd1;
            // the mid code reaches the DAC on the BITCLK after the last trial
            if (trial == 3'd1) thr_code <= 5'd16;
          end
        end
        LOW:     begin thr_code <= 5'd31; state <= HIGH; end
        HIGH:    state <= IDLE;
        default: ;
      endcase
    end

  wire [6:0] test_code = BASE + {1'b0, search};

  trim_sar dut (
    .bitclk(bitclk), .dump(dump), .rst_n(rst_n), .trim_en(trim_en), .rx_data(rx_data), .thr_code(thr_code),
    .sq_code(sq_code), .sq_round(sq_round), .hold_b(hold_b), .dac_code(dac_code), .dac_round(dac_round),
    .trim_code(trim_code), .trim_done(trim_done), .trim_range(trim_range)
  );

  assign pins_out = {dac_code, dac_round, sq_code, sq_round, hold_b, trim_done, trim_range, trim_code, test_code};

endmodule
