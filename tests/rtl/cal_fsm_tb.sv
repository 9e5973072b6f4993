// Self-checking testbench of cal_fsm

`timescale 1ns / 1ps

module cal_fsm_tb;

  localparam real PERIOD = 100.0;
  localparam real STEP_MV = 1.0;
  localparam int EN_TO_PUMP_CYCLES = 35;
  localparam int RELEASE_CYCLES = 4;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic       cmp = 1'b0;
  logic [6:0] trim;
  logic       cal;
  logic       pump_en;
  logic       ready;

  cal_fsm dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .cmp    (cmp),
      .trim   (trim),
      .cal    (cal),
      .pump_en(pump_en),
      .ready  (ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // results
  int passed = 0;
  int failed = 0;
  int reset_unknown = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // comparator model
  // It evaluates while CLK is high and holds its decision until the next
  // rising edge, as the StrongARM latch does. The trip point moves one step
  // per trim unit, up with TRIM6 high and down with TRIM6 low. A chosen
  // evaluation can be inverted to test the majority vote.
  real offset_mv = 0.0;
  real tap_mv = 0.0;
  int  evaluations = 0;
  int  flip_first = -1;
  int  flip_second = -1;

  function automatic real trip_mv(input logic [6:0] code);
    return offset_mv + (code[6] ? 1.0 : -1.0) * STEP_MV * code[5:0];
  endfunction

  always @(posedge clk) begin
    #10;
    evaluations++;
    cmp <= ((cal ? 0.0 : tap_mv) > trip_mv(trim))
        ^ (evaluations == flip_first || evaluations == flip_second);
  end

  // output model
  // Every skipped decision with PUMP_EN high is a transfer that raises the
  // tap by 4 mV, and the load takes 1 mV a cycle.
  always @(negedge clk)
    if (pump_en) tap_mv <= tap_mv + (cmp ? 0.0 : 4.0) - 1.0;

  // falling-edge rule
  // Outputs may change only at a falling edge of CLK, or under reset.
  int edge_violations = 0;
  always @(trim or cal or pump_en or ready)
    if (rst_n && $time > 0 && clk !== 1'b0) edge_violations++;

  // clock-gate monitor
  int state_clock_edges = 0;
  int state_changes = 0;
  always @(posedge dut.state_clock) state_clock_edges++;
  always @(dut.state or dut.count or dut.vote or dut.ones or dut.bit_index) state_changes++;

  function automatic int signed_code(input logic [6:0] code);
    return code[6] ? int'(code[5:0]) : -int'(code[5:0]);
  endfunction

  // The search keeps the sign of the decision at code zero, so it ends on the
  // largest magnitude that leaves the trip point on the same side of zero.
  function automatic int expected_code(input real offset);
    int magnitude = 0;
    if (offset < 0.0) begin
      while (magnitude < 63 && offset + (magnitude + 1) * STEP_MV < 0.0) magnitude++;
      return magnitude;
    end
    while (magnitude < 63 && offset - (magnitude + 1) * STEP_MV > 0.0) magnitude++;
    return -magnitude;
  endfunction

  task automatic show(input string name);
    $display("  %s: trim=%b cal=%b pump_en=%b ready=%b state=%0d", name, trim, cal, pump_en,
             ready, dut.state);
  endtask

  function automatic bit parked();
    return trim === 7'd0 && cal === 1'b1 && pump_en === 1'b0 && ready === 1'b0;
  endfunction

  // Reduction XOR is unknown exactly when a bit is x or z. Icarus gives a
  // wrong $isunknown on this concatenation, so it is not used.
  function automatic bit outputs_known();
    return (^{trim, cal, pump_en, ready}) !== 1'bx;
  endfunction

  task automatic falling_edges(input int count);
    repeat (count) @(negedge clk);
    #1;
  endtask

  // Raise EN a quarter period after a rising edge, as an asynchronous input.
  task automatic raise_en();
    @(posedge clk);
    #(PERIOD / 4);
    en = 1'b1;
  endtask

  task automatic drop_en_and_check_park(input string name);
    @(posedge clk);
    #(PERIOD / 4);
    en = 1'b0;
    falling_edges(2);
    check(parked(), {name, ": parked two falling edges after EN low"});
  endtask

  // One calibration and start-up, with its checks. The flips name evaluations
  // counted from EN, and a forced code replaces the one the offset predicts.
  task automatic calibrate(input real offset, input int flip, input int flip_also,
                           input bit force_code, input int forced, input string name);
    int   edges;
    real  t_cal_low;
    real  t_pump;
    int   expected;
    bit   early_ready;
    int   cmp_high_decisions;

    offset_mv   = offset;
    tap_mv      = -60.0;
    flip_first  = -1;
    flip_second = -1;
    expected    = force_code ? forced : expected_code(offset);
    early_ready = 0;

    falling_edges(3);
    check(parked(), {name, ": parked before EN"});

    raise_en();
    evaluations = 0;
    flip_first = flip;
    flip_second = flip_also;
    edges = 0;
    t_cal_low = -1.0;
    while (!pump_en && edges < 60) begin
      @(negedge clk);
      edges++;
      #1;
      if (ready) early_ready = 1;
      if (!cal && t_cal_low < 0.0) t_cal_low = $realtime;
    end
    t_pump = $realtime;

    check(pump_en === 1'b1, {name, ": PUMP_EN rises"});
    check(edges == EN_TO_PUMP_CYCLES,
          $sformatf("%s: %0d falling edges from EN to PUMP_EN, expected %0d", name, edges,
                    EN_TO_PUMP_CYCLES));
    check(t_cal_low > 0.0 && t_pump - t_cal_low == RELEASE_CYCLES * PERIOD,
          $sformatf("%s: CAL low %0.0f ns before PUMP_EN, expected %0.0f", name,
                    t_pump - t_cal_low, RELEASE_CYCLES * PERIOD));
    check(signed_code(trim) == expected,
          $sformatf("%s: code %0d, expected %0d", name, signed_code(trim), expected));
    check(!early_ready, {name, ": READY low until PUMP_EN"});

    // READY on the first decision with CMP high
    cmp_high_decisions = 0;
    edges = 0;
    while (!ready && edges < 200) begin
      @(negedge clk);
      if (cmp) cmp_high_decisions++;
      edges++;
      #1;
    end
    check(ready === 1'b1, {name, ": READY rises"});
    check(cmp_high_decisions == 1,
          $sformatf("%s: READY after %0d decisions with CMP high, expected 1", name,
                    cmp_high_decisions));
    check(signed_code(trim) == expected && !cal && pump_en, {name, ": code and PUMP_EN held"});
  endtask

  // stimulus
  int clock_edges_before;
  int state_changes_before;

  initial begin
    // reset state
    // RST_N goes from unknown to low at time 0, as at power-up.
    $timeformat(-9, 1, " ns", 12);
    rst_n = 1'b0;
    #1;
    if (!outputs_known()) reset_unknown++;
    check(outputs_known(), "outputs known under reset at time 0");
    check(parked(), "parked under reset");
    falling_edges(3);
    if (!outputs_known()) reset_unknown++;
    check(parked(), "parked with the clock running under reset");
    rst_n = 1'b1;
    falling_edges(3);
    if (!outputs_known()) reset_unknown++;
    check(outputs_known() && parked(), "parked after reset release with EN low");

    // calibration over the trim range
    calibrate(-23.4, -1, -1, 0, 0, "offset -23.4 mV");
    drop_en_and_check_park("offset -23.4 mV");
    calibrate(17.6, -1, -1, 0, 0, "offset +17.6 mV");
    drop_en_and_check_park("offset +17.6 mV");
    calibrate(0.0, -1, -1, 0, 0, "offset 0 mV");
    drop_en_and_check_park("offset 0 mV");
    calibrate(-0.4, -1, -1, 0, 0, "offset -0.4 mV");
    drop_en_and_check_park("offset -0.4 mV");
    calibrate(0.6, -1, -1, 0, 0, "offset +0.6 mV");
    drop_en_and_check_park("offset +0.6 mV");
    calibrate(-63.5, -1, -1, 0, 0, "offset -63.5 mV");
    drop_en_and_check_park("offset -63.5 mV");
    calibrate(63.5, -1, -1, 0, 0, "offset +63.5 mV");
    drop_en_and_check_park("offset +63.5 mV");
    calibrate(-80.0, -1, -1, 0, 0, "offset -80 mV, beyond range");
    drop_en_and_check_park("offset -80 mV");
    calibrate(80.0, -1, -1, 0, 0, "offset +80 mV, beyond range");
    drop_en_and_check_park("offset +80 mV");
    calibrate(-42.7, -1, -1, 0, 0, "offset -42.7 mV");
    drop_en_and_check_park("offset -42.7 mV");
    calibrate(31.2, -1, -1, 0, 0, "offset +31.2 mV");
    drop_en_and_check_park("offset +31.2 mV");

    // majority of three
    // Evaluation n is taken at falling edge n + 1 after EN, so the sign triple
    // is evaluations 10 to 12 and the TRIM5 triple 13 to 15. One flipped
    // decision in a triple must not change the code, and two must, which
    // shows that the flips land where we think.
    calibrate(-23.4, 10, -1, 0, 0, "sign triple, first decision flipped");
    drop_en_and_check_park("sign flip");
    calibrate(17.6, 12, -1, 0, 0, "sign triple, last decision flipped");
    drop_en_and_check_park("sign flip");
    calibrate(-23.4, 10, 11, 1, 0, "sign triple, two decisions flipped");
    drop_en_and_check_park("sign double flip");
    calibrate(-23.4, 14, -1, 0, 0, "TRIM5 triple, middle decision flipped");
    drop_en_and_check_park("TRIM5 flip");
    calibrate(40.3, 15, -1, 0, 0, "TRIM5 triple, last decision flipped");
    drop_en_and_check_park("TRIM5 flip");
    calibrate(-23.4, 13, 14, 1, 32, "TRIM5 triple, two decisions flipped");
    drop_en_and_check_park("TRIM5 double flip");

    // clock gating once READY is set
    calibrate(-12.8, -1, -1, 0, 0, "offset -12.8 mV, clock gating");
    falling_edges(1);
    clock_edges_before = state_clock_edges;
    state_changes_before = state_changes;
    repeat (20) begin
      tap_mv = -tap_mv;
      falling_edges(1);
    end
    check(state_clock_edges == clock_edges_before,
          $sformatf("state clock gated after READY, %0d edges",
                    state_clock_edges - clock_edges_before));
    check(state_changes == state_changes_before, "state registers hold after READY");
    check(ready && pump_en && !cal && signed_code(trim) == expected_code(-12.8),
          "outputs hold while gated, whatever CMP does");
    drop_en_and_check_park("gated");
    check(state_clock_edges > clock_edges_before, "state clock runs again after EN low");

    // EN low in the middle of the search
    offset_mv = -30.3;
    raise_en();
    falling_edges(20);
    check(cal && !pump_en && !ready, "search under way at edge 20");
    drop_en_and_check_park("EN low during the search");
    calibrate(-30.3, -1, -1, 0, 0, "offset -30.3 mV after an aborted search");

    // READY holds while EN is high
    repeat (10) begin
      tap_mv = -100.0;
      falling_edges(1);
    end
    check(ready === 1'b1, "READY stays high while CMP is low");
    drop_en_and_check_park("after READY");

    // reset in the middle of the search and after READY
    raise_en();
    falling_edges(25);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check(parked(), "reset parks at once during the search");
    falling_edges(2);
    rst_n = 1'b1;
    falling_edges(2);
    check(parked() && outputs_known(), "parked after reset release with EN still high");
    en = 1'b0;
    falling_edges(2);
    calibrate(5.5, -1, -1, 0, 0, "offset +5.5 mV after a reset");
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check(parked(), "reset parks at once after READY");
    en = 1'b0;
    falling_edges(2);
    rst_n = 1'b1;
    falling_edges(2);

    check(edge_violations == 0,
          $sformatf("outputs changed only at falling edges, %0d violations", edge_violations));

    $display("reset_unknown = %0d", reset_unknown);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || reset_unknown != 0) $fatal(1, "cal_fsm testbench failed");
    $finish;
  end

  // A hung sequence must fail rather than run on.
  initial begin
    #2ms;
    $display("failures = %0d", failed + 1);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "cal_fsm testbench timed out");
  end

endmodule
