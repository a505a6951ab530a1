// ============================================================================
// cadiq_counter_cosim.sv
// Packed-port wrapper of the counter for d_cosim
// ============================================================================

// vlnggen reorders the ports of its top module, so the counter is seen
// through exactly one input vector and one output vector.
module cadiq_counter_cosim (
    input  logic [42:0] pins_in,
    output logic [21:0] pins_out
);

    logic [19:0] count;
    logic        done;
    logic        pass;

    cadiq_counter counter (
        .clk16  (pins_in[42]),
        .rst_n  (pins_in[41]),
        .window (pins_in[40]),
        .lim_lo (pins_in[39:20]),
        .lim_hi (pins_in[19:0]),
        .count  (count),
        .done   (done),
        .pass   (pass)
    );

    assign pins_out = {done, pass, count};

endmodule
