// ============================================================================
// cadiq_counter.sv
// Test-mode CLK16 counter with limit check
// ============================================================================

module cadiq_counter (
    input  logic        clk16,
    input  logic        rst_n,
    input  logic        window,
    input  logic [19:0] lim_lo,
    input  logic [19:0] lim_hi,
    output logic [19:0] count,
    output logic        done,
    output logic        pass
);

    logic [1:0] reset_sync;
    logic       reset_sync_n;
    logic       window_meta;
    logic       window_sync;
    logic       window_last;
    logic       window_rise;
    logic       window_fall;
    logic       result_clear_n;

    // ------------------------------------------------------------------------
    // Reset and window synchronisers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk16 or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_sync_n = reset_sync[1];

    always_ff @(posedge clk16 or negedge reset_sync_n)
        if (!reset_sync_n) {window_last, window_sync, window_meta} <= 3'b000;
        else               {window_last, window_sync, window_meta} <= {window_sync, window_meta, window};

    assign window_rise = window_sync & ~window_last;
    assign window_fall = ~window_sync & window_last;

    // ------------------------------------------------------------------------
    // Edge count
    // ------------------------------------------------------------------------

    // The edge that detects the rise is itself counted, hence the load of 1
    always_ff @(posedge clk16 or negedge reset_sync_n)
        if (!reset_sync_n)                 count <= '0;
        else if (window_rise)              count <= 20'd1;
        else if (window_sync && ~&count)   count <= count + 20'd1;

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------

    // The raw window pin clears done and pass as well, so a result from an
    // earlier window cannot survive a window during which clk16 has stopped.
    // Its release needs no timing check, because window_fall cannot be true at
    // the first two clk16 edges after the pin falls and both flops load 0 there.
    assign result_clear_n = reset_sync_n & ~window;

    always_ff @(posedge clk16 or negedge result_clear_n)
        if (!result_clear_n) begin
            done <= 1'b0;
            pass <= 1'b0;
        end else if (window_rise) begin
            done <= 1'b0;
            pass <= 1'b0;
        end else if (window_fall) begin
            done <= 1'b1;
            pass <= (count >= lim_lo) && (count <= lim_hi);
        end

endmodule
