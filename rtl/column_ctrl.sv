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
    output logic       load,
    output logic [4:0] trim
);

    typedef logic [6:0] phase_t;

    // Frame phases, one clock period each
    //   0        precharge, read gates open, active set toggles
    //   1        break, read gates still open
    //   2..98    read gates of the active set closed
    //   99       break, read gates open before the next precharge
    //   10..35   ramp discharge
    //   49..80   count window, moved by trim after calibration
    //   83       result and valid, moved with the window
    //   61..95   write gates of the idle set closed, load high
    localparam phase_t LAST_PHASE   = 7'd99;
    localparam phase_t READ_FIRST   = 7'd2;
    localparam phase_t READ_LAST    = 7'd98;
    localparam phase_t RAMP_FIRST   = 7'd10;
    // The ramp falls 26 periods, 10 more than half a full scale. That covers
    // a trim of -9 (3 sigma of offset and sink ratio together) plus 2 LSB of
    // undershoot, because the comparator falls about 3 us after the ramp
    // passes below outp and a shorter low pulse is lost in the synchroniser.
    localparam phase_t RAMP_LAST    = 7'd35;
    // A zero sum makes cmp rise in phase 65: the ramp turns in phase 36,
    // rises 26 LSB plus the reset gates' step of about 1 LSB, and the
    // comparator trips 1.2 to 1.6 us later. Sixteen periods before that
    // edge, less the synchroniser's latency, opens the window.
    localparam phase_t WINDOW_FIRST = 7'd49;
    localparam phase_t WINDOW_LENGTH = 7'd32;
    localparam phase_t WRITE_FIRST  = 7'd61;
    localparam phase_t WRITE_LAST   = 7'd95;

    // A cmp edge in phase k is seen as a rise in phase k + 2, so detection
    // runs two phases behind the window.
    localparam phase_t SYNC_LATENCY = 7'd2;

    // The largest shift keeps the result (phase 95) ahead of the read
    // gates opening in phase 99.
    localparam logic signed [5:0] TRIM_MAX = 6'sd12;
    localparam logic signed [5:0] TRIM_MIN = -6'sd12;

    phase_t phase;
    phase_t phase_next;
    logic   active_b;
    logic   active_b_next;
    logic   calibrating_next;

    logic cmp_meta;
    logic cmp_sync;
    logic cmp_prev;
    logic rise;

    logic [4:0] count;
    logic       tripped;
    logic       detecting;

    logic   calibrating;
    phase_t shift;
    phase_t window_first;
    phase_t window_last;
    phase_t detect_first;
    phase_t detect_last;
    logic signed [5:0] measured;

    // Advance phase and toggle the active set
    always_comb begin
        phase_next    = (phase == LAST_PHASE) ? '0 : phase + 7'd1;
        active_b_next = active_b ^ (phase == LAST_PHASE);
        calibrating_next = calibrating && phase != LAST_PHASE;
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

    // Calibrate in the first frame after reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            calibrating <= 1'b1;
        else if (phase == LAST_PHASE)
            calibrating <= 1'b0;
    end

    // Move the window by the trim once calibration is over
    // The calibration frame keeps the nominal window, because its own
    // result writes the trim.
    assign shift        = calibrating ? '0 : {{2{trim[4]}}, trim};
    assign window_first = WINDOW_FIRST + shift;
    assign window_last  = window_first + WINDOW_LENGTH - 7'd1;
    assign detect_first = window_first + SYNC_LATENCY;
    assign detect_last  = window_last + SYNC_LATENCY;

    // Every gate drive is registered from the next phase so that it never
    // glitches on a counter transition. In the calibration frame the read
    // gates stay open and pre stays closed, so every read node sits at its
    // common mode and each multiplier sees exactly zero.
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
            pre      <= phase_next == '0 || calibrating_next;
            rd_a     <= phase_next >= READ_FIRST && phase_next <= READ_LAST && !active_b_next
                        && !calibrating_next;
            rd_b     <= phase_next >= READ_FIRST && phase_next <= READ_LAST && active_b_next
                        && !calibrating_next;
            ramp_rst <= phase_next < RAMP_FIRST || phase_next > window_last;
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
    assign detecting = phase >= detect_first && phase <= detect_last;

    // Count until the first rise
    // A rise inside the window is accepted even when cmp was still high as
    // the window opened, because the comparator falls about 3 us after the
    // ramp passes the summing load, and that would lose codes near -16.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= '0;
            tripped <= 1'b0;
        end else if (phase == detect_first - 7'd1) begin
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
    // With no rise, cmp still high means the ramp never fell below the
    // summing load (-16), and low means the rising ramp never reached it
    // (+15). The calibration frame shows its code with valid low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= '0;
            overflow <= 1'b0;
            valid    <= 1'b0;
        end else begin
            valid <= phase == detect_last && !calibrating;
            if (phase == detect_last) begin
                overflow <= !(tripped || rise);
                if (tripped || rise)
                    code <= count - 5'd16;
                else
                    code <= cmp_sync ? 5'b10000 : 5'b01111;
            end
        end
    end

    // Hold the calibration code as the trim, saturated
    always_comb begin
        if (tripped || rise)
            measured = $signed({1'b0, count}) - 6'sd16;
        else
            measured = cmp_sync ? -6'sd16 : 6'sd15;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= '0;
        else if (calibrating && phase == detect_last) begin
            if (measured > TRIM_MAX)
                trim <= TRIM_MAX[4:0];
            else if (measured < TRIM_MIN)
                trim <= TRIM_MIN[4:0];
            else
                trim <= measured[4:0];
        end
    end

endmodule
