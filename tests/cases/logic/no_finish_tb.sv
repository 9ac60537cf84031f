// Runs out of events before it prints its summary.
module no_finish_tb;
  logic clk = 1'b0;

  initial repeat (8) #10 clk = ~clk;

  initial begin
    wait (clk === 1'bx);
    $display("no_finish_tb: 5 checks, 0 failures");
    $finish;
  end
endmodule
