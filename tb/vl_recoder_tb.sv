`timescale 1ns / 1ps

module vl_recoder_tb;

  logic [7:0] code;
  logic       update;
  logic       reset_n;
  logic [8:1] up;
  logic [8:1] dn;

  int passed;
  int failed;
  int reset_unknowns;

  vl_recoder dut (
    .code(code),
    .update(update),
    .reset_n(reset_n),
    .up(up),
    .dn(dn)
  );

  // ladder sum in half-lsb units, leg k weighs 2^(8-k)
  function automatic int ladder_sum(logic [8:1] up_legs, logic [8:1] dn_legs);
    int sum = 0;
    for (int k = 1; k <= 8; k++)
      sum += (int'(up_legs[k]) - int'(dn_legs[k])) * (1 << (8 - k));
    return sum;
  endfunction

  // counted bit by bit because iverilog 13 misreports $isunknown on a concatenation
  function automatic int unknown_bits(logic [8:1] up_legs, logic [8:1] dn_legs);
    int count = 0;
    for (int k = 1; k <= 8; k++) begin
      count += (up_legs[k] !== 1'b0 && up_legs[k] !== 1'b1);
      count += (dn_legs[k] !== 1'b0 && dn_legs[k] !== 1'b1);
    end
    return count;
  endfunction

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t: %s (code=%0d up=%b dn=%b)", $time, message, code, up, dn);
    end
  endtask

  task automatic check_park(input string when);
    if (unknown_bits(up, dn) != 0) begin
      reset_unknowns += unknown_bits(up, dn);
      failed++;
      $display("FAIL %0t: unknown output %s (up=%b dn=%b)", $time, when, up, dn);
    end else begin
      check(up == '0 && dn == '0, {"not parked ", when});
    end
  endtask

  task automatic load(input logic [7:0] value);
    code = value;
    #20 update = 1'b1;
    #20 update = 1'b0;
    #20;
  endtask

  initial begin
    passed = 0;
    failed = 0;
    reset_unknowns = 0;
    code = 8'h00;
    update = 1'b0;
    reset_n = 1'b0;

    // power-up reset without any update edge
    #20 check_park("after power-up reset");

    // strobes while reset is held are ignored
    code = 8'hff;
    #10 update = 1'b1;
    #10 update = 1'b0;
    #10 check_park("after update in reset");
    reset_n = 1'b1;
    #20 check_park("after reset release");

    // every code against the transfer 2d - 255
    for (int value = 0; value < 256; value++) begin
      load(value[7:0]);
      if (unknown_bits(up, dn) != 0) begin
        check(1'b0, "unknown output");
      end else begin
        check(ladder_sum(up, dn) == 2 * value - 255, "ladder sum is not 2d-255");
        check((up & dn) == '0, "leg both up and down");
      end
    end

    // asynchronous reset from full scale
    load(8'hff);
    reset_n = 1'b0;
    #10 check_park("after asynchronous reset");
    reset_n = 1'b1;
    #10 check_park("after second reset release");
    load(8'h00);
    check(ladder_sum(up, dn) == -255, "zero scale after second reset");

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failed != 0)
      $fatal(1, "recoder bench failed");
    $finish;
  end

endmodule
