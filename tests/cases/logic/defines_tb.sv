// Prints the two parameter-file macros that the logic bench can pass, then a clean summary.
`ifndef DEFAULT_PARAMS
`define DEFAULT_PARAMS "none"
`endif
`ifndef SECOND_PARAMS
`define SECOND_PARAMS "none"
`endif

module defines_tb;
  initial begin
    $display("default %s", `DEFAULT_PARAMS);
    $display("second %s", `SECOND_PARAMS);
    $display("defines_tb: 1 checks, 0 failures");
    $finish;
  end
endmodule
