// Trim logic with the tester's register around it, as one vector port each way for d_cosim.
`timescale 1ps/1ps
module rx_logic (
  input  wire [3:0]  pins_in,    // bitclk, rst_n, rx_data, dump
  output wire [26:0] pins_out    // dac_code[4:0], dac_round, sq_code[5:0], sq_round, hold_b, trim_done,
                                 // trim_range, trim_en, trim_code[4:0], thr_code[4:0]
);

  wire bitclk  = pins_in[3];
  wire rst_n   = pins_in[2];
  wire rx_data = pins_in[1];
  wire dump    = pins_in[0];

  wire [4:0] dac_code, trim_code;
  wire [5:0] sq_code;
  wire       dac_round, sq_round, hold_b, trim_done, trim_range;

  // TESTER
  // raises TRIM_EN once after reset, copies TRIM_CODE into the trim register on TRIM_DONE, then lowers it;
  // it acts on the falling edge of BITCLK, in the middle of the bit, as an outside part would
  reg       trim_en = 1'b0;
  reg       started = 1'b0;
  reg [4:0] thr_code = 5'd0;

  always @(negedge bitclk or negedge rst_n)
    if (!rst_n) begin
      trim_en  <= 1'b0;
      started  <= 1'b0;
      thr_code <= 5'd0;
    end else if (!started) begin
      trim_en <= 1'b1;
      started <= 1'b1;
    end else if (trim_en && trim_done) begin
      thr_code <= trim_code;
      trim_en  <= 1'b0;
    end

  trim_sar dut (
    .bitclk(bitclk), .dump(dump), .rst_n(rst_n), .trim_en(trim_en), .rx_data(rx_data), .thr_code(thr_code),
    .sq_code(sq_code), .sq_round(sq_round), .hold_b(hold_b), .dac_code(dac_code), .dac_round(dac_round),
    .trim_code(trim_code), .trim_done(trim_done), .trim_range(trim_range)
  );

  assign pins_out = {dac_code, dac_round, sq_code, sq_round, hold_b, trim_done, trim_range, trim_en, trim_code,
                     thr_code};

endmodule
