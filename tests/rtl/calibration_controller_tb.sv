// =============================================================================
// calibration_controller_tb.sv : self-checking bench of the calibration controller
// =============================================================================

`timescale 1ns / 1ps

module calibration_controller_tb;

    localparam real PERIOD       = 50.0;
    localparam int  CYCLES_RUN   = 25;
    localparam int  GATED_EDGES  = CYCLES_RUN + 1;
    localparam int  QUIET_CYCLES = 40;

    logic       clk       = 1'b0;
    logic       rst_n;
    logic       en        = 1'b0;
    logic       cal_start = 1'b0;
    logic       cmp       = 1'b0;
    logic [4:0] code;
    logic       cal_en;
    logic       cal_done;
    logic       cal_clk;

    calibration_controller dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .cal_start (cal_start),
        .cmp       (cmp),
        .code      (code),
        .cal_en    (cal_en),
        .cal_done  (cal_done),
        .cal_clk   (cal_clk)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Comparator stand-in
    // -------------------------------------------------------------------------
    // Fires on every falling edge of cal_clk while cal_en is high, as the
    // StrongARM does. A decision taken less than 3 cycles after the code or
    // cal_en last moved is inverted, so a controller that reads too early, or
    // a gate that closes before the last decision, ends on the wrong code.

    integer  target      = 0;
    realtime settle_from = 0.0;

    always @(code or cal_en) settle_from = $realtime;

    always @(negedge cal_clk) begin
        if (!cal_en) begin
            cmp <= 1'b0;
        end else if ($realtime - settle_from >= 3.0 * PERIOD) begin
            cmp <= (code > target);
        end else begin
            cmp <= !(code > target);
        end
    end

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    // The stored code is checked on every falling edge outside a run, and the
    // edges of cal_clk are counted. cal_clk must be low while clk is low, and
    // may be high after a rising edge only if cal_en was high before it or is
    // high after it, so only the edges from start to commit reach the
    // comparator.

    logic [4:0] expected_stored = 5'd16;
    integer     stored_errors   = 0;
    integer     gated_edges     = 0;
    integer     clock_errors    = 0;
    logic       run_before      = 1'b0;

    always @(negedge clk)
        if (rst_n && cal_en === 1'b0 && code !== expected_stored)
            stored_errors = stored_errors + 1;

    always @(posedge cal_clk) gated_edges = gated_edges + 1;

    always @(negedge clk) begin
        #1;
        run_before = (cal_en === 1'b1);
        if (cal_clk !== 1'b0) clock_errors = clock_errors + 1;
    end

    always @(posedge clk) begin
        #1;
        if (!run_before && cal_en !== 1'b1 && cal_clk !== 1'b0)
            clock_errors = clock_errors + 1;
    end

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    integer passed          = 0;
    integer failed          = 0;
    integer unknown_outputs = 0;
    integer case_errors     = 0;
    integer stored_mark     = 0;
    integer clock_mark      = 0;
    string  case_notes      = "";

    task automatic begin_case;
        case_errors = 0;
        case_notes  = "";
        stored_mark = stored_errors;
        clock_mark  = clock_errors;
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            case_errors = case_errors + 1;
            case_notes  = {case_notes, " ", what};
        end
    endtask

    task automatic end_case(input string name, input string detail);
        if (stored_errors != stored_mark)
            check(1'b0, $sformatf("stored_code_moved(%0d)", stored_errors - stored_mark));
        if (clock_errors != clock_mark)
            check(1'b0, $sformatf("cal_clk_outside_run(%0d)", clock_errors - clock_mark));
        if (case_errors == 0) begin
            passed = passed + 1;
            $display("PASS %-28s %s", name, detail);
        end else begin
            failed = failed + 1;
            $display("FAIL %-28s %s :%s", name, detail, case_notes);
        end
    endtask

    // A reduction XOR is used because Icarus mis-evaluates $isunknown on a
    // concatenation.
    wire [7:0] output_bits   = {code, cal_en, cal_done, cal_clk};
    wire       outputs_known = (^output_bits) !== 1'bx;

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    task automatic apply_reset;
        @(negedge clk);
        rst_n           = 1'b0;
        cal_start       = 1'b0;
        expected_stored = 5'd16;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    task automatic wait_idle(input integer count, output integer runs, output integer edges);
        integer edges_before;
        runs         = 0;
        edges_before = gated_edges;
        repeat (count) begin
            @(posedge clk);
            #1;
            if (cal_en !== 1'b0) runs = runs + 1;
        end
        edges = gated_edges - edges_before;
    endtask

    // Pulses cal_start at a falling edge and follows the run to its end. hold
    // keeps cal_start high afterwards. cycles counts rising edges from the
    // start edge to the one after which cal_done is high. The trial code is
    // compared after every edge with a reference that decides bit 4 on edge 8
    // and each lower bit 4 edges later.
    task automatic run_calibration(input integer level, input bit hold,
                                   output integer cycles, output integer edges);
        integer     edges_before;
        integer     sequence_errors;
        logic [4:0] reference;
        logic [4:0] reference_bit;

        target          = level;
        reference       = 5'd16;
        reference_bit   = 5'b10000;
        sequence_errors = 0;

        @(negedge clk);
        cal_start    = 1'b1;
        edges_before = gated_edges;
        @(posedge clk);
        #1;
        check(cal_en === 1'b1, "cal_en_not_raised");
        check(cal_done === 1'b0, "cal_done_not_cleared");
        check(code === 5'd16, $sformatf("first_trial=%0d", code));

        cycles = 0;
        while (cal_done !== 1'b1 && cycles < 2 * CYCLES_RUN) begin
            if (cycles == 1 && !hold) begin
                @(negedge clk);
                cal_start = 1'b0;
            end
            @(posedge clk);
            #1;
            cycles = cycles + 1;

            if (cycles >= 8 && cycles % 4 == 0 && reference_bit != 5'b0) begin
                if (reference > target) reference = reference & ~reference_bit;
                reference_bit = reference_bit >> 1;
                reference     = reference | reference_bit;
            end
            if (cycles < CYCLES_RUN && code !== reference)
                sequence_errors = sequence_errors + 1;
        end

        check(sequence_errors == 0, $sformatf("trial_sequence(%0d)", sequence_errors));
        check(cal_en === 1'b0, "cal_en_still_high");
        edges = gated_edges - edges_before;
        if (level < 0)       expected_stored = 5'd0;
        else if (level > 31) expected_stored = 5'd31;
        else                 expected_stored = level[4:0];
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    integer cycles;
    integer edges;
    integer runs;
    integer targets [0:7] = '{0, 31, 20, 16, 15, 1, 30, 7};

    initial begin
        // reset values
        // rst_n starts unknown so that its fall is an event for the flops.
        begin_case;
        #1 rst_n = 1'b0;
        #(PERIOD * 0.3);
        check(code === 5'd16 && cal_done === 1'b0 && cal_en === 1'b0, "during_reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        foreach (output_bits[i])
            if (output_bits[i] !== 1'b0 && output_bits[i] !== 1'b1)
                unknown_outputs = unknown_outputs + 1;
        check(unknown_outputs == 0, "unknown_output");
        check(code === 5'd16, $sformatf("code=%b", code));
        check(cal_done === 1'b0, "cal_done");
        check(cal_en === 1'b0, "cal_en");
        end_case("reset_values", $sformatf("code=%0d cal_en=%b cal_done=%b", code, cal_en, cal_done));

        // idle gate closed
        begin_case;
        wait_idle(QUIET_CYCLES, runs, edges);
        check(runs == 0 && edges == 0, "gate_open_en_low");
        en = 1'b1;
        wait_idle(QUIET_CYCLES, runs, edges);
        check(runs == 0 && edges == 0, "gate_open_en_high");
        end_case("idle_clock_gated", $sformatf("gated_edges=%0d", edges));

        // full calibrations
        foreach (targets[i]) begin
            begin_case;
            run_calibration(targets[i], 1'b0, cycles, edges);
            check(code === targets[i][4:0], $sformatf("code=%0d", code));
            check(cycles == CYCLES_RUN, "cycles");
            check(cal_done === 1'b1, "cal_done");
            check(edges == GATED_EDGES, $sformatf("gated_edges=%0d", edges));
            wait_idle(4, runs, edges);
            check(edges == 0, "gate_not_closed");
            end_case($sformatf("calibration_target_%0d", targets[i]),
                     $sformatf("code=%0d cycles=%0d", code, cycles));
        end

        // target beyond the range
        begin_case;
        run_calibration(45, 1'b0, cycles, edges);
        check(code === 5'd31 && cycles == CYCLES_RUN, $sformatf("code=%0d", code));
        end_case("calibration_above_range", $sformatf("code=%0d cycles=%0d", code, cycles));

        // cal_done falls at start
        begin_case;
        check(cal_done === 1'b1, "cal_done_low_before");
        run_calibration(9, 1'b0, cycles, edges);
        check(code === 5'd9 && cycles == CYCLES_RUN, $sformatf("code=%0d", code));
        end_case("cal_done_falls_at_start", $sformatf("code=%0d", code));

        // repeated run
        begin_case;
        run_calibration(22, 1'b0, cycles, edges);
        check(code === 5'd22 && cycles == CYCLES_RUN, $sformatf("first=%0d", code));
        run_calibration(5, 1'b0, cycles, edges);
        check(code === 5'd5 && cycles == CYCLES_RUN, $sformatf("second=%0d", code));
        end_case("repeated_run", $sformatf("code=%0d cycles=%0d", code, cycles));

        // abort with a valid stored code
        begin_case;
        target = 27;
        @(negedge clk);
        cal_start = 1'b1;
        repeat (10) @(negedge clk);
        cal_start = 1'b0;
        check(cal_en === 1'b1, "not_running");
        en = 1'b0;
        @(posedge clk);
        #1;
        check(cal_en === 1'b0, "cal_en_high_after_abort");
        check(code === 5'd5, $sformatf("code=%0d", code));
        check(cal_done === 1'b1, "cal_done_not_restored");
        wait_idle(QUIET_CYCLES, runs, edges);
        check(edges == 0, "gate_open_after_abort");
        en = 1'b1;
        wait_idle(4, runs, edges);
        check(code === 5'd5 && cal_done === 1'b1 && runs == 0, "state_after_en");
        end_case("abort_keeps_code", $sformatf("code=%0d cal_done=%b", code, cal_done));

        // abort on the commit edge
        begin_case;
        target = 12;
        @(negedge clk);
        cal_start = 1'b1;
        @(posedge clk);
        repeat (CYCLES_RUN - 1) @(posedge clk);
        @(negedge clk);
        cal_start = 1'b0;
        en        = 1'b0;
        @(posedge clk);
        #1;
        check(cal_en === 1'b0 && code === 5'd5 && cal_done === 1'b1,
              $sformatf("code=%0d cal_done=%b", code, cal_done));
        @(negedge clk);
        en = 1'b1;
        end_case("abort_at_commit", $sformatf("code=%0d", code));

        // abort before any valid code
        begin_case;
        apply_reset;
        target = 3;
        cal_start = 1'b1;
        repeat (6) @(negedge clk);
        cal_start = 1'b0;
        en        = 1'b0;
        @(posedge clk);
        #1;
        check(cal_en === 1'b0 && code === 5'd16 && cal_done === 1'b0,
              $sformatf("code=%0d cal_done=%b", code, cal_done));
        @(negedge clk);
        en = 1'b1;
        end_case("abort_after_reset", $sformatf("code=%0d cal_done=%b", code, cal_done));

        // start ignored with en low
        begin_case;
        en = 1'b0;
        @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        @(negedge clk);
        cal_start = 1'b1;
        wait_idle(QUIET_CYCLES / 2, runs, edges);
        check(runs == 0 && edges == 0, "started_with_en_low");
        @(negedge clk);
        en = 1'b1;
        wait_idle(QUIET_CYCLES, runs, edges);
        check(runs == 0 && edges == 0, "started_on_en_rise");
        @(negedge clk);
        cal_start = 1'b0;
        run_calibration(18, 1'b0, cycles, edges);
        check(code === 5'd18 && cycles == CYCLES_RUN, $sformatf("later_run=%0d", code));
        end_case("start_ignored_en_low", $sformatf("code=%0d", code));

        // start ignored during a run
        begin_case;
        target = 11;
        @(negedge clk);
        cal_start = 1'b1;
        @(posedge clk);
        #1;
        cycles = 0;
        fork
            begin
                repeat (3) @(negedge clk);
                cal_start = 1'b0;
                repeat (6) @(negedge clk);
                cal_start = 1'b1;
                repeat (2) @(negedge clk);
                cal_start = 1'b0;
            end
            begin
                while (cal_done !== 1'b1 && cycles < 2 * CYCLES_RUN) begin
                    @(posedge clk);
                    #1;
                    cycles = cycles + 1;
                end
            end
        join
        expected_stored = 5'd11;
        check(code === 5'd11 && cycles == CYCLES_RUN, $sformatf("code=%0d cycles=%0d", code, cycles));
        wait_idle(QUIET_CYCLES, runs, edges);
        check(runs == 0 && edges == 0, "second_run");
        end_case("start_ignored_during_run", $sformatf("code=%0d cycles=%0d", code, cycles));

        // held cal_start
        begin_case;
        run_calibration(25, 1'b1, cycles, edges);
        check(code === 5'd25 && cycles == CYCLES_RUN, $sformatf("code=%0d", code));
        wait_idle(QUIET_CYCLES, runs, edges);
        check(runs == 0 && edges == 0, "second_run");
        @(negedge clk);
        cal_start = 1'b0;
        end_case("held_start_single_run", $sformatf("code=%0d", code));

        // reset asserted mid-run
        begin_case;
        target = 2;
        @(negedge clk);
        cal_start = 1'b1;
        repeat (12) @(negedge clk);
        #(PERIOD * 0.1);
        rst_n           = 1'b0;
        expected_stored = 5'd16;
        #1;
        check(code === 5'd16 && cal_en === 1'b0 && cal_done === 1'b0 && outputs_known,
              $sformatf("code=%0d cal_en=%b cal_done=%b", code, cal_en, cal_done));
        cal_start = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        wait_idle(QUIET_CYCLES / 2, runs, edges);
        check(runs == 0 && edges == 0, "run_after_reset");
        end_case("reset_during_run", $sformatf("code=%0d cal_done=%b", code, cal_done));

        // summary
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("clock_errors = %0d", clock_errors);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknown_outputs != 0 || clock_errors != 0)
            $fatal(1, "calibration controller bench failed");
        $finish;
    end

    // Watchdog by cycle count
    initial begin
        repeat (4000) @(posedge clk);
        $display("FAIL watchdog                      bench did not finish");
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed + 1);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "watchdog");
    end

endmodule
