// Does not compile: the statement lacks its semicolon.
module broken_tb;
  initial $display("broken_tb: 5 checks, 0 failures")
endmodule
