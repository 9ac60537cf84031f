// Prints a summary of 5 checks with 2 failures and finishes with the misses status.
module finish_tb;
  initial begin
    #10 $display("finish_tb: 5 checks, 2 failures");
    $finish_and_return(3);
  end
endmodule
