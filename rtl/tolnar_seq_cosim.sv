// ------------------------------------------------------------------
// tolnar_seq_cosim.sv  sequencer with vector ports for d_cosim
// ------------------------------------------------------------------
`timescale 1ns/1ps

// ngspice's vlnggen reorders scalar ports, so the sequencer is
// reached through one input and one output vector.
module tolnar_seq_cosim (
    input  logic [3:0] din,    // {nr_en_pin, tmode, rst_n, tck}
    output logic [9:0] dout    // {nr_en, discharge, sel[7:0]}
);

    tolnar_seq seq (
        .tck       (din[0]),
        .rst_n     (din[1]),
        .tmode     (din[2]),
        .nr_en_pin (din[3]),
        .sel       (dout[7:0]),
        .discharge (dout[8]),
        .nr_en     (dout[9])
    );

endmodule
