// Row conversion control

module row_ctrl #(
    parameter int N = 4
) (
    input  logic           clk,
    input  logic           rst_n,
    input  logic [N-1:0]   cmp,
    output logic           wr_a,
    output logic           wr_b,
    output logic           rd_a,
    output logic           rd_b,
    output logic           pre,
    output logic           ramp_rst,
    output logic           ramp_dn,
    output wire  [5*N-1:0] code,
    output logic           valid,
    output wire  [N-1:0]   overflow,
    output logic           load,
    output wire  [5*N-1:0] trim
);

    typedef logic [6:0] phase_t;

    // Frame phases, one clock period each
    //   0        precharge, read gates open, active set toggles
    //   1        break, read gates still open
    //   2..98    read gates of the active set closed
    //   99       break, read gates open before the next precharge
    //   10..35   ramp discharge
    //   49..80   count window, moved by each column's trim
    //   61..95   write gates of the idle set closed, load high
    //   95       every column's result and valid
    localparam phase_t LAST_PHASE    = 7'd99;
    localparam phase_t READ_FIRST    = 7'd2;
    localparam phase_t READ_LAST     = 7'd98;
    localparam phase_t RAMP_FIRST    = 7'd10;
    // The ramp falls 26 periods, 10 more than half a full scale. That covers
    // a trim of -7 (3 sigma of the drawn column's offset) plus 3 LSB of
    // undershoot, because the comparator falls 2.2 to 3.0 us after the ramp
    // passes below its trip point and a shorter low pulse is lost in the
    // synchroniser.
    localparam phase_t RAMP_LAST     = 7'd35;
    // A zero sum makes cmp rise near phase 66: the ramp turns in phase 36,
    // rises 26 LSB plus the reset gates' step of about 1 LSB, and the
    // comparator trips 3.6 to 4.0 us later. The window opens sixteen periods
    // before phase 65, less the synchroniser's latency, and the calibration
    // trim takes up the difference.
    localparam phase_t WINDOW_FIRST  = 7'd49;
    localparam phase_t WINDOW_LENGTH = 7'd32;
    localparam phase_t WRITE_FIRST   = 7'd61;
    localparam phase_t WRITE_LAST    = 7'd95;

    // A cmp edge in phase k is seen as a rise in phase k + 2, so detection
    // runs two phases behind the window.
    localparam phase_t SYNC_LATENCY  = 7'd2;
    localparam phase_t DETECT_FIRST  = WINDOW_FIRST + SYNC_LATENCY;

    localparam logic signed [5:0] TRIM_MAX = 6'sd12;
    localparam logic signed [5:0] TRIM_MIN = -6'sd12;

    // The ramp is shared, so it runs until the window of the largest trim
    // closes, and every column publishes once that window's last rise can
    // have been seen. The result shows in phase 95, ahead of the read gates
    // opening in phase 99.
    localparam phase_t LATEST_WINDOW_LAST = WINDOW_FIRST + WINDOW_LENGTH - 7'd1 + phase_t'(TRIM_MAX);
    localparam phase_t PUBLISH_PHASE      = LATEST_WINDOW_LAST + SYNC_LATENCY;

    // Ordinary frames with valid low between reset and calibration, which
    // give the ramp's nA mirrors time to settle after a power-on reset
    localparam logic [1:0] WAITING_FRAMES = 2'd3;

    logic [1:0] reset_stages;
    logic       reset_n;

    phase_t     phase;
    phase_t     phase_next;
    logic       frame_end;
    logic       active_b;
    logic       active_b_next;
    logic [1:0] waiting;
    logic [1:0] waiting_next;
    logic       calibrating;
    logic       calibrating_next;
    logic       calibration_frame;
    logic       calibration_frame_next;

    logic publishing;
    logic storing_trim;
    logic publish_clk;
    logic trim_clk;

    // Synchronise the release of rst_n
    // Assertion clears both stages at once and reaches every register
    // through reset_n, while the release takes two rising edges.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_stages <= '0;
        else
            reset_stages <= {reset_stages[0], 1'b1};
    end

    assign reset_n = reset_stages[1];

    // Advance phase, set and start-up frames
    always_comb begin
        frame_end     = phase == LAST_PHASE;
        phase_next    = frame_end ? '0 : phase + 7'd1;
        active_b_next = active_b ^ frame_end;
        waiting_next  = (frame_end && waiting != '0) ? waiting - 2'd1 : waiting;
        calibrating_next = calibrating && !(frame_end && waiting == '0);
        calibration_frame      = calibrating && waiting == '0;
        calibration_frame_next = calibrating_next && waiting_next == '0;
    end

    // Frame 0 converts set B and writes set A.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase       <= '0;
            active_b    <= 1'b1;
            waiting     <= WAITING_FRAMES;
            calibrating <= 1'b1;
        end else begin
            phase       <= phase_next;
            active_b    <= active_b_next;
            waiting     <= waiting_next;
            calibrating <= calibrating_next;
        end
    end

    // Every gate drive is registered from the next phase so that it never
    // glitches on a counter transition. In the calibration frame the read
    // gates stay open and pre stays closed, so every read node sits at its
    // common mode and each multiplier sees exactly zero.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pre      <= 1'b1;
            rd_a     <= 1'b0;
            rd_b     <= 1'b0;
            ramp_rst <= 1'b1;
            ramp_dn  <= 1'b0;
            load     <= 1'b0;
            wr_a     <= 1'b0;
            wr_b     <= 1'b0;
        end else begin
            pre      <= phase_next == '0 || calibration_frame_next;
            rd_a     <= phase_next >= READ_FIRST && phase_next <= READ_LAST && !active_b_next
                        && !calibration_frame_next;
            rd_b     <= phase_next >= READ_FIRST && phase_next <= READ_LAST && active_b_next
                        && !calibration_frame_next;
            ramp_rst <= phase_next < RAMP_FIRST || phase_next > LATEST_WINDOW_LAST;
            ramp_dn  <= phase_next >= RAMP_FIRST && phase_next <= RAMP_LAST;
            load     <= phase_next >= WRITE_FIRST && phase_next <= WRITE_LAST;
            wr_a     <= phase_next >= WRITE_FIRST && phase_next <= WRITE_LAST && active_b_next;
            wr_b     <= phase_next >= WRITE_FIRST && phase_next <= WRITE_LAST && !active_b_next;
        end
    end

    // Raise valid with the results, except before calibration is over
    assign publishing   = phase == PUBLISH_PHASE;
    assign storing_trim = publishing && calibration_frame;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            valid <= 1'b0;
        else
            valid <= publishing && !calibrating;
    end

    // Gate the result and trim clocks of every column
    OPENROAD_CLKGATE publish_gate (.CK(clk), .E(publishing), .GCK(publish_clk));
    OPENROAD_CLKGATE trim_gate (.CK(clk), .E(storing_trim), .GCK(trim_clk));

    for (genvar k = 0; k < N; k++) begin : columns

        logic cmp_meta;
        logic cmp_sync;
        logic cmp_prev;
        logic rise;

        logic [4:0] trim_value;
        phase_t     position;
        logic       clearing;
        logic       detecting;
        logic       closing;

        logic [4:0] count;
        logic [4:0] count_next;
        logic       tripped;
        logic       tripped_next;
        logic       counting;
        logic       count_clk;

        logic [4:0]        code_value;
        logic              overflow_value;
        logic signed [5:0] measured;
        logic [4:0]        trim_next;

        // Synchronise cmp
        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                cmp_meta <= 1'b0;
                cmp_sync <= 1'b0;
                cmp_prev <= 1'b0;
            end else begin
                cmp_meta <= cmp[k];
                cmp_sync <= cmp_meta;
                cmp_prev <= cmp_sync;
            end
        end

        assign rise = cmp_sync && !cmp_prev;

        // Place the phase in the column's own window
        // Position 0 clears the count and positions 1 to 32 detect. Phases
        // before the window wrap to 64 and above.
        assign position  = phase - (DETECT_FIRST - 7'd1) - {{2{trim_value[4]}}, trim_value};
        assign clearing  = position == '0;
        assign detecting = position >= 7'd1 && position <= WINDOW_LENGTH;
        assign closing   = position == WINDOW_LENGTH;

        // Count until the first rise
        // A rise inside the window is accepted even when cmp was still high
        // as the window opened, because the comparator falls 2.2 to 3.0 us
        // after the ramp passes its trip point, and that would lose codes
        // near -16. Without a rise the window closes on count 0 if cmp is
        // still high (-16) and on 31 if it is low (+15), because the shared
        // ramp goes on rising and cmp may rise before the publish phase.
        always_comb begin
            count_next   = count;
            tripped_next = tripped;
            if (clearing) begin
                count_next   = '0;
                tripped_next = 1'b0;
            end else if (detecting && !tripped) begin
                if (rise)
                    tripped_next = 1'b1;
                else if (closing)
                    count_next = cmp_sync ? '0 : count;
                else
                    count_next = count + 5'd1;
            end
        end

        assign counting = clearing || (detecting && !tripped);

        OPENROAD_CLKGATE count_gate (.CK(clk), .E(counting), .GCK(count_clk));

        always_ff @(posedge count_clk or negedge reset_n) begin
            if (!reset_n) begin
                count   <= '0;
                tripped <= 1'b0;
            end else begin
                count   <= count_next;
                tripped <= tripped_next;
            end
        end

        // Publish the result
        // The column with the largest trim closes its window in the publish
        // phase itself, so the next count is published.
        always_ff @(posedge publish_clk or negedge reset_n) begin
            if (!reset_n) begin
                code_value     <= '0;
                overflow_value <= 1'b0;
            end else begin
                code_value     <= count_next - 5'd16;
                overflow_value <= !tripped_next;
            end
        end

        // Hold the calibration code as the trim, saturated
        assign measured = $signed({1'b0, count_next}) - 6'sd16;

        assign trim_next = measured > TRIM_MAX ? TRIM_MAX[4:0]
                         : measured < TRIM_MIN ? TRIM_MIN[4:0]
                         : measured[4:0];

        always_ff @(posedge trim_clk or negedge reset_n) begin
            if (!reset_n)
                trim_value <= '0;
            else
                trim_value <= trim_next;
        end

        assign code[5*k +: 5] = code_value;
        assign overflow[k]    = overflow_value;
        assign trim[5*k +: 5] = trim_value;

    end

endmodule

`ifndef SYNTHESIS

// Clock gate model for simulation
// The flow maps OPENROAD_CLKGATE to the kit's sky130_fd_sc_hd__dlclkp_1,
// whose latch is transparent while CK is low.
module OPENROAD_CLKGATE (
    input  logic CK,
    input  logic E,
    output logic GCK
);

    logic enable;

    always_latch begin
        if (!CK)
            enable = E;
    end

    assign GCK = CK && enable;

endmodule

`endif
