`timescale 1ns / 1ps

module fosca_decimator_reset_tb;

  localparam real HALF = 250.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        run;
  logic        y;
  logic [21:0] word;
  logic        strobe, valid, first;

  fosca_decimator dut (.*);

  always #(HALF) clk = ~clk;

  integer unknown_outputs = 0;
  integer clocks = 0;
  integer seed = 7;

  // X or Z bits among the outputs, read mid-period
  task automatic count_unknown;
    logic [24:0] outputs;
    outputs = {word, strobe, valid, first};
    foreach (outputs[bit_index])
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_outputs++;
    clocks++;
  endtask

  // run after the rising edge and y 30 ns after the falling edge, as the modulator drives them
  task automatic play(input logic level, input integer count, input logic random_y);
    repeat (count) begin
      #5 run = level;
      @(negedge clk);
      count_unknown();
      #30 y = random_y ? 1'($urandom(seed)) : 1'bx;
      @(posedge clk);
    end
  endtask

  initial begin
    // inputs unknown, y undriven, then reset asserted and released between edges
    rst_n = 1'bx;
    run = 1'bx;
    y = 1'bz;
    repeat (3) @(posedge clk);
    #100 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #100 rst_n = 1'b1;
    @(negedge clk);
    count_unknown();
    @(posedge clk);

    // y stays unknown while run is low, which the cleared filter must not take in
    play(1'b0, 20, 1'b0);
    play(1'b1, 600, 1'b1);
    play(1'b0, 10, 1'b0);
    play(1'b1, 300, 1'b1);
    play(1'b0, 5, 1'b0);

    $display("clocks = %0d", clocks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("finished");
    $finish;
  end

endmodule
