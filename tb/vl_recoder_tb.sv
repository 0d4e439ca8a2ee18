`timescale 1ns / 1ps

module vl_recoder_tb;

  localparam realtime SETTLE = 5.0;
  localparam int SEED = 1871;

  logic [7:0] code;
  logic       update;
  logic       reset_n;
  logic       pd;
  logic [8:1] up;
  logic [8:1] dn;

  int checks;
  int failures;
  int reset_unknowns;
  int seed;
  realtime last_edge;

  vl_recoder dut (
    .code(code),
    .update(update),
    .reset_n(reset_n),
    .pd(pd),
    .up(up),
    .dn(dn)
  );

  // reference model: the sign and magnitude of 2 CODE - 255, whose magnitude is odd;
  // leg k carries bit 8-k of the magnitude with the sign, so leg 8 is the half-LSB leg
  function automatic int level_of(int value);
    return 2 * value - 255;
  endfunction

  function automatic int model_digit(int value, int leg);
    int level = level_of(value);
    int magnitude = level < 0 ? -level : level;
    int polarity = level < 0 ? -1 : 1;
    return polarity * ((magnitude >> (8 - leg)) & 1);
  endfunction

  function automatic int model_sum(int value);
    int sum = 0;
    for (int leg = 1; leg <= 8; leg++)
      sum += model_digit(value, leg) * (1 << (8 - leg));
    return sum;
  endfunction

  function automatic int ladder_sum(logic [8:1] up_legs, logic [8:1] dn_legs);
    int sum = 0;
    for (int leg = 1; leg <= 8; leg++)
      sum += (int'(up_legs[leg]) - int'(dn_legs[leg])) * (1 << (8 - leg));
    return sum;
  endfunction

  // counted bit by bit because iverilog 13 misreports $isunknown on a concatenation
  function automatic int unknown_bits(logic [8:1] up_legs, logic [8:1] dn_legs);
    int count = 0;
    for (int leg = 1; leg <= 8; leg++) begin
      count += (up_legs[leg] !== 1'b0 && up_legs[leg] !== 1'b1);
      count += (dn_legs[leg] !== 1'b0 && dn_legs[leg] !== 1'b1);
    end
    return count;
  endfunction

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s (code=%b up=%b dn=%b)", $time, message, code, up, dn);
    end
  endtask

  // an unknown output in or just after reset counts apart from the other failures
  task automatic check_park(input string when);
    int unknown = unknown_bits(up, dn);
    checks++;
    if (unknown != 0) begin
      reset_unknowns += unknown;
      $display("RESET %0t: %0d unknown outputs %s (up=%b dn=%b)", $time, unknown, when, up, dn);
    end else if (up != '0 || dn != '0) begin
      failures++;
      $display("FAIL %0t: not parked %s (up=%b dn=%b)", $time, when, up, dn);
    end
  endtask

  task automatic check_code(input int value, input string when);
    bit agrees = 1'b1;
    if (unknown_bits(up, dn) != 0) begin
      check(1'b0, {"unknown output ", when});
      return;
    end
    for (int leg = 1; leg <= 8; leg++) begin
      agrees &= up[leg] == (model_digit(value, leg) == 1);
      agrees &= dn[leg] == (model_digit(value, leg) == -1);
    end
    check(model_sum(value) == level_of(value), $sformatf("model sum is not 2 x %0d - 255", value));
    check(agrees, $sformatf("legs differ from the model of code %0d %s", value, when));
    check(ladder_sum(up, dn) == level_of(value), $sformatf("ladder sum is not 2 x %0d - 255 %s", value, when));
    check((up & dn) == '0, {"a leg both up and down ", when});
  endtask

  function automatic logic [7:0] other_code(int value);
    logic [7:0] next;
    do next = $random(seed); while (next == value[7:0]);
    return next;
  endfunction

  // the outputs may move only just after a rising UPDATE, an asserted reset or a change of PD
  always @(posedge update)
    if (reset_n === 1'b1 && pd === 1'b0)
      last_edge = $realtime;

  always @(negedge reset_n)
    last_edge = $realtime;

  always @(pd)
    last_edge = $realtime;

  always @(up or dn)
    if ($realtime - last_edge > SETTLE) begin
      failures++;
      $display("FAIL %0t: outputs moved between strobes (up=%b dn=%b)", $time, up, dn);
    end

  // load a code, then move CODE and lower UPDATE while the outputs must hold
  task automatic strobe(input int value);
    code = value[7:0];
    #10 update = 1'b1;
    #10 check_code(value, "after the rising UPDATE");
    code = other_code(value);
    #5 check_code(value, "with CODE moved after the strobe");
    code = other_code(value);
    #5 update = 1'b0;
    #10 check_code(value, "after the falling UPDATE");
    code = other_code(value);
    #10 check_code(value, "between strobes");
  endtask

  initial begin
    checks = 0;
    failures = 0;
    reset_unknowns = 0;
    seed = SEED;
    last_edge = -1.0e9;
    code = 'x;
    update = 1'b0;
    reset_n = 1'bx;
    pd = 1'b0;

    // power-up: the flops must start unknown, or the reset test proves nothing
    #5 check(unknown_bits(up, dn) == 16, "outputs known before any reset");

    // power-down parks the legs even while the flops are unknown
    pd = 1'b1;
    #5 check_park("with PD high before any reset");
    pd = 1'b0;
    #5 check(unknown_bits(up, dn) == 16, "outputs known after PD fell, before any reset");

    // reset asserted, with strobes and CODE moving while it is held
    #5 reset_n = 1'b0;
    #2 check_park("just after reset asserted from power-up");
    for (int step = 0; step < 4; step++) begin
      code = other_code(-1);
      #5 update = 1'b1;
      #5 check_park("while reset is held, UPDATE high");
      #5 update = 1'b0;
      #5 check_park("while reset is held, UPDATE low");
    end

    // released, and still parked until the first rising UPDATE
    reset_n = 1'b1;
    #5 check_park("just after reset release");
    for (int step = 0; step < 3; step++) begin
      code = other_code(-1);
      #10 check_park("after reset release, before the first UPDATE");
    end

    // every code against the model
    for (int value = 0; value < 256; value++)
      strobe(value);

    // the same codes in a scrambled order, so every leg moves both ways
    for (int step = 0; step < 256; step++)
      strobe((step * 167 + 89) % 256);

    // asynchronous reset from full scale, then from zero scale with UPDATE high
    strobe(255);
    #3 reset_n = 1'b0;
    #2 check_park("just after asynchronous reset");
    code = 8'h00;
    #5 update = 1'b1;
    #5 check_park("after a strobe in reset");
    reset_n = 1'b1;
    #5 check_park("after release with UPDATE high");
    update = 1'b0;
    #10 check_park("after release, before the next UPDATE");
    strobe(0);
    update = 1'b1;
    #5 reset_n = 1'b0;
    #2 check_park("just after reset asserted with UPDATE high");
    #5 reset_n = 1'b1;
    #5 update = 1'b0;
    #10 check_park("after the second release, before the next UPDATE");
    strobe(128);

    // power-down without strobes: parked while PD is high, the same code after
    strobe(200);
    #5 pd = 1'b1;
    #5 check_park("just after PD asserted");
    code = other_code(200);
    #20 check_park("in power-down with CODE moved");
    pd = 1'b0;
    #5 check_code(200, "after PD released");

    // strobes in power-down load the register, and the new code shows when PD falls
    #10 pd = 1'b1;
    #5 check_park("after PD asserted a second time");
    code = 8'd77;
    #5 update = 1'b1;
    #5 check_park("in power-down after a rising UPDATE");
    code = other_code(77);
    #5 update = 1'b0;
    #10 check_park("in power-down after the strobe");
    code = 8'd45;
    #5 update = 1'b1;
    #5 update = 1'b0;
    code = other_code(45);
    #10 check_park("in power-down after a second strobe");
    pd = 1'b0;
    #5 check_code(45, "after PD released with strobes in power-down");

    // a reset in power-down clears the register, so the legs stay parked after PD falls
    strobe(150);
    #5 pd = 1'b1;
    #5 check_park("in power-down before a reset");
    reset_n = 1'b0;
    #5 check_park("in power-down with reset asserted");
    code = 8'd20;
    #5 update = 1'b1;
    #5 update = 1'b0;
    #5 reset_n = 1'b1;
    #5 check_park("in power-down after reset released");
    pd = 1'b0;
    #5 check_park("after PD released after a reset in power-down");
    #10 check_park("after PD released, before the next UPDATE");
    strobe(99);

    // PD released while reset is still held, and asserted at the moment of a strobe
    strobe(230);
    #5 pd = 1'b1;
    #5 reset_n = 1'b0;
    #5 pd = 1'b0;
    #5 check_park("after PD released with reset held");
    #5 reset_n = 1'b1;
    #5 check_park("after reset released following power-down");
    strobe(12);
    code = 8'd180;
    #10 pd = 1'b1;
    update = 1'b1;
    #5 check_park("with PD asserted at a rising UPDATE");
    #5 update = 1'b0;
    #10 pd = 1'b0;
    #5 check_code(180, "after PD released from a strobe at its edge");
    strobe(64);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
