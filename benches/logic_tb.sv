// Trim logic against a behavioural receiver and a reference model of both searches.
`timescale 1ps/1ps
module logic_tb;

  // RECEIVER TIMING
  // in ps from the rise of BITCLK, which opens window A
  localparam int CLOCK_PS        = 25000;
  localparam int WINDOW_PS       = 6000;    // CLK low phase: each window and the high time of BITCLK
  localparam int BIT_PS          = 50000;
  localparam int WINDOW_B_PS     = 25000;
  localparam int STROBE_PS       = 31300;
  localparam int VALID_PS        = 2000;    // RX_DATA valid this long after STROBE
  localparam int DUMP_RISE_PS    = 32300;   // self-timed from the decision
  localparam int DUMP_MIN_PS     = 3800;
  localparam int DUMP_MAX_PS     = 11600;
  localparam int DUMP_CLEAR_PS   = 5000;    // least time from the end of DUMP to the next window A
  localparam int RELEASE_PS      = 200;     // retimed RST_N after the CLK rise
  localparam int DUMP_RELEASE_PS = 200;     // DUMP falls after the release
  localparam int SETTLE_PS       = 1;

  // SEARCH RULES
  localparam int  STEP                    = 3;
  localparam int  SEARCH_EDGES            = 6;    // five decisions and the result
  localparam int  DONE_AFTER_ENABLE_BITS  = 10;
  localparam int  DONE_AFTER_RELEASE_BITS = 14;
  localparam int  TESTER_WAIT_BITS        = 16;
  localparam int  NULL_BITS               = 7;    // squarer null done within this many bits of the first window A
  localparam real ONE_CODES               = 8.0;  // a weak one, in threshold steps

  // RUN LENGTH
  localparam int          CASES     = 272;
  localparam int          HOLD_BITS = 3;
  localparam int          LOW_BITS  = 5;
  localparam int          MAX_BITS  = 20000;
  localparam int unsigned SEED      = 32'h2545f491;

  logic       bitclk   = 1'b0;
  logic       dump     = 1'b1;
  logic       rst_n    = 1'b1;
  logic       trim_en  = 1'b1;
  logic       rx_data  = 1'b0;
  logic [4:0] thr_code = 5'd21;

  wire  [5:0] sq_code;
  wire  [4:0] dac_code, trim_code;
  wire        sq_round, hold_b, dac_round, trim_done, trim_range;

  trim_sar #(.STEP(STEP)) dut (
    .bitclk(bitclk), .dump(dump), .rst_n(rst_n), .trim_en(trim_en), .rx_data(rx_data), .thr_code(thr_code),
    .sq_code(sq_code), .sq_round(sq_round), .hold_b(hold_b), .dac_code(dac_code), .dac_round(dac_round),
    .trim_code(trim_code), .trim_done(trim_done), .trim_range(trim_range)
  );

  // BENCH STATE
  int          failures = 0;
  int          unknowns = 0;
  int          case_index = -1;
  int          bits_run = 0;
  int          nulls_checked = 0;
  int          results_checked = 0;
  int          bit_after_release = -1;
  int          edges_since_enable = 0;
  longint      bit_start = 0, bit_start_1 = 0, bit_start_2 = 0;
  longint      release_time = 0;
  longint      enable_rise = 0, enable_fall = 0, planned_rise = 0;
  longint      dump_fall = -1;
  longint      null_end = 0;
  bit          null_ended = 1'b0;
  bit          done_seen = 1'b0;
  bit          holding = 1'b0;
  bit          signal_on = 1'b0;
  logic [4:0]  held_code;
  logic        held_range;
  real         squarer_null = 0.23;  // codes
  real         dac_null = 0.23;      // codes
  int unsigned random_state = SEED;

  // REPORTING
  task automatic fail(input string message);
    failures++;
    $display("FAIL case %0d bit %0d at %0.3f ns: %s", case_index, bit_after_release, $realtime / 1000.0, message);
  endtask

  task automatic unknown(input string name, input string when);
    unknowns++;
    $display("UNKNOWN case %0d at %0.3f ns: %s %s", case_index, $realtime / 1000.0, name, when);
  endtask

  // Unknown bits are found by reduction XOR, because $isunknown of a concatenation reported known values as
  // unknown in Icarus 13.
  task automatic count_unknowns(input string when);
    if (^sq_code === 1'bx)    unknown("sq_code", when);
    if (^sq_round === 1'bx)   unknown("sq_round", when);
    if (^hold_b === 1'bx)     unknown("hold_b", when);
    if (^dac_code === 1'bx)   unknown("dac_code", when);
    if (^dac_round === 1'bx)  unknown("dac_round", when);
    if (^trim_code === 1'bx)  unknown("trim_code", when);
    if (^trim_done === 1'bx)  unknown("trim_done", when);
    if (^trim_range === 1'bx) unknown("trim_range", when);
  endtask

  task automatic report();
    $display("%0d cases in %0d bits, %0d squarer nulls and %0d search results checked", case_index, bits_run,
             nulls_checked, results_checked);
    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknowns);
    $display("logic_tb done");
    $finish(0);
  endtask

  // REFERENCE MODEL
  function automatic int nearest(input real value, input int top);
    int code;
    code = $rtoi($floor(value + 0.5));
    if (code < 0) code = 0;
    if (code > top) code = top;
    return code;
  endfunction

  function automatic int expected_code(input real null_value);
    int null_code;
    null_code = nearest(null_value, 31);
    return (null_code + STEP > 31) ? 31 : null_code + STEP;
  endfunction

  function automatic bit expected_range(input real null_value);
    int null_code;
    null_code = nearest(null_value, 31);
    return null_code == 0 || null_code == 31 || null_code + STEP > 31;
  endfunction

  // PSEUDO-RANDOM SEQUENCE
  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int random_below(input int limit);
    return int'(next_random() % limit);
  endfunction

  function automatic int dump_length();
    int draw;
    draw = random_below(16);
    if (draw == 0) return DUMP_MIN_PS;
    if (draw == 1) return DUMP_MAX_PS;
    return DUMP_MIN_PS + random_below(DUMP_MAX_PS - DUMP_MIN_PS + 1);
  endfunction

  // OFFSETS
  // Every code is met from both sides, and twice within 0.01 code of a half-way point, never on it.
  function automatic real near_code(input int index);
    case (index % 4)
      0:       return 0.23;
      1:       return -0.31;
      2:       return 0.49;
      default: return -0.49;
    endcase
  endfunction

  function automatic real squarer_offset(input int index);
    return real'((index / 4) % 68 - 2) + near_code(index);
  endfunction

  function automatic real dac_offset(input int index);
    return real'((index % 144) / 4 - 2) + near_code(index % 144);
  endfunction

  // TRIM_EN PHASES
  function automatic int enable_phase(input int index);
    case (index % 9)
      0:       return 0;
      1:       return SETTLE_PS;
      2:       return WINDOW_PS;
      3:       return WINDOW_B_PS + WINDOW_PS / 2;
      4:       return STROBE_PS + VALID_PS / 2;
      5:       return DUMP_RISE_PS + DUMP_MIN_PS / 2;
      6:       return BIT_PS - DUMP_CLEAR_PS / 2;
      7:       return BIT_PS - SETTLE_PS;
      default: return BIT_PS;
    endcase
  endfunction

  // RECEIVER
  // A one keeps the bit under trial. While hold_b is high window B stays closed and the comparator reads
  // window A alone, where the squarer's offset meets its trim code. Otherwise the squarer's offset cancels
  // between the windows and window B carries the DAC's threshold and the signal.
  function automatic logic decide(input logic held, input logic [5:0] squarer_code, input logic squarer_round,
                                  input logic [4:0] code, input logic round, input real window_signal);
    real level;
    if (held === 1'b1) begin
      if (^{squarer_code, squarer_round} === 1'bx) return 1'bx;
      level = squarer_null - (real'(squarer_code) - 0.5 * real'(squarer_round));
    end else if (held === 1'b0) begin
      if (^{code, round} === 1'bx) return 1'bx;
      level = dac_null - (real'(code) - 0.5 * real'(round)) + window_signal;
    end else begin
      return 1'bx;
    end
    return level > 0.0;
  endfunction

  // CHECKS AT WINDOW B
  task automatic check_window_b(input logic [4:0] thr_at_edge, input logic round_at_a);
    count_unknowns("at window B");

    // the synchronizer has seen TRIM_EN low at the last two BITCLKs
    if (!trim_en && enable_fall < bit_start_2) begin
      if (dac_code !== thr_at_edge || dac_round !== 1'b0)
        fail($sformatf("DAC code %0d rounding %b with TRIM_EN low, THR_CODE was %0d", dac_code, dac_round,
                       thr_at_edge));
      if (trim_done !== 1'b0)
        fail("TRIM_DONE still high two bit periods after TRIM_EN fell");
    end

    if (holding) begin
      if (trim_done !== 1'b1 || trim_code !== held_code || trim_range !== held_range)
        fail($sformatf("result moved after TRIM_DONE: code %0d range %b done %b, held code %0d range %b",
                       trim_code, trim_range, trim_done, held_code, held_range));
      if (dac_code !== held_code || dac_round !== 1'b0)
        fail($sformatf("DAC code %0d rounding %b after TRIM_DONE, TRIM_CODE is %0d", dac_code, dac_round,
                       held_code));
    end

    if (hold_b !== sq_round || sq_round !== round_at_a)
      fail($sformatf("hold_b %b and the squarer rounding unit %b (%b in window A) disagree", hold_b, sq_round,
                     round_at_a));
    if (hold_b !== 1'b0 && bit_after_release >= NULL_BITS)
      fail($sformatf("squarer null still holds window B %0d bits after the release", bit_after_release));
    if (dac_round === 1'b1 && hold_b !== 1'b0)
      fail("threshold trial in a window B held for the squarer null");
  endtask

  // ONE BIT PERIOD
  logic [5:0] sq_at_a;
  logic [4:0] thr_at_edge, dac_at_b;
  logic       round_at_a, hold_at_b, round_at_b, decision;
  real        window_signal;
  int         dump_end, thr_phase;
  bit         aborted;
  bit         enable_pending = 1'b0, enable_now;
  logic       enable_value;
  int         enable_delay;

  // A reset_phase of zero or more asserts RST_N that far into the bit and ends the receiver's part of it.
  task automatic run_bit(input int reset_phase);
    bits_run++;
    if (bits_run > MAX_BITS) begin
      fail($sformatf("run stopped at its limit of %0d bits", MAX_BITS));
      report();
    end

    // window A integrates the code held before the edge; a code that moves on BITCLK arrives late
    sq_at_a     = sq_code;
    round_at_a  = sq_round;
    thr_at_edge = thr_code;
    bit_start_2 = bit_start_1;
    bit_start_1 = bit_start;
    bit_start   = $time;
    bit_after_release++;
    edges_since_enable++;
    window_signal = (signal_on && random_below(2) == 1) ? ONE_CODES : 0.0;
    dump_end  = DUMP_RISE_PS + dump_length();
    thr_phase = 1 + random_below(BIT_PS - 1);
    aborted   = 1'b0;
    enable_now     = enable_pending;
    enable_pending = 1'b0;

    bitclk = 1'b1;
    fork
      if (enable_now) #(enable_delay) trim_en = enable_value;
      #(SETTLE_PS) if (!aborted) count_unknowns("after BITCLK");
      #(WINDOW_PS) bitclk = 1'b0;
      #(thr_phase) thr_code = 5'(random_below(32));
      #(WINDOW_B_PS) if (!aborted) begin
        hold_at_b  = hold_b;
        dac_at_b   = dac_code;
        round_at_b = dac_round;
        check_window_b(thr_at_edge, round_at_a);
      end
      // RX_DATA is unknown from STROBE until it is valid, so a flop that takes it early holds an X
      #(STROBE_PS) if (!aborted) begin
        rx_data  = 1'bx;
        decision = decide(hold_at_b, sq_at_a, round_at_a, dac_at_b, round_at_b, window_signal);
        if (decision === 1'bx) fail("receiver met an unknown code or hold_b in its windows");
      end
      #(STROBE_PS + VALID_PS) if (!aborted) rx_data = decision;
      #(DUMP_RISE_PS) if (!aborted) dump = 1'b1;
      #(dump_end) if (!aborted) begin
        dump = 1'b0;
        #(SETTLE_PS) count_unknowns("after DUMP");
      end
      if (reset_phase >= 0) #(reset_phase) begin
        aborted = 1'b1;
        assert_reset();
      end
      #(BIT_PS);
    join
  endtask

  task automatic run_bits(input int count);
    repeat (count) run_bit(-1);
  endtask

  // RESET
  task automatic check_reset_state();
    count_unknowns("with RST_N low");
    if (hold_b !== 1'b1 || trim_done !== 1'b0)
      fail($sformatf("hold_b %b and TRIM_DONE %b with RST_N low", hold_b, trim_done));
  endtask

  task automatic assert_reset();
    rst_n      = 1'b0;
    dump       = 1'b1;
    holding    = 1'b0;
    null_ended = 1'b0;
    done_seen  = 1'b0;
    #(SETTLE_PS) check_reset_state();
  endtask

  // RST_N is released on a CLK rise, so the first CLK low phase after it is window A. BITCLK follows every
  // CLK low phase while RST_N is low, as the phase block's does.
  task automatic reset_and_release(input int clocks, input logic enable, input bit raise_at_release);
    if (rst_n) assert_reset();
    trim_en = enable;
    repeat (clocks) begin
      thr_code = 5'(random_below(32));
      bitclk   = 1'b1;
      #(WINDOW_PS) bitclk = 1'b0;
      #(SETTLE_PS) check_reset_state();
      #(CLOCK_PS - WINDOW_PS - SETTLE_PS);
    end

    bitclk = 1'b1;
    #(WINDOW_PS) bitclk = 1'b0;
    #(RELEASE_PS) rst_n = 1'b1;
    release_time       = $time;
    planned_rise       = $time;
    bit_start          = $time;
    bit_start_1        = $time;
    bit_start_2        = $time;
    bit_after_release  = -1;
    edges_since_enable = 0;
    done_seen          = 1'b0;
    if (raise_at_release) trim_en = 1'b1;
    #(SETTLE_PS) count_unknowns("at the release");
    #(DUMP_RELEASE_PS - SETTLE_PS) dump = 1'b0;
    #(CLOCK_PS - WINDOW_PS - RELEASE_PS - DUMP_RELEASE_PS);
  endtask

  // MONITORS
  always @(negedge dump) dump_fall = $time;

  always @(sq_code or sq_round or hold_b)
    if (rst_n) begin
      if ($time != dump_fall)
        fail($sformatf("squarer code %0d, rounding %b or hold_b %b moved %0.3f ns into the bit, not on DUMP's fall",
                       sq_code, sq_round, hold_b, ($time - bit_start) / 1000.0));
      else if (null_ended && $time > null_end)
        fail($sformatf("squarer code moved to %0d after the null had ended", sq_code));
    end

  always @(negedge hold_b)
    if (rst_n) begin
      null_ended = 1'b1;
      null_end   = $time;
      #(SETTLE_PS);
      nulls_checked++;
      if (sq_code !== 6'(nearest(squarer_null, 63)) || sq_round !== 1'b0)
        fail($sformatf("squarer null ended on code %0d rounding %b, expected code %0d for a null at %0.2f",
                       sq_code, sq_round, nearest(squarer_null, 63), squarer_null));
    end

  always @(dac_code or dac_round)
    if (rst_n && $time > bit_start && $time <= bit_start + WINDOW_B_PS + WINDOW_PS)
      fail($sformatf("DAC code %0d rounding %b moved %0.3f ns after BITCLK, before window B had closed",
                     dac_code, dac_round, ($time - bit_start) / 1000.0));

  always @(posedge trim_en) begin
    enable_rise        = $time;
    edges_since_enable = 0;
    done_seen          = 1'b0;
  end

  always @(negedge trim_en) begin
    enable_fall = $time;
    holding     = 1'b0;
  end

  always @(posedge trim_done)
    if (rst_n) #(SETTLE_PS) check_result($time - SETTLE_PS);

  // A TRIM_EN that fell after the BITCLK two before this one has not yet reached the search, so its result
  // may still rise. If TRIM_EN has risen again since, that result belongs to the search before it.
  task automatic check_result(input longint done_time);
    longint since, deadline;
    bit     recent_fall;

    recent_fall = enable_fall > bit_start_2;
    results_checked++;
    if (trim_code !== 5'(expected_code(dac_null)) || trim_range !== expected_range(dac_null))
      fail($sformatf("TRIM_CODE %0d TRIM_RANGE %b for a null at %0.2f, expected %0d and %b", trim_code,
                     trim_range, dac_null, expected_code(dac_null), expected_range(dac_null)));
    if (!trim_en && !recent_fall)
      fail("TRIM_DONE rose with TRIM_EN low for two BITCLKs");
    if (!(trim_en && recent_fall)) begin
      since    = (enable_rise > release_time) ? enable_rise : release_time;
      deadline = enable_rise + DONE_AFTER_ENABLE_BITS * BIT_PS;
      if (release_time + DONE_AFTER_RELEASE_BITS * BIT_PS > deadline)
        deadline = release_time + DONE_AFTER_RELEASE_BITS * BIT_PS;

      if (done_time > deadline)
        fail($sformatf("TRIM_DONE %0.2f bit periods after TRIM_EN and %0.2f after the release, past %0d and %0d",
                       real'(done_time - enable_rise) / BIT_PS, real'(done_time - release_time) / BIT_PS,
                       DONE_AFTER_ENABLE_BITS, DONE_AFTER_RELEASE_BITS));
      if (done_time > since + TESTER_WAIT_BITS * BIT_PS)
        fail($sformatf("TRIM_DONE %0.2f bit periods after TRIM_EN, past the tester's wait",
                       real'(done_time - since) / BIT_PS));
      if (edges_since_enable < SEARCH_EDGES)
        fail($sformatf("TRIM_DONE on the BITCLK %0d after TRIM_EN rose, too early for a whole search",
                       edges_since_enable));

      done_seen  = 1'b1;
      holding    = trim_en;
      held_code  = trim_code;
      held_range = trim_range;
    end
  endtask

  // TESTER ACTIONS
  // called at the start of a bit, before run_bit moves TRIM_EN that far into it
  task automatic set_enable_at(input logic value, input int phase);
    if (value) begin
      planned_rise = $time + phase;
      done_seen    = 1'b0;
    end
    enable_pending = 1'b1;
    enable_value   = value;
    enable_delay   = phase;
  endtask

  task automatic await_done();
    longint since;
    since = (planned_rise > release_time) ? planned_rise : release_time;
    while (!done_seen && $time <= since + TESTER_WAIT_BITS * BIT_PS) run_bit(-1);
    if (!done_seen) fail($sformatf("no TRIM_DONE within the tester's wait of %0d bit periods", TESTER_WAIT_BITS));
  endtask

  task automatic hold_and_drop();
    signal_on = 1'b1;
    run_bits(HOLD_BITS);
    set_enable_at(1'b0, enable_phase(1 + random_below(7)));
    run_bits(LOW_BITS);
    signal_on = 1'b0;
  endtask

  // ONE CASE
  // A reset at a random phase, the squarer null, a search with TRIM_EN raised at the release or after one of
  // the first eight BITCLKs, then by kind: a new search for a moved null, a search dropped and restarted, a
  // search cut by the next case's reset, or nothing more.
  task automatic trim_case(input int index);
    int  raise_bit, low_bits;
    bit  enable_in_reset;

    case_index      = index;
    raise_bit       = index % 9 - 1;
    enable_in_reset = (index % 13 == 6);
    signal_on       = 1'b0;

    if (index == 0) begin
      // the RTL's asynchronous reset acts on an edge, so RST_N starts high and falls after 1 ns
      #(1000);
      assert_reset();
    end else begin
      run_bit(1 + random_below(BIT_PS - 1));
    end
    squarer_null = squarer_offset(index);
    dac_null     = dac_offset(index * 5);
    reset_and_release(2 + index % 3, enable_in_reset, raise_bit < 0);

    if (!enable_in_reset && raise_bit >= 0) begin
      run_bits(raise_bit);
      set_enable_at(1'b1, enable_phase(index / 9));
    end
    await_done();
    hold_and_drop();

    case (index % 4)
      0: begin
        dac_null = dac_offset(index * 5 + 71);
        set_enable_at(1'b1, enable_phase(index));
        await_done();
        hold_and_drop();
      end
      1: begin
        set_enable_at(1'b1, enable_phase(index / 4));
        run_bits(2 + index % 5);
        low_bits = 1 + (index / 4) % 4;
        if (low_bits == 4) low_bits = 5;
        set_enable_at(1'b0, enable_phase(1 + index % 7));
        if (low_bits >= 3) begin
          // a search cut in its last bit may still finish, so the null moves only once it cannot
          run_bits(3);
          dac_null = dac_offset(index * 5 + 37);
          run_bits(low_bits - 3);
        end else begin
          run_bits(low_bits);
        end
        // neither edge of the low TRIM_EN falls on a BITCLK, so at least one BITCLK sees it
        set_enable_at(1'b1, enable_phase(1 + (index / 2) % 8));
        await_done();
        hold_and_drop();
      end
      2: begin
        set_enable_at(1'b1, enable_phase(index / 4));
        run_bits(3 + index % 4);
      end
      default: ;
    endcase
  endtask

  // SEQUENCE
  initial begin
    if (DUMP_RISE_PS + DUMP_MIN_PS <= STROBE_PS + VALID_PS || DUMP_RISE_PS + DUMP_MAX_PS + DUMP_CLEAR_PS > BIT_PS
        || WINDOW_B_PS + WINDOW_PS >= STROBE_PS || WINDOW_PS >= WINDOW_B_PS)
      fail("bench timing: DUMP, STROBE and the windows overlap");

    for (int index = 0; index < CASES; index++) trim_case(index);

    // the trim register alone
    case_index = CASES;
    set_enable_at(1'b0, SETTLE_PS);
    signal_on = 1'b1;
    run_bits(12);
    report();
  end

endmodule
