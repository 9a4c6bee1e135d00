// Trim logic with the trim register held at a code found earlier, for the drift runs.
`timescale 1ps/1ps
module drift_logic (
  input  wire [3:0]  pins_in,    // bitclk, rst_n, rx_data, dump
  output wire [26:0] pins_out    // as rx_logic
);

`ifndef THR_CODE
  `define THR_CODE 5'd16
`endif

  wire bitclk  = pins_in[3];
  wire rst_n   = pins_in[2];
  wire rx_data = pins_in[1];
  wire dump    = pins_in[0];

  wire [4:0] dac_code, trim_code;
  wire [5:0] sq_code;
  wire       dac_round, sq_round, hold_b, trim_done, trim_range;
  wire       trim_en = 1'b0;
  wire [4:0] thr_code = `THR_CODE;

  trim_sar dut (
    .bitclk(bitclk), .dump(dump), .rst_n(rst_n), .trim_en(trim_en), .rx_data(rx_data), .thr_code(thr_code),
    .sq_code(sq_code), .sq_round(sq_round), .hold_b(hold_b), .dac_code(dac_code), .dac_round(dac_round),
    .trim_code(trim_code), .trim_done(trim_done), .trim_range(trim_range)
  );

  assign pins_out = {dac_code, dac_round, sq_code, sq_round, hold_b, trim_done, trim_range, trim_en, trim_code,
                     thr_code};

endmodule
