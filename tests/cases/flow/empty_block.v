// Test case: a block with no instances, for the rows of long_rows.tcl
module libtest ();
endmodule
