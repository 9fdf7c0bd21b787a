// PRBS-15 period and first bits
`timescale 1ns / 1ps

module prbs_tb;

  import prbs15::*;

  logic [14:0] state;
  string first_bits;
  int period;

  initial begin
    // Print the first 32 bits
    state = Seed;
    first_bits = "";
    for (int i = 0; i < 32; i++) begin
      first_bits = {first_bits, bit_of(state) ? "1" : "0"};
      state = next_state(state);
    end
    $display("first_bits = %s", first_bits);

    // Count steps back to the seed
    state = next_state(Seed);
    period = 1;
    while (state != Seed && period <= 40000) begin
      state = next_state(state);
      period++;
    end
    $display("period = %0d", period);
    $finish;
  end

endmodule
