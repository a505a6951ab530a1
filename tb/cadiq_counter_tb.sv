// ============================================================================
// cadiq_counter_tb.sv
// Self-checking testbench of the test-mode counter
// ============================================================================

`timescale 1ns / 1ps

module cadiq_counter_tb;

    localparam real         CLOCK_PERIOD = 6.667;
    localparam real         WINDOW_TIME  = 128.0;
    localparam int unsigned COUNT_FULL   = 20'hFFFFF;
    localparam int          DONE_TIMEOUT = 400;

    logic        clk16  = 1'b0;
    logic        rst_n  = 1'b1;
    logic        window = 1'b0;
    logic [19:0] lim_lo = '0;
    logic [19:0] lim_hi = '1;
    wire  [19:0] count;
    wire         done;
    wire         pass;

    bit          clock_running = 1'b0;

    typedef struct packed {
        logic [19:0] low;
        logic [19:0] high;
        logic        pass;
    } limit_case;

    cadiq_counter dut (
        .clk16  (clk16),
        .rst_n  (rst_n),
        .window (window),
        .lim_lo (lim_lo),
        .lim_hi (lim_hi),
        .count  (count),
        .done   (done),
        .pass   (pass)
    );

    initial forever begin
        #(CLOCK_PERIOD / 2.0);
        if (clock_running) clk16 = ~clk16;
    end

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    int unsigned model_count;
    bit          model_done;
    bit          model_pass;
    int          edges_since_release;
    bit          pin_samples[$];

    task automatic model_reset();
        model_count         = 0;
        model_done          = 1'b0;
        model_pass          = 1'b0;
        edges_since_release = 0;
        pin_samples.delete();
        repeat (3) pin_samples.push_back(1'b0);
    endtask

    task automatic model_clear_result();
        model_done = 1'b0;
        model_pass = 1'b0;
    endtask

    always @(negedge rst_n) model_reset();

    always @(posedge window) model_clear_result();

    // The counter acts on the window pin as sampled two clk16 edges earlier
    task automatic model_edge();
        bit synced        = pin_samples[1];
        bit synced_before = pin_samples[2];

        if (synced && !synced_before) begin
            model_count = 1;
            model_clear_result();
        end else if (synced) begin
            if (model_count < COUNT_FULL) model_count++;
        end else if (synced_before) begin
            model_done = 1'b1;
            model_pass = (model_count >= lim_lo) && (model_count <= lim_hi);
        end

        pin_samples.push_front(window);
        void'(pin_samples.pop_back());
    endtask

    // Reset is released on the second clk16 edge after rst_n rises, and the
    // window pin is sampled from the third.
    always @(posedge clk16) begin
        if (rst_n === 1'b1) begin
            if (edges_since_release < 2) edges_since_release++;
            else                         model_edge();
        end
        if (window) model_clear_result();
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int          checks_passed     = 0;
    int          checks_failed     = 0;
    bit          monitoring        = 1'b0;
    int          model_mismatches  = 0;
    int          unknown_samples   = 0;
    int          steps_after_done  = 0;
    string       scenario          = "start";
    logic [19:0] count_last_cycle;
    logic        done_last_cycle;
    logic [19:0] done_reads[$];
    int unsigned edges_in_window;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            checks_passed++;
        end else begin
            checks_failed++;
            $display("FAIL %10.3f ns  %s: %s", $realtime, scenario, what);
        end
    endtask

    // Icarus 13 can return 1 from $isunknown on a concatenation with no
    // unknown bit, so the XOR reduction is used instead.
    function automatic bit outputs_unknown();
        return (^{count, done, pass}) === 1'bx;
    endfunction

    task automatic check_known_zero(input string what);
        check(!outputs_unknown(), {what, ", no unknown output"});
        check(count === '0 && done === 1'b0 && pass === 1'b0, {what, ", outputs cleared"});
    endtask

    always @(negedge clk16) begin
        if (monitoring) begin
            if (outputs_unknown()) unknown_samples++;
            if (count !== model_count[19:0] || done !== model_done || pass !== model_pass) begin
                model_mismatches++;
                if (model_mismatches <= 10)
                    $display("MISMATCH %10.3f ns  %s: count %0d/%0d done %b/%b pass %b/%b",
                             $realtime, scenario, count, model_count, done, model_done,
                             pass, model_pass);
            end
            if (done === 1'b1 && done_last_cycle === 1'b1 && count !== count_last_cycle)
                steps_after_done++;
        end
        count_last_cycle = count;
        done_last_cycle  = done;
    end

    // Count read by the tester as done rises, and compared with the count of
    // the cycle before
    always @(posedge done) begin
        #0.05;
        done_reads.push_back(count);
        check(count === count_last_cycle, "count steady as done rises");
    end

    always @(posedge window) edges_in_window = 0;
    always @(posedge clk16) if (window === 1'b1) edges_in_window++;

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    task automatic begin_scenario(input string name);
        scenario = name;
        done_reads.delete();
    endtask

    task automatic end_scenario(input int mismatches_before);
        check(model_mismatches == mismatches_before, "outputs follow the model every cycle");
    endtask

    task automatic cycles(input int number);
        repeat (number) @(posedge clk16);
    endtask

    // Window edges are placed at (phase + 0.5)/8 of a period after a rising
    // clk16 edge, so they never meet one.
    task automatic window_at_phase(input bit level, input int phase);
        @(posedge clk16);
        #((phase + 0.5) * CLOCK_PERIOD / 8.0);
        window = level;
    endtask

    task automatic run_window(input real length);
        window = 1'b1;
        #(length);
        window = 1'b0;
    endtask

    task automatic await_done(output logic [19:0] value, output bit seen);
        int reads_before = done_reads.size();
        seen  = 1'b0;
        value = 'x;
        for (int edge_number = 0; edge_number < DONE_TIMEOUT; edge_number++) begin
            @(negedge clk16);
            if (done_reads.size() > reads_before) begin
                seen  = 1'b1;
                value = done_reads[reads_before];
                break;
            end
        end
    endtask

    task automatic expect_count(input logic [19:0] low, input logic [19:0] high,
                                output logic [19:0] value);
        bit seen;
        await_done(value, seen);
        check(seen, "done rises after the window");
        check(seen && value >= low && value <= high,
              $sformatf("count %0d at done within %0d to %0d", value, low, high));
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------

    task automatic test_reset_idle();
        int mismatches = model_mismatches;
        begin_scenario("reset with clk16 stopped");
        #1.0;
        rst_n = 1'b0;
        #0.1;
        check_known_zero("reset asserted before any clock");
        monitoring    = 1'b1;
        clock_running = 1'b1;
        cycles(5);
        check_known_zero("reset held over five clk16 edges");
        #(CLOCK_PERIOD / 4.0);
        rst_n = 1'b1;
        cycles(5);
        check_known_zero("reset released with the window low");
        end_scenario(mismatches);
    endtask

    task automatic test_single_window();
        int          mismatches = model_mismatches;
        logic [19:0] value;
        begin_scenario("single 128 ns window");
        window_at_phase(1'b1, 3);
        #(WINDOW_TIME);
        window = 1'b0;
        expect_count(19, 20, value);
        check(value == edges_in_window, $sformatf("count %0d equals clk16 edges in the window %0d",
                                                  value, edges_in_window));
        check(pass === 1'b1, "pass with limits 0 to all ones");
        cycles(4);
        end_scenario(mismatches);
    endtask

    task automatic test_back_to_back();
        int          mismatches = model_mismatches;
        logic [19:0] value;
        int unsigned expected[$];
        begin_scenario("windows back to back");
        window_at_phase(1'b0, 1);
        fork
            for (int index = 0; index < 4; index++) begin
                run_window(WINDOW_TIME);
                expected.push_back(edges_in_window);
                #(3.0 * CLOCK_PERIOD);
            end
            for (int index = 0; index < 4; index++) begin
                expect_count(19, 20, value);
            end
        join
        check(done_reads.size() == 4, $sformatf("%0d results for 4 windows", done_reads.size()));
        for (int index = 0; index < 4 && index < done_reads.size(); index++)
            check(done_reads[index] == expected[index],
                  $sformatf("window %0d reads %0d for %0d edges", index, done_reads[index],
                            expected[index]));
        cycles(4);
        end_scenario(mismatches);
    endtask

    task automatic test_phases();
        int          mismatches = model_mismatches;
        logic [19:0] value;
        bit          seen;
        begin_scenario("window edges at eight clk16 phases");
        for (int rise_phase = 0; rise_phase < 8; rise_phase++) begin
            for (int fall_phase = 0; fall_phase < 8; fall_phase++) begin
                window_at_phase(1'b1, rise_phase);
                cycles(18);
                window_at_phase(1'b0, fall_phase);
                await_done(value, seen);
                check(seen && value == edges_in_window,
                      $sformatf("rise phase %0d fall phase %0d reads %0d for %0d edges",
                                rise_phase, fall_phase, value, edges_in_window));
                cycles(3);
            end
        end
        end_scenario(mismatches);
    endtask

    task automatic test_limits();
        int          mismatches = model_mismatches;
        logic [19:0] value;
        logic [19:0] reference;
        bit          seen;
        limit_case   cases[5];
        limit_case   current;
        begin_scenario("limits just inside and just outside");

        window_at_phase(1'b1, 5);
        cycles(19);
        window_at_phase(1'b0, 2);
        await_done(reference, seen);
        check(seen, "reference window completes");
        cycles(3);

        cases[0] = {reference,         reference,         1'b1};
        cases[1] = {reference - 20'd1, reference + 20'd1, 1'b1};
        cases[2] = {reference + 20'd1, 20'hFFFFF,         1'b0};
        cases[3] = {20'h00000,         reference - 20'd1, 1'b0};
        cases[4] = {reference + 20'd1, reference - 20'd1, 1'b0};

        foreach (cases[index]) begin
            current = cases[index];
            lim_lo  = current.low;
            lim_hi  = current.high;
            window_at_phase(1'b1, 5);
            cycles(19);
            window_at_phase(1'b0, 2);
            await_done(value, seen);
            check(seen && value == reference, $sformatf("count %0d repeats %0d", value, reference));
            check(pass === current.pass,
                  $sformatf("pass %b for %0d within %0d to %0d", pass, value,
                            current.low, current.high));
            cycles(3);
        end

        lim_lo = '0;
        lim_hi = '1;
        end_scenario(mismatches);
    endtask

    // The count register is preset close to full, so saturation is reached
    // in a few cycles rather than after a million.
    task automatic test_saturation();
        int          mismatches = model_mismatches;
        logic [19:0] value;
        begin_scenario("saturation at all ones");
        lim_lo = 20'hFFFF0;
        lim_hi = 20'hFFFFE;
        for (int run = 0; run < 2; run++) begin
            window_at_phase(1'b1, 6);
            cycles(8);
            @(negedge clk16);
            force dut.count = 20'hFFFF0;
            model_count = 20'hFFFF0;
            #0.01;
            release dut.count;
            cycles(30);
            window_at_phase(1'b0, 1);
            expect_count(20'hFFFFF, 20'hFFFFF, value);
            check(pass === (run == 1), $sformatf("pass %b with lim_hi %h", pass, lim_hi));
            lim_hi = '1;
            cycles(4);
        end
        lim_lo = '0;
        end_scenario(mismatches);
    endtask

    task automatic test_window_through_reset();
        int          mismatches = model_mismatches;
        logic [19:0] value;
        int unsigned edges_after_release;
        begin_scenario("window held high through reset");
        window_at_phase(1'b1, 4);
        cycles(10);
        #(CLOCK_PERIOD / 3.0);
        rst_n = 1'b0;
        #0.1;
        check_known_zero("reset asserted inside a window");
        cycles(4);
        check_known_zero("reset held inside a window");
        #(CLOCK_PERIOD / 3.0);
        rst_n = 1'b1;
        edges_in_window = 0;
        cycles(15);
        window_at_phase(1'b0, 7);
        edges_after_release = edges_in_window;
        expect_count(1, 20, value);
        check(value == edges_after_release - 2,
              $sformatf("count %0d is the %0d edges after release less two",
                        value, edges_after_release));
        cycles(4);
        end_scenario(mismatches);
    endtask

    task automatic check_cleared_after_release(input string what);
        for (int cycle = 0; cycle < 6; cycle++) begin
            @(negedge clk16);
            check_known_zero($sformatf("%s, cycle %0d after release", what, cycle + 1));
        end
    endtask

    task automatic next_window_counts();
        logic [19:0] value;
        window_at_phase(1'b1, 3);
        #(WINDOW_TIME);
        window = 1'b0;
        expect_count(19, 20, value);
        check(value == edges_in_window, $sformatf("next window reads %0d for %0d edges",
                                                  value, edges_in_window));
        check(pass === 1'b1, "next window passes");
        cycles(4);
    endtask

    task automatic test_reset_mid_count();
        int mismatches = model_mismatches;
        begin_scenario("reset while a window counts");
        window_at_phase(1'b1, 2);
        cycles(8);
        #(CLOCK_PERIOD / 3.0);
        check(dut.window_sync === 1'b1 && count >= 5, $sformatf("counting at %0d before reset", count));
        rst_n = 1'b0;
        #0.1;
        check_known_zero("reset asserted while counting");
        cycles(2);
        window = 1'b0;
        cycles(2);
        check_known_zero("reset held as the window falls");
        #(CLOCK_PERIOD / 3.0);
        rst_n = 1'b1;
        check_cleared_after_release("counting window cut by reset");
        cycles(4);
        check(done === 1'b0, "the cut window gives no result");
        next_window_counts();
        end_scenario(mismatches);
    endtask

    // Reset lands after the first synchroniser stage has taken the window and
    // before the second has, so the count has not started.
    task automatic test_reset_before_count();
        int mismatches = model_mismatches;
        begin_scenario("reset in a window before the count starts");
        window_at_phase(1'b1, 5);
        @(posedge clk16);
        #(CLOCK_PERIOD / 3.0);
        check(dut.window_meta === 1'b1 && dut.window_sync === 1'b0,
              "window taken by the first stage only");
        rst_n = 1'b0;
        #0.1;
        check_known_zero("reset asserted before the count starts");
        cycles(3);
        check_known_zero("reset held with the window high");
        window = 1'b0;
        cycles(2);
        #(CLOCK_PERIOD / 3.0);
        rst_n = 1'b1;
        check_cleared_after_release("window cut before its count");
        cycles(4);
        check(done === 1'b0, "the cut window gives no result");
        next_window_counts();
        end_scenario(mismatches);
    endtask

    task automatic test_stopped_clock();
        int          mismatches = model_mismatches;
        logic [19:0] value;
        begin_scenario("clk16 stopped after a passing window");
        window_at_phase(1'b1, 2);
        #(WINDOW_TIME);
        window = 1'b0;
        expect_count(19, 20, value);
        check(done === 1'b1 && pass === 1'b1, "first window passes");
        cycles(2);

        #(CLOCK_PERIOD / 4.0);
        clock_running = 1'b0;
        #(5.0 * CLOCK_PERIOD);
        window = 1'b1;
        #0.1;
        check(done === 1'b0 && pass === 1'b0, "window pin clears done and pass at once");
        #(WINDOW_TIME);
        window = 1'b0;
        #(10.0 * CLOCK_PERIOD);
        check(done === 1'b0 && pass === 1'b0, "done and pass stay low after the dead window");
        check(!outputs_unknown(), "no unknown output with clk16 stopped");

        clock_running = 1'b1;
        cycles(6);
        check(done === 1'b0 && pass === 1'b0, "done and pass stay low as clk16 restarts");
        window_at_phase(1'b1, 0);
        #(WINDOW_TIME);
        window = 1'b0;
        expect_count(19, 20, value);
        check(pass === 1'b1, "next window passes again");
        cycles(4);
        end_scenario(mismatches);
    endtask

    task automatic test_reset_after_result();
        int          mismatches = model_mismatches;
        logic [19:0] value;
        begin_scenario("reset after a passing window");
        window_at_phase(1'b1, 6);
        #(WINDOW_TIME);
        window = 1'b0;
        expect_count(19, 20, value);
        #(CLOCK_PERIOD / 5.0);
        rst_n = 1'b0;
        #0.1;
        check_known_zero("reset clears count, done and pass at once");
        cycles(3);
        #(CLOCK_PERIOD / 5.0);
        rst_n = 1'b1;
        cycles(6);
        check_known_zero("reset released");
        end_scenario(mismatches);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        test_reset_idle();
        test_single_window();
        test_back_to_back();
        test_phases();
        test_limits();
        test_saturation();
        test_window_through_reset();
        test_reset_mid_count();
        test_reset_before_count();
        test_stopped_clock();
        test_reset_after_result();

        scenario = "whole run";
        check(unknown_samples == 0, $sformatf("%0d clk16 cycles with an unknown output after reset",
                                              unknown_samples));
        check(steps_after_done == 0, $sformatf("count stepped %0d times while done was high",
                                               steps_after_done));

        $display("failures = %0d", checks_failed);
        $display("%0d passed, %0d failed", checks_passed, checks_failed);
        $finish;
    end

endmodule
