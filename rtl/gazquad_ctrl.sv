// ----------------------------------------------------------------------------
// gazquad_ctrl.sv   start-up sequencer, lock detector and registers
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module gazquad_ctrl #(
    parameter int PRESET_CYCLES  = 100,   // 2 us
    parameter int SETTLE_CYCLES  = 20,    // 0.4 us a band step
    parameter int COUNT_CYCLES   = 64,
    parameter int ACQUIRE_CYCLES = 100,   // 2 us
    parameter int LOCK_CYCLES    = 256,
    parameter int BOTTOM_MARGIN  = 9,     // band 0 reaches the target from 9.7 counts fast (ff, 125 C, 1.71 V)
    parameter int TOP_MARGIN     = 1,     // band 15 reaches it from 2.7 counts slow (ff, 125 C, 1.71 V)
    parameter int RETURN_EDGES   = 8
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       early,
    input  logic       late,
    input  logic       compare_out,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       bias_enable,
    output logic       loop_enable,
    output logic       preset,
    output logic [1:0] ratio,
    output logic [3:0] band,
    output logic [4:0] duty,
    output logic [4:0] skew,
    output logic [3:0] select,
    output logic [6:0] dac,
    output logic       compare_clock,
    output logic       locked,
    output logic       ref_lost
);

    // ------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------
    localparam logic [3:0] ADDR_CONTROL  = 4'h0;
    localparam logic [3:0] ADDR_BAND     = 4'h1;
    localparam logic [3:0] ADDR_DUTY     = 4'h2;
    localparam logic [3:0] ADDR_SKEW     = 4'h3;
    localparam logic [3:0] ADDR_STATUS   = 4'h4;
    localparam logic [3:0] ADDR_LARGEST  = 4'h5;
    localparam logic [3:0] ADDR_SELFTEST = 4'h6;
    localparam logic [3:0] ADDR_STATE    = 4'h7;
    localparam logic [3:0] ADDR_I_Q      = 4'h8;
    localparam logic [3:0] ADDR_Q_IB     = 4'h9;
    localparam logic [3:0] ADDR_IB_QB    = 4'hA;
    localparam logic [3:0] ADDR_QB_I     = 4'hB;

    typedef enum logic [2:0] {
        S_RESET   = 3'd0,
        S_PRESET  = 3'd1,
        S_BAND    = 3'd2,
        S_ACQUIRE = 3'd3,
        S_TRIM    = 3'd4,
        S_LOCK    = 3'd5,
        S_HOLD    = 3'd6,
        S_FAIL    = 3'd7
    } state_t;

    // ------------------------------------------------------------------------
    // Gray code
    // ------------------------------------------------------------------------
    function automatic logic [7:0] gray_to_binary8(input logic [7:0] gray);
        for (int k = 7; k >= 0; k--)
            gray_to_binary8[k] = (k == 7) ? gray[k] : gray_to_binary8[k+1] ^ gray[k];
    endfunction

    function automatic logic [2:0] gray_to_binary3(input logic [2:0] gray);
        gray_to_binary3 = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------
    logic ref_reset_meta, ref_rst_n;
    logic fb_reset_meta, fb_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) {ref_rst_n, ref_reset_meta} <= 2'b00;
        else        {ref_rst_n, ref_reset_meta} <= {ref_reset_meta, 1'b1};
    end

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) {fb_rst_n, fb_reset_meta} <= 2'b00;
        else        {fb_rst_n, fb_reset_meta} <= {fb_reset_meta, 1'b1};
    end

    // ------------------------------------------------------------------------
    // Feedback count, fb domain
    // ------------------------------------------------------------------------
    logic [7:0] fb_count, fb_count_next, fb_gray;

    assign fb_count_next = fb_count + 8'd1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_count_next;
            fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Reference watchdog, fb domain
    // ------------------------------------------------------------------------
    // The reference is counted on its falling edge, half a period from the fb
    // rising edge in lock. One fb period without a reference edge pauses the
    // pump at once. Two in a row mark the reference missing, because one alone
    // is normal while fb runs faster than the reference (up to 1.4 times in
    // BAND at N = 16).
    logic [2:0] ref_falls, ref_falls_next, ref_gray;
    logic [2:0] ref_gray_sample, ref_seen, ref_delta;
    logic       armed, quiet, pause, missing;
    logic [3:0] return_count;
    logic [4:0] return_sum;

    assign ref_falls_next = ref_falls + 3'd1;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_falls <= '0;
            ref_gray  <= '0;
        end else begin
            ref_falls <= ref_falls_next;
            ref_gray  <= ref_falls_next ^ (ref_falls_next >> 1);
        end
    end

    assign ref_delta  = gray_to_binary3(ref_gray_sample) - ref_seen;
    assign return_sum = {1'b0, return_count} + {2'b00, ref_delta};

    // A single sampling flop: in lock its input is steady for half a period
    // around fb, and elsewhere it has a whole fb period to resolve. A second
    // stage would let the pump run a period longer on a missing reference.
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            ref_gray_sample <= '0;
            ref_seen        <= '0;
            armed           <= 1'b0;
            quiet           <= 1'b0;
            pause           <= 1'b0;
            missing         <= 1'b0;
            return_count    <= '0;
        end else begin
            ref_gray_sample <= ref_gray;
            ref_seen        <= gray_to_binary3(ref_gray_sample);
            quiet           <= (ref_delta == 0);
            pause           <= armed && (ref_delta == 0);

            // armed by the first reference edge, since either domain can
            // leave reset first
            if (ref_delta != 0)
                armed <= 1'b1;

            if (!missing) begin
                if (armed && ref_delta == 0 && quiet)
                    missing <= 1'b1;
                return_count <= '0;
            end else if (ref_delta == 0 && quiet) begin
                return_count <= '0;
            end else if (return_sum >= RETURN_EDGES) begin
                missing      <= 1'b0;
                return_count <= '0;
            end else begin
                return_count <= return_sum[3:0];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Crossings into the ref domain
    // ------------------------------------------------------------------------
    // fb count sampled on the falling edge of ref, away from the coincident
    // rising edges. The second stage takes it on the next rising edge, so the
    // decode and the count arithmetic after it get a whole period (half a
    // period fails setup at the slow corner). The sequencer still sees the
    // sample taken 1.5 periods before its edge.
    logic [7:0] fb_gray_meta, fb_gray_sync, fb_now;
    logic       missing_meta, missing_sync;
    logic [1:0] early_sync, late_sync;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) fb_gray_meta <= '0;
        else            fb_gray_meta <= fb_gray;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) fb_gray_sync <= '0;
        else            fb_gray_sync <= fb_gray_meta;
    end

    assign fb_now = gray_to_binary8(fb_gray_sync);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            missing_meta <= 1'b0;
            missing_sync <= 1'b0;
            early_sync   <= '0;
            late_sync    <= '0;
        end else begin
            missing_meta <= missing;
            missing_sync <= missing_meta;
            early_sync   <= {early_sync[0], early};
            late_sync    <= {late_sync[0], late};
        end
    end

    // ------------------------------------------------------------------------
    // Running fb-ref count
    // ------------------------------------------------------------------------
    logic [7:0]        ref_count, difference, baseline, anchor;
    logic signed [7:0] running, moved;
    logic              in_window, far_moved, quiet_flags;

    assign difference  = fb_now - ref_count;
    assign running     = $signed(difference - baseline);
    assign moved       = $signed(running - $signed(anchor));
    assign in_window   = (running >= -8'sd1) && (running <= 8'sd1);
    assign far_moved   = (moved >= 8'sd2) || (moved <= -8'sd2);
    assign quiet_flags = !early_sync[1] && !late_sync[1];

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------
    logic       write;
    logic       ratio_change;
    logic       auto_relock;
    logic       lost_lock;
    logic       ref_lost_sticky;
    logic [1:0] cal_fail;
    logic       locked_hold;

    assign write        = psel && penable && pwrite;
    assign ratio_change = write && paddr == ADDR_CONTROL && pwdata[1:0] != 2'd3 &&
                          pwdata[1:0] != ratio;

    // ------------------------------------------------------------------------
    // Trim and self-test
    // ------------------------------------------------------------------------
    logic              trim_rst_n, trim_run;
    logic              trim_start, selftest_start;
    logic [4:0]        trim_duty, trim_skew;
    logic              trim_busy, trim_done, trim_saturated;
    logic signed [7:0] error_i_q, error_q_ib, error_ib_qb, error_qb_i;
    logic [6:0]        largest_magnitude;
    logic [1:0]        largest_index;
    logic              selftest_valid, selftest_saturated;

    // Held in reset through PRESET, which aborts a trim or self-test on every
    // restart and returns its codes to mid-scale.
    assign trim_rst_n = trim_run;

    gazquad_trim trim (
        .clk                (ref_clk),
        .rst_n              (trim_rst_n),
        .start              (trim_start),
        .selftest_start     (selftest_start),
        .compare_out        (compare_out),
        .select             (select),
        .dac                (dac),
        .compare_clock      (compare_clock),
        .duty               (trim_duty),
        .skew               (trim_skew),
        .busy               (trim_busy),
        .done               (trim_done),
        .saturated          (trim_saturated),
        .error_i_q          (error_i_q),
        .error_q_ib         (error_q_ib),
        .error_ib_qb        (error_ib_qb),
        .error_qb_i         (error_qb_i),
        .largest_magnitude  (largest_magnitude),
        .largest_index      (largest_index),
        .selftest_valid     (selftest_valid),
        .selftest_saturated (selftest_saturated)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    state_t     state;
    logic [7:0] timer;
    logic [7:0] qualify;
    logic [7:0] window_start;
    logic [7:0] window_count;
    logic [1:0] bit_index;
    logic       counting;
    logic       checking;
    logic       rebase;
    logic       loop_enable_reg, preset_reg;
    logic       duty_override, skew_override;
    logic [4:0] duty_reg, skew_reg;

    logic       slow, top_short, bottom_long;

    assign window_count = fb_now - window_start;
    assign slow         = window_count < 8'(COUNT_CYCLES);
    // Each margin is its end band's pull from vdd/2 where vctrl pulls it least
    // (gazquad.bandcurves), so an accepted band reaches the target at every
    // corner, temperature and supply. A count can read one above the
    // frequency, which the top margin gives up.
    assign top_short    = !checking && band == 4'd15 && window_count < 8'(COUNT_CYCLES - TOP_MARGIN);
    assign bottom_long  = checking && window_count >= 8'(COUNT_CYCLES + BOTTOM_MARGIN);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state           <= S_RESET;
            timer           <= '0;
            qualify         <= '0;
            window_start    <= '0;
            bit_index       <= '0;
            counting        <= 1'b0;
            checking        <= 1'b0;
            rebase          <= 1'b0;
            ref_count       <= '0;
            baseline        <= '0;
            anchor          <= '0;
            ratio           <= 2'd2;
            auto_relock     <= 1'b0;
            band            <= 4'd8;
            duty_reg        <= 5'd16;
            skew_reg        <= 5'd16;
            duty_override   <= 1'b0;
            skew_override   <= 1'b0;
            lost_lock       <= 1'b0;
            ref_lost_sticky <= 1'b0;
            cal_fail        <= '0;
            locked_hold     <= 1'b0;
            bias_enable     <= 1'b0;
            loop_enable_reg <= 1'b0;
            preset_reg      <= 1'b1;
            trim_run        <= 1'b0;
            trim_start      <= 1'b0;
            selftest_start  <= 1'b0;
        end else begin
            ref_count      <= ref_count + 8'd1;
            trim_start     <= 1'b0;
            selftest_start <= 1'b0;

            // register writes
            if (write) begin
                case (paddr)
                    ADDR_CONTROL: begin
                        if (pwdata[1:0] != 2'd3)
                            ratio <= pwdata[1:0];
                        auto_relock <= pwdata[2];
                        if (pwdata[3] && state == S_LOCK && !trim_busy)
                            selftest_start <= 1'b1;
                    end
                    ADDR_BAND: begin
                        if (state != S_BAND)
                            band <= pwdata[3:0];
                    end
                    ADDR_DUTY: begin
                        duty_reg      <= pwdata[4:0];
                        duty_override <= 1'b1;
                    end
                    ADDR_SKEW: begin
                        skew_reg      <= pwdata[4:0];
                        skew_override <= 1'b1;
                    end
                    ADDR_STATUS: begin
                        if (pwdata[1]) lost_lock       <= 1'b0;
                        if (pwdata[2]) ref_lost_sticky <= 1'b0;
                    end
                    default: ;
                endcase
            end

            // reference missing: hold vctrl on C1, restart once it returns
            if (missing_sync) begin
                ref_lost_sticky <= 1'b1;
                state           <= S_HOLD;
                locked_hold     <= 1'b0;
                loop_enable_reg <= 1'b0;
                preset_reg      <= 1'b0;
                trim_run        <= 1'b0;
                qualify         <= '0;
            end else if (state == S_HOLD || ratio_change ||
                         (state == S_LOCK && locked_hold && far_moved && auto_relock)) begin
                if (state == S_LOCK && locked_hold && far_moved)
                    lost_lock <= 1'b1;
                state           <= S_PRESET;
                timer           <= '0;
                qualify         <= '0;
                rebase          <= 1'b0;
                baseline        <= difference;
                cal_fail        <= '0;
                locked_hold     <= 1'b0;
                bias_enable     <= 1'b1;
                loop_enable_reg <= 1'b0;
                preset_reg      <= 1'b1;
                trim_run        <= 1'b0;
                duty_override   <= 1'b0;
                skew_override   <= 1'b0;
            end else begin
                timer <= timer + 8'd1;

                case (state)
                    S_RESET: begin
                        state       <= S_PRESET;
                        timer       <= '0;
                        baseline    <= difference;
                        bias_enable <= 1'b1;
                        preset_reg  <= 1'b1;
                    end

                    // PFD and pump off, vctrl and C1 preset
                    S_PRESET: begin
                        if (timer == 8'(PRESET_CYCLES - 1)) begin
                            state     <= S_BAND;
                            timer     <= '0;
                            bit_index <= 2'd3;
                            counting  <= 1'b0;
                            checking  <= 1'b0;
                            band      <= 4'd8;
                        end
                    end

                    // binary search, each step a settle and a 64-cycle count
                    S_BAND: begin
                        if (!counting) begin
                            if (timer == 8'(SETTLE_CYCLES - 1)) begin
                                counting     <= 1'b1;
                                timer        <= '0;
                                window_start <= fb_now;
                            end
                        end else if (timer == 8'(COUNT_CYCLES - 1)) begin
                            counting <= 1'b0;
                            timer    <= '0;

                            if (bit_index != 0 && !checking) begin
                                bit_index <= bit_index - 2'd1;
                                band      <= (slow ? band : band & ~(4'd1 << bit_index)) |
                                             (4'd1 << (bit_index - 2'd1));
                            end else if (!checking && !slow && band == 4'd1) begin
                                // band 0 has not been counted yet
                                band     <= 4'd0;
                                checking <= 1'b1;
                            end else if (top_short || bottom_long) begin
                                state       <= S_FAIL;
                                cal_fail[0] <= 1'b1;
                            end else begin
                                if (!checking && !slow)
                                    band <= band - 4'd1;

                                // release edge, running count cleared
                                state           <= S_ACQUIRE;
                                loop_enable_reg <= 1'b1;
                                preset_reg      <= 1'b0;
                                baseline        <= difference;
                            end
                        end
                    end

                    // acquisition, then the trims
                    S_ACQUIRE: begin
                        if (timer == 8'(ACQUIRE_CYCLES - 1)) begin
                            state         <= S_TRIM;
                            timer         <= '0;
                            trim_run      <= 1'b1;
                            trim_start    <= 1'b1;
                            duty_override <= 1'b0;
                            skew_override <= 1'b0;
                        end
                    end

                    S_TRIM: begin
                        if (trim_done && !trim_start) begin
                            state       <= S_LOCK;
                            cal_fail[1] <= trim_saturated;
                            qualify     <= '0;
                        end
                    end

                    // lock on phase, loss of lock on a count that moves
                    S_LOCK: begin
                        if (!locked_hold) begin
                            if (in_window && quiet_flags) begin
                                if (qualify == 8'(LOCK_CYCLES - 1)) begin
                                    locked_hold <= 1'b1;
                                    anchor      <= running;
                                end else begin
                                    qualify <= qualify + 8'd1;
                                end
                            end else begin
                                qualify <= '0;
                                if (rebase)
                                    baseline <= difference;
                            end
                        end else if (far_moved) begin
                            // Cycles lost in a slip are gone for good, so the
                            // count is cleared until the lock condition holds.
                            lost_lock   <= 1'b1;
                            locked_hold <= 1'b0;
                            qualify     <= '0;
                            rebase      <= 1'b1;
                            baseline    <= difference;
                        end
                    end

                    default: ;
                endcase

            end
        end
    end

    // ------------------------------------------------------------------------
    // Loop release
    // ------------------------------------------------------------------------
    // Enable and preset change on the falling edge of ref, half a period from
    // the rising edges. The PFD then moves fb to the nearest reference edge,
    // at most half a cycle, and the running count settles where the release
    // edge cleared it.
    logic loop_enable_fall, preset_fall;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            loop_enable_fall <= 1'b0;
            preset_fall      <= 1'b1;
        end else begin
            loop_enable_fall <= loop_enable_reg;
            preset_fall      <= preset_reg;
        end
    end

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------
    // The watchdog acts on the pins straight from the fb domain, because the
    // ref domain stops with the reference.
    assign loop_enable = loop_enable_fall && !pause && !missing;
    assign preset      = preset_fall;
    assign locked      = locked_hold && !missing;
    assign ref_lost    = ref_lost_sticky || missing;
    assign duty        = duty_override ? duty_reg : trim_duty;
    assign skew        = skew_override ? skew_reg : trim_skew;

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------
    always_comb begin
        case (paddr)
            ADDR_CONTROL:  prdata = {5'd0, auto_relock, ratio};
            ADDR_BAND:     prdata = {4'd0, band};
            ADDR_DUTY:     prdata = {3'd0, duty};
            ADDR_SKEW:     prdata = {3'd0, skew};
            ADDR_STATUS:   prdata = {3'd0, cal_fail, ref_lost, lost_lock, locked};
            ADDR_LARGEST:  prdata = {1'b0, largest_magnitude};
            ADDR_SELFTEST: prdata = {3'd0, largest_index, trim_busy, selftest_saturated, selftest_valid};
            ADDR_STATE:    prdata = {5'd0, state};
            ADDR_I_Q:      prdata = error_i_q;
            ADDR_Q_IB:     prdata = error_q_ib;
            ADDR_IB_QB:    prdata = error_ib_qb;
            ADDR_QB_I:     prdata = error_qb_i;
            default:       prdata = 8'd0;
        endcase
    end

endmodule
