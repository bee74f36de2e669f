// Testbench that ends without its summary
`timescale 1ns / 1ps

module seq_silent_tb;
    initial begin
        $display("checks = 12");
        $display("failures = many");
        $finish;
    end
endmodule
