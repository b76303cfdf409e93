`timescale 1ns / 1ps

module fosca_decimator_tb;

  localparam int  MAX_CLOCKS = 100000;
  localparam real HALF = 250.0;
  localparam real RUN_DELAY = 5.0;
  localparam real Y_DELAY = 30.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b0;
  logic        y = 1'b0;
  logic [21:0] word;
  logic        strobe, valid, first;

  fosca_decimator dut (.*);

  always #(HALF) clk = ~clk;

  // expected words from the reference
  integer      expected_file;
  logic        expected_left;
  integer      expected_clock;
  integer      expected_word;
  integer      expected_valid;
  integer      expected_first;
  integer      failures = 0;
  integer      words = 0;

  task automatic next_expected;
    integer fields;
    fields = $fscanf(expected_file, "%d %d %d %d\n", expected_clock, expected_word, expected_valid, expected_first);
    if (fields == 4) expected_left = 1'b1;
    else if ($feof(expected_file)) expected_left = 1'b0;
    else $fatal(1, "unparsed line in the expected words");
  endtask

  // outputs after the rising edge that sampled record line `clock`
  task automatic check(input integer clock);
    logic strobe_expected;
    strobe_expected = expected_left && expected_clock == clock;
    if (strobe !== strobe_expected) begin
      failures++;
      $display("clock %0d: strobe %b, expected %b", clock, strobe, strobe_expected);
    end
    if (strobe_expected) begin
      words++;
      if (word !== 22'(expected_word) || valid !== expected_valid[0] || first !== expected_first[0]) begin
        failures++;
        $display("clock %0d: word %0d valid %b first %b, expected %0d %0d %0d",
                 clock, word, valid, first, expected_word, expected_valid, expected_first);
      end
      next_expected();
    end
  endtask

  string  case_path, expected_path, line;
  integer case_file, fields, clock, run_next, y_next;

  initial begin
    if (!$value$plusargs("case=%s", case_path) || !$value$plusargs("expected=%s", expected_path))
      $fatal(1, "give +case=FILE and +expected=FILE");
    case_file = $fopen(case_path, "r");
    expected_file = $fopen(expected_path, "r");
    if (case_file == 0 || expected_file == 0) $fatal(1, "cannot open %s or %s", case_path, expected_path);
    void'($fgets(line, case_file));
    void'($fgets(line, expected_file));
    next_expected();

    // reset, released between edges, then two edges of the release synchroniser
    repeat (3) @(posedge clk);
    #(HALF) rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // Play line `clock` for the edge after this one: run just after the edge, as the
    // modulator's synchroniser drives it, and y 30 ns after the falling edge.
    clock = 0;
    forever begin
      fields = $fscanf(case_file, "%d %d\n", run_next, y_next);
      if (fields != 2) begin
        if ($feof(case_file)) break;
        $fatal(1, "unparsed line %0d of %s", clock + 2, case_path);
      end
      if (clock >= MAX_CLOCKS) $fatal(1, "more than %0d clocks", MAX_CLOCKS);
      #(RUN_DELAY) run = run_next[0];
      @(negedge clk);
      if (clock > 0) check(clock - 1);
      #(Y_DELAY) y = y_next[0];
      @(posedge clk);
      clock++;
    end
    @(negedge clk);
    check(clock - 1);

    while (expected_left) begin
      failures++;
      $display("expected word at clock %0d never came", expected_clock);
      next_expected();
    end
    $display("clocks = %0d", clock);
    $display("words = %0d", words);
    $display("failures = %0d", failures);
    $display("finished");
    $finish;
  end

endmodule
