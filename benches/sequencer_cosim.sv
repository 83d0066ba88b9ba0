`timescale 1ns/1ps

module sequencer_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        strobe,
    input  logic [9:0]  strobe_count,
    input  logic        hit,
    output logic        inj,
    output logic [9:0]  count,
    output logic        done,
    output logic [15:0] clock_edges
);

    sequencer dut (.*);

    // Every posedge that Icarus sees is counted, those through an unknown level too, so
    // that a bridge passing X on the clock shows up as extra edges against the analog clock.
    initial clock_edges = '0;

    always @(posedge clk) clock_edges <= clock_edges + 1'b1;

endmodule
