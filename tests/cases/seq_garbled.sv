// Sequencer with a syntax error
module alpmix_sequencer (input logic clk, input logic en, output logic bias_en
endmodule
