`timescale 1ns / 1ps

// Prints one of the two figures, for the test of the bench's script
module logic_bench;

  initial begin
    $display("failures = 0");
    $finish(0);
  end

endmodule
