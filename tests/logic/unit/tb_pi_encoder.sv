// PI encoder: every code both ways against the interface table, one wire a step
`timescale 1ns / 1ps
module tb_pi_encoder;

  logic clk = 1'b0;
  logic rst_n;
  int   failures = 0;

  always #8 clk = ~clk;

  task automatic expect_true(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL: %s", message);
    end
  endtask

  logic [6:0]      target, code;
  logic [2:0][6:0] targets;
  logic [1:0]      select, step;
  logic [31:0]     weight;
  logic [3:0]      quad;
  logic            candidates;

  // one target in every candidate, unless a test sets them apart
  assign targets = candidates ? {target + 7'd5, target, target - 7'd5} : {3{target}};

  pi_encoder #(.ResetCode(7'd0)) dut (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .targets_i (targets),
    .select_i  (select),
    .code_o    (code),
    .step_o    (step),
    .weight_o  (weight),
    .quad_o    (quad)
  );

  // the interface's table, written out on its own
  function automatic int table_weight(input int c);
    int quadrant, step;
    quadrant = c / 32;
    step     = c % 32;
    return (quadrant == 0 || quadrant == 2) ? step : 32 - step;
  endfunction

  function automatic logic [3:0] table_quad(input int c);
    int   quadrant;
    logic i, q;
    quadrant = c / 32;
    i = (quadrant == 0) || (quadrant == 3);
    q = (quadrant == 0) || (quadrant == 1);
    return {!q, !i, q, i};  // qb, ib, q, i
  endfunction

  function automatic int ones(input logic [31:0] bits);
    int n = 0;
    for (int k = 0; k < 32; k++) n += bits[k];
    return n;
  endfunction

  logic [31:0] weight_before;
  logic [3:0]  quad_before;
  int          code_before, steps;

  // one clock, then the step's rules
  task automatic step_and_check(input int direction);
    int w_now, w_before;
    weight_before = weight;
    quad_before   = quad;
    code_before   = code;
    @(posedge clk); #1;
    steps++;
    w_now    = ones(weight);
    w_before = ones(weight_before);
    expect_true(int'(code) == (code_before + direction + 128) % 128,
                $sformatf("code %0d after %0d, direction %0d", code, code_before, direction));
    expect_true(w_now == table_weight(code), $sformatf("code %0d: weight %0d, table %0d", code,
                                                       w_now, table_weight(code)));
    expect_true(weight == ((w_now == 32) ? 32'hffff_ffff : ((32'd1 << w_now) - 1)),
                $sformatf("code %0d: lines %b are not a thermometer", code, weight));
    expect_true(quad == table_quad(code), $sformatf("code %0d: enables %b, table %b", code, quad,
                                                    table_quad(code)));
    expect_true(quad[0] != quad[2] && quad[1] != quad[3],
                $sformatf("code %0d: enables %b", code, quad));
    expect_true(ones(weight ^ weight_before) == 1,
                $sformatf("step %0d -> %0d changes %0d weight lines", code_before, code,
                          ones(weight ^ weight_before)));
    // weight lines high take the Q-side phase, low the I-side phase
    if (quad[0] != quad_before[0]) begin
      expect_true((32 - w_now == 0) || (32 - w_before == 0),
                  $sformatf("step %0d -> %0d swaps i/ib with weight on it", code_before, code));
    end
    if (quad[1] != quad_before[1]) begin
      expect_true((w_now == 0) || (w_before == 0),
                  $sformatf("step %0d -> %0d swaps q/qb with weight on it", code_before, code));
    end
  endtask

  int swaps_i, swaps_q;

  initial begin
    rst_n      = 1'b0;
    target     = 7'd0;
    select     = 2'd1;
    candidates = 1'b0;
    steps  = 0;
    #1;
    expect_true(code == 0 && weight == 0 && quad == 4'b0011,
                $sformatf("reset: code %0d weight %h enables %b", code, weight, quad));
    #20 rst_n = 1'b1;

    // up through every code and once round, then down the same way
    swaps_i = 0;
    swaps_q = 0;
    for (int n = 0; n < 130; n++) begin
      target = code + 7'd3;
      step_and_check(1);
      swaps_i += (quad[0] != quad_before[0]);
      swaps_q += (quad[1] != quad_before[1]);
    end
    expect_true(swaps_i == 2 && swaps_q == 2,
                $sformatf("one turn up swapped i/ib %0d and q/qb %0d times", swaps_i, swaps_q));
    for (int n = 0; n < 130; n++) begin
      target = code - 7'd3;
      step_and_check(-1);
    end

    // a far target is reached one code a clock, the short way round
    target = code;
    @(posedge clk); #1;
    target = code + 7'd50;
    for (int n = 0; n < 50; n++) step_and_check(1);
    expect_true(code == target, "50 codes up not reached in 50 clocks");
    target = code + 7'd90;
    for (int n = 0; n < 38; n++) step_and_check(-1);
    expect_true(code == target, "38 codes down not reached in 38 clocks");
    @(posedge clk); #1;
    expect_true(code == target, "code left its target");

    // the select picks a candidate: five codes either side of the present code
    target     = code;
    candidates = 1'b1;
    select     = 2'd0;
    #1;
    expect_true(step == 2'd0, $sformatf("select 0 gives step %0d", step));
    step_and_check(-1);
    target = code;
    select = 2'd2;
    #1;
    expect_true(step == 2'd2, $sformatf("select 2 gives step %0d", step));
    step_and_check(1);
    target = code;
    select = 2'd1;
    #1;
    expect_true(step == 2'd1, $sformatf("select 1 gives step %0d", step));
    @(posedge clk); #1;
    expect_true(code == target, "select 1 moved the code");

    $display("steps checked = %0d", steps);
    $display("tb_pi_encoder failures = %0d", failures);
    $finish;
  end

endmodule
