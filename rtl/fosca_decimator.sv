// sinc3 decimator for the modulator's bitstream: decimation 128, 22-bit words, offset binary
// (0 for all zeros, 2^21 for all ones)
module fosca_decimator #(
  parameter int RATIO_BITS = 7,
  parameter int WIDTH = 22
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic             y,
  output logic [WIDTH-1:0] word,
  output logic             strobe,
  output logic             valid,
  output logic             first
);

  // reset: asynchronous assert, synchronous release
  logic [1:0] reset_sync;
  logic       rst_q_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_q_n = reset_sync[1];

  // integrators, cleared while the modulator is stopped
  // Sums wrap modulo 2^WIDTH, which the combs undo, because a word never exceeds 2^21.
  logic [WIDTH-1:0] integ1, integ2, integ3;

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else if (!run) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + WIDTH'(y);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end

  // decimation count from run's rise
  logic [RATIO_BITS-1:0] count;
  logic                  decimate;

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n)  count <= '0;
    else if (!run) count <= '0;
    else           count <= count + 1'b1;

  assign decimate = run && (count == '1);

  // combs at the output rate
  // The combs take the third integrator's next value. Its present value lags the newest sample
  // by three clocks, which put the sample before run's rise into the third word's window.
  logic [WIDTH-1:0] integ3_next;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;

  assign integ3_next = integ3 + integ2;
  assign comb1 = integ3_next - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // The first two words after run rises still hold the zeros of the cleared state in the
  // filter's 382-sample window, so the third is the first valid one.
  logic [1:0] words;

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      word   <= '0;
      strobe <= 1'b0;
      valid  <= 1'b0;
      first  <= 1'b0;
      words  <= '0;
    end else if (!run) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      strobe <= 1'b0;
      valid  <= 1'b0;
      first  <= 1'b0;
      words  <= '0;
    end else begin
      strobe <= decimate;
      first  <= 1'b0;
      if (decimate) begin
        delay1 <= integ3_next;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
        valid  <= words == 2'd2;
        first  <= words == 2'd2 && !valid;
        if (words != 2'd2) words <= words + 1'b1;
      end
    end

endmodule
