// =============================================================================
// calibration_controller.sv : SAR trim of the tail current DAC
// =============================================================================

module calibration_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_start,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       cal_en,
    output logic       cal_done,
    output logic       cal_clk
);

    localparam logic [4:0] CODE_RESET  = 5'd16;
    localparam logic [4:0] STEP_COMMIT = 5'd24;

    logic       cal_start_q;
    logic       start;
    logic       gated_clk;

    logic       running;
    logic       valid;
    logic [4:0] step;
    logic [4:0] trial;
    logic [4:0] stored;
    logic [2:0] trial_index;
    logic [4:0] trial_bit;

    // -------------------------------------------------------------------------
    // Free-running clock domain
    // -------------------------------------------------------------------------
    // cal_start_q is the only flop on clk. It resets high so that a cal_start
    // already high when reset is released is not taken as a rising edge.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cal_start_q <= 1'b1;
        else        cal_start_q <= cal_start;

    assign start = en & cal_start & ~cal_start_q & ~running;

    // The latch of the gate samples GATE while clk is low, so the gated clock
    // already pulses on the edge that sees the start request.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (start | running),
        .GCLK (gated_clk)
    );

    // -------------------------------------------------------------------------
    // Gated clock domain
    // -------------------------------------------------------------------------
    // step counts edges after the start edge. The bit under trial is read at
    // steps 7, 11, 15, 19 and 23, and step 24 commits.

    assign trial_index = step[4:2];

    always_comb
        case (trial_index)
            3'd1:    trial_bit = 5'b10000;
            3'd2:    trial_bit = 5'b01000;
            3'd3:    trial_bit = 5'b00100;
            3'd4:    trial_bit = 5'b00010;
            3'd5:    trial_bit = 5'b00001;
            default: trial_bit = 5'b00000;
        endcase

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            valid   <= 1'b0;
            step    <= 5'd0;
            trial   <= CODE_RESET;
            stored  <= CODE_RESET;
        end else if (!running) begin
            if (start) begin
                running <= 1'b1;
                step    <= 5'd0;
                trial   <= CODE_RESET;
            end
        end else if (!en) begin
            running <= 1'b0;
        end else if (step == STEP_COMMIT) begin
            running <= 1'b0;
            valid   <= 1'b1;
            stored  <= trial;
        end else begin
            step <= step + 5'd1;

            // cmp high means too much current, so the bit is cleared
            if (step[1:0] == 2'd3)
                trial <= (trial & ~(trial_bit & {5{cmp}})) | (trial_bit >> 1);
        end
    end

    // Outputs
    assign code     = running ? trial : stored;
    assign cal_en   = running;
    assign cal_done = valid & ~running;

    // The comparator runs on cal_clk and fires on its falling edges. The last
    // decision, read on the edge at step 23, fires half a period before it,
    // and the gate stays open until the commit edge. Between runs cal_clk is
    // held low.
    assign cal_clk = gated_clk;

endmodule
