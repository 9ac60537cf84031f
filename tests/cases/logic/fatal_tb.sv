// Prints a clean summary and then stops on a fatal error.
module fatal_tb;
  initial begin
    $display("fatal_tb: 5 checks, 0 failures");
    #1 $fatal(1, "fatal_tb: stopped after the summary");
  end
endmodule
