// Squarer null after every reset, then the successive-approximation search of the threshold code, plus a fixed step.
module trim_sar #(
  parameter int STEP = 3
) (
  input  logic       bitclk,
  input  logic       dump,        // falls when the integrator leaves its dump, well before window A
  input  logic       rst_n,
  input  logic       trim_en,     // asynchronous, from the tester
  input  logic       rx_data,     // decision of the previous bit
  input  logic [4:0] thr_code,    // trim register of the microcontroller
  output logic [5:0] sq_code,     // squarer offset trim
  output logic       sq_round,    // its half-step rounding unit
  output logic       hold_b,      // keeps window B open while the squarer is nulled
  output logic [4:0] dac_code,
  output logic       dac_round,   // half-step rounding unit
  output logic [4:0] trim_code,
  output logic       trim_done,
  output logic       trim_range
);

  // BIT PARITY
  // toggles at the start of every window A, so the null acts only on a DUMP that follows a window A
  logic parity;

  always_ff @(posedge bitclk or negedge rst_n)
    if (!rst_n) parity <= 1'b0;
    else        parity <= !parity;

  // SQUARER NULL
  // One decision a bit on window A alone, with window B held open. Each trial code is registered on the
  // falling edge of DUMP, when RX_DATA is valid and window A is at least 4 ns away, because a code changed
  // on BITCLK would reach the squarer as window A opens.
  logic       null_busy, null_parity;
  logic [2:0] null_pointer;         // squarer bit under trial

  always_ff @(negedge dump or negedge rst_n)
    if (!rst_n) begin
      null_busy    <= 1'b1;
      null_parity  <= 1'b0;
      null_pointer <= 3'd5;
      sq_code      <= 6'b100000;
      sq_round     <= 1'b1;
    end else if (null_busy && parity != null_parity) begin
      null_parity           <= parity;
      sq_code[null_pointer] <= rx_data;
      if (null_pointer == 3'd0) begin
        null_busy <= 1'b0;
        sq_round  <= 1'b0;
      end else begin
        sq_code[null_pointer - 3'd1] <= 1'b1;
        null_pointer                 <= null_pointer - 3'd1;
      end
    end

  assign hold_b = null_busy;

  // TRIM_EN SYNCHRONIZER
  logic enable_meta, enable_sync;

  always_ff @(posedge bitclk or negedge rst_n)
    if (!rst_n) {enable_meta, enable_sync} <= '0;
    else        {enable_meta, enable_sync} <= {trim_en, enable_meta};

  // the threshold search starts only after the squarer null has applied its final code
  logic armed_last;
  wire  armed = enable_sync && !null_busy;

  always_ff @(posedge bitclk or negedge rst_n)
    if (!rst_n) armed_last <= 1'b0;
    else        armed_last <= armed;

  wire start = armed && !armed_last;

  // SEARCH STATE
  logic       busy;
  logic [2:0] pointer;              // bit under trial
  logic [4:0] search_code;

  // the decision of the bit under trial arrives one BITCLK after its code was set
  logic [4:0] decided;
  always_comb begin
    decided = search_code;
    decided[pointer] = rx_data;
    if (pointer != 3'd0) decided[pointer - 3'd1] = 1'b1;
  end

  wire [4:0] null_code = decided;
  wire [5:0] stepped   = {1'b0, null_code} + 6'(STEP);
  wire [4:0] saturated = stepped[5] ? 5'd31 : stepped[4:0];
  wire       out_of_range = (null_code == 5'd0) || (null_code == 5'd31) || stepped[5];

  always_ff @(posedge bitclk or negedge rst_n)
    if (!rst_n) begin
      busy        <= 1'b0;
      pointer     <= 3'd4;
      search_code <= 5'd0;
      trim_code   <= 5'd0;
      trim_done   <= 1'b0;
      trim_range  <= 1'b0;
    end else if (start) begin
      busy        <= 1'b1;
      pointer     <= 3'd4;
      search_code <= 5'b10000;
      trim_done   <= 1'b0;
      trim_range  <= 1'b0;
    end else if (!enable_sync) begin
      busy      <= 1'b0;
      trim_done <= 1'b0;
    end else if (busy) begin
      search_code <= decided;
      if (pointer == 3'd0) begin
        busy       <= 1'b0;
        trim_code  <= saturated;
        trim_done  <= 1'b1;
        trim_range <= out_of_range;
      end else begin
        pointer <= pointer - 3'd1;
      end
    end

  // DAC CODE REGISTER
  // Every code change lands on BITCLK, at the start of window A, so the DAC has settled 25 ns before window B.
  logic [4:0] next_code;
  logic       next_round;

  always_comb begin
    next_code  = thr_code;
    next_round = 1'b0;
    if (start) begin
      next_code  = 5'b10000;
      next_round = 1'b1;
    end else if (enable_sync && busy && pointer != 3'd0) begin
      next_code  = decided;
      next_round = 1'b1;
    end else if (enable_sync && busy) begin
      next_code  = saturated;
    end else if (enable_sync && trim_done) begin
      next_code  = trim_code;
    end
  end

  always_ff @(posedge bitclk or negedge rst_n)
    if (!rst_n) begin
      dac_code  <= 5'd0;
      dac_round <= 1'b0;
    end else begin
      dac_code  <= next_code;
      dac_round <= next_round;
    end

endmodule
