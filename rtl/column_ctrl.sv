// Column conversion control

module column_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       wr_a,
    output logic       wr_b,
    output logic       rd_a,
    output logic       rd_b,
    output logic       pre,
    output logic       ramp_rst,
    output logic       ramp_dn,
    output logic [4:0] code,
    output logic       valid,
    output logic       overflow,
    output logic       load
);

    typedef logic [6:0] phase_t;

    // Frame phases, one clock period each
    //   0        precharge, read gates open, active set toggles
    //   1        break, read gates still open
    //   2..98    read gates of the active set closed
    //   99       break, read gates open before the next precharge
    //   10..25   ramp discharge
    //   29..60   count window
    //   63       result and valid
    //   61..95   write gates of the idle set closed, load high
    localparam phase_t LAST_PHASE   = 7'd99;
    localparam phase_t READ_FIRST   = 7'd2;
    localparam phase_t READ_LAST    = 7'd98;
    localparam phase_t RAMP_FIRST   = 7'd10;
    localparam phase_t RAMP_LAST    = 7'd25;
    // The window opens three periods after the ramp turns, because the
    // comparator trips 1.2 to 1.6 us late and the reset gates step the ramp
    // down by about one LSB, so a zero sum rises in phase 45.
    localparam phase_t WINDOW_FIRST = 7'd29;
    localparam phase_t WINDOW_LAST  = 7'd60;
    localparam phase_t WRITE_FIRST  = 7'd61;
    localparam phase_t WRITE_LAST   = 7'd95;

    // A cmp edge in phase k is seen as a rise in phase k + 2, so detection
    // runs two phases behind the window.
    localparam phase_t SYNC_LATENCY = 7'd2;
    localparam phase_t DETECT_FIRST = WINDOW_FIRST + SYNC_LATENCY;
    localparam phase_t DETECT_LAST  = WINDOW_LAST + SYNC_LATENCY;

    phase_t phase;
    phase_t phase_next;
    logic   active_b;
    logic   active_b_next;

    logic cmp_meta;
    logic cmp_sync;
    logic cmp_prev;
    logic rise;

    logic [4:0] count;
    logic       tripped;
    logic       detecting;

    // Advance phase and toggle the active set
    always_comb begin
        phase_next    = (phase == LAST_PHASE) ? '0 : phase + 7'd1;
        active_b_next = active_b ^ (phase == LAST_PHASE);
    end

    // Frame 0 converts set B and writes set A.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= '0;
            active_b <= 1'b1;
        end else begin
            phase    <= phase_next;
            active_b <= active_b_next;
        end
    end

    // Every gate drive is registered from the next phase so that it never
    // glitches on a counter transition.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre      <= 1'b1;
            rd_a     <= 1'b0;
            rd_b     <= 1'b0;
            ramp_rst <= 1'b1;
            ramp_dn  <= 1'b0;
            load     <= 1'b0;
            wr_a     <= 1'b0;
            wr_b     <= 1'b0;
        end else begin
            pre      <= phase_next == '0;
            rd_a     <= phase_next >= READ_FIRST && phase_next <= READ_LAST && !active_b_next;
            rd_b     <= phase_next >= READ_FIRST && phase_next <= READ_LAST && active_b_next;
            ramp_rst <= phase_next < RAMP_FIRST || phase_next > WINDOW_LAST;
            ramp_dn  <= phase_next >= RAMP_FIRST && phase_next <= RAMP_LAST;
            load     <= phase_next >= WRITE_FIRST && phase_next <= WRITE_LAST;
            wr_a     <= phase_next >= WRITE_FIRST && phase_next <= WRITE_LAST && active_b_next;
            wr_b     <= phase_next >= WRITE_FIRST && phase_next <= WRITE_LAST && !active_b_next;
        end
    end

    // Synchronise cmp
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
            cmp_prev <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
            cmp_prev <= cmp_sync;
        end
    end

    assign rise      = cmp_sync && !cmp_prev;
    assign detecting = phase >= DETECT_FIRST && phase <= DETECT_LAST;

    // Count until the first rise
    // A rise inside the window is accepted even when cmp was still high as
    // the window opened, because the comparator falls about 3 us after the
    // ramp passes the summing load, and that would lose codes near -16.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= '0;
            tripped <= 1'b0;
        end else if (phase == DETECT_FIRST - 7'd1) begin
            count   <= '0;
            tripped <= 1'b0;
        end else if (detecting && !tripped) begin
            if (rise)
                tripped <= 1'b1;
            else if (count != '1)
                count <= count + 5'd1;
        end
    end

    // Publish the result after the last detection
    // With no rise, cmp still high means the ramp never came back above the
    // summing load (-16), and low means it never reached it (+15).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= '0;
            overflow <= 1'b0;
            valid    <= 1'b0;
        end else begin
            valid <= phase == DETECT_LAST;
            if (phase == DETECT_LAST) begin
                overflow <= !(tripped || rise);
                if (tripped || rise)
                    code <= count - 5'd16;
                else
                    code <= cmp_sync ? 5'b10000 : 5'b01111;
            end
        end
    end

endmodule
