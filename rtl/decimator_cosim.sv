// d_cosim wrapper, node order MSB first: in = {clk, rst_n, en, ph[4:0]}, status = {ring_en, error, count[15:0]}, word = {valid, data[16:0]}
// ivlng hangs on a port wider than 32 bits, so the outputs are split over two vectors.
`timescale 1ns / 1ps

module decimator_cosim (
    input  logic [7:0]  in,
    output logic [17:0] status,
    output logic [17:0] word
);

    decimator core (
        .clk     (in[7]),
        .rst_n   (in[6]),
        .en      (in[5]),
        .ph      (in[4:0]),
        .data    (word[16:0]),
        .valid   (word[17]),
        .count   (status[15:0]),
        .error   (status[16]),
        .ring_en (status[17])
    );

endmodule
