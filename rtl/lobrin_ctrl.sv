// Control logic of the Lobrin PLL, clocked at ref/2.
`timescale 1ps/1fs

module lobrin_ctrl_sync #(parameter int WIDTH = 1) (
    input  wire              clk, rst_n,
    input  wire [WIDTH-1:0]  d,
    output logic [WIDTH-1:0] q);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
endmodule

module lobrin_ctrl (
    input  wire       ref_clk, rst_n, fb_clk, det, vlow, vhigh,
    output logic [2:0] band, output logic [7:0] dly,
    output logic       inj_en, preset, pd,
    output logic [1:0] div,
    output logic       ctl_clk, locked,
    input  wire [2:0] reg_sel, input wire reg_wr, input wire [7:0] reg_wdata,
    output logic [7:0] reg_rdata);

    // TIMING, IN CTL_CLK CYCLES OF 16 NS
    localparam int POWER_DOWN_CYCLES = 32;   // 0.5 us
    localparam int PRESET_CYCLES     = 128;  // 2 us, the preset settles within 1 % in 1.31 us at the slowest corner
    localparam int GUARD_CYCLES      = 4;    // band change to window start, covers the counter's synchroniser
    localparam int SETTLE_CYCLES     = 188;  // 3 us
    localparam int RESETTLE_CYCLES   = 94;   // 1.5 us after a band step
    localparam int WINDOW_CYCLES     = 64;
    localparam int VOTE_WAIT         = 3;    // code change to its detector sample through the synchroniser
    localparam int CAL_SAMPLES       = 15;
    localparam int TRACK_SAMPLES     = 64;

    // LIMITS
    localparam logic [9:0] EXPECTED     = 10'd128;
    localparam logic [7:0] CODE_LOW     = 8'd8;
    localparam logic [7:0] CODE_HIGH    = 8'd247;
    localparam int         MAX_STEPS    = 2;
    localparam int         LOCK_WINDOWS = 4;
    localparam int         MAX_WINDOWS  = 8;
    localparam int         STOP_CYCLES  = 4;    // fb cycles without a reference beat
    localparam int         RETURN_BEATS = 16;

    // SEQUENCER STATES
    localparam logic [3:0] POWER_DOWN  = 4'd0;
    localparam logic [3:0] PRESET_WAIT = 4'd1;
    localparam logic [3:0] BAND_SEARCH = 4'd2;
    localparam logic [3:0] LOOP_SETTLE = 4'd3;
    localparam logic [3:0] CAL_SCAN    = 4'd4;
    localparam logic [3:0] CAL_PICK    = 4'd5;
    localparam logic [3:0] CAL_BISECT  = 4'd6;
    localparam logic [3:0] LOCK_DETECT = 4'd7;
    localparam logic [3:0] LOCKED      = 4'd8;
    localparam logic [3:0] HOLD        = 4'd9;
    localparam logic [3:0] REF_WAIT    = 4'd10;

    // REFERENCE DOMAIN
    logic [1:0] ref_reset;
    logic       ref_rst_n;
    logic [1:0] ref_beat;
    logic [7:0] code_out;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset <= '0;
        else        ref_reset <= {ref_reset[0], 1'b1};
    assign ref_rst_n = ref_reset[1];

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) ctl_clk <= 1'b0;
        else            ctl_clk <= ~ctl_clk;

    // A lone toggle flop would alias to a constant when fb runs at exactly ref/2, which the slowest band
    // reaches at N = 8, so the monitor watches a two-bit Gray count of ref edges instead.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) ref_beat <= '0;
        else            ref_beat <= {ref_beat[0], ~ref_beat[1]};

    // The pulse ends by about 3 ns after the rising edge of ref and the delay ramp recharges while ref is
    // low, so the code flops load on the falling edge, inside that slot.
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) dly <= 8'd128;
        else            dly <= code_out;

    // FEEDBACK DOMAIN
    logic [1:0] fb_reset;
    logic       fb_rst_n;
    logic [9:0] fb_binary, fb_gray, fb_next;
    logic [1:0] beat_sync, beat_last;
    logic [2:0] idle;
    logic [4:0] returns;
    logic       ref_stop;
    logic       beat_seen;

    // fb is still while pd holds the ring off, so this reset follows ref_rst_n, which ref clocks in.
    always_ff @(posedge fb_clk or negedge ref_rst_n)
        if (!ref_rst_n) fb_reset <= '0;
        else            fb_reset <= {fb_reset[0], 1'b1};
    assign fb_rst_n = fb_reset[1];

    assign fb_next = fb_binary + 10'd1;

    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end

    // reference monitor
    lobrin_ctrl_sync #(2) beat_synchroniser (.clk(fb_clk), .rst_n(fb_rst_n), .d(ref_beat), .q(beat_sync));

    assign beat_seen = beat_sync != beat_last;

    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            beat_last <= '0;
            idle      <= '0;
            returns   <= '0;
            ref_stop  <= 1'b0;
        end else begin
            beat_last <= beat_sync;
            if (beat_seen)                idle <= '0;
            else if (idle != STOP_CYCLES) idle <= idle + 3'd1;

            if (!beat_seen && idle == STOP_CYCLES - 1) begin
                ref_stop <= 1'b1;
                returns  <= '0;
            end else if (ref_stop && beat_seen) begin
                if (returns == RETURN_BEATS - 1) ref_stop <= 1'b0;
                returns <= returns + 5'd1;
            end
        end

    // CONTROL DOMAIN
    logic [1:0] ctl_reset;
    logic       ctl_rst_n;
    logic [1:0] ref_hold;
    logic [9:0] fb_gray_sync;
    logic       det_sync, vlow_sync, vhigh_sync;

    always_ff @(posedge ctl_clk or negedge ref_rst_n)
        if (!ref_rst_n) ctl_reset <= '0;
        else            ctl_reset <= {ctl_reset[0], 1'b1};
    assign ctl_rst_n = ctl_reset[1];

    // ctl_clk stops with ref, so the stop is latched asynchronously and the sequencer sees it on the
    // first edge after ref returns. There is no reset here, because ref_stop is low in reset and the
    // two edges that release ctl_rst_n also clear this pair.
    always_ff @(posedge ctl_clk or posedge ref_stop)
        if (ref_stop) ref_hold <= 2'b11;
        else          ref_hold <= {ref_hold[0], 1'b0};

    lobrin_ctrl_sync #(10) count_synchroniser (.clk(ctl_clk), .rst_n(ctl_rst_n), .d(fb_gray), .q(fb_gray_sync));
    lobrin_ctrl_sync #(3)  input_synchroniser (.clk(ctl_clk), .rst_n(ctl_rst_n), .d({det, vlow, vhigh}),
                                               .q({det_sync, vlow_sync, vhigh_sync}));

    function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
        logic [9:0] binary;
        binary[9] = gray[9];
        for (int i = 8; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    function automatic logic [7:0] scan_code(input logic [3:0] index);
        return index == 4'd8 ? 8'd255 : {index[2:0], 5'd0};
    endfunction

    // REGISTERS
    logic [1:0] div_sel;
    logic       band_override, delay_override, injection_off;
    logic [2:0] band_manual;
    logic [7:0] delay_manual;
    logic       restart_write;

    always_ff @(posedge ctl_clk or negedge ctl_rst_n)
        if (!ctl_rst_n) begin
            div_sel        <= 2'd2;
            band_override  <= 1'b0;
            delay_override <= 1'b0;
            injection_off  <= 1'b0;
            band_manual    <= 3'd4;
            delay_manual   <= 8'd128;
        end else if (reg_wr) begin
            case (reg_sel)
                3'd0: {injection_off, delay_override, band_override, div_sel} <= reg_wdata[4:0];
                3'd1: band_manual  <= reg_wdata[2:0];
                3'd2: delay_manual <= reg_wdata;
                default: ;
            endcase
        end

    assign restart_write = reg_wr && reg_sel <= 3'd2;

    // SEQUENCER STATE
    // Kept as encoded, so that the unused codes reach the default branch after synthesis.
    (* fsm_encoding = "none" *) logic [3:0] state;
    logic [7:0] timer;
    logic       pd_q, preset_q, inj_q, locked_q;
    logic [2:0] band_q;
    logic [1:0] bit_index;
    logic       measuring, band_valid;
    logic [1:0] steps;
    logic [7:0] code_q;
    logic [8:0] scan_bits;
    logic [3:0] scan_index, candidate, candidate_from;
    logic [7:0] low_code, high_code;
    logic [2:0] bisect_step;
    logic [6:0] sample, ones;
    logic       tracking;
    logic [9:0] fb_start, count;
    logic [5:0] window_left;
    logic       count_ready, flag_seen, window_flagged;
    logic [2:0] good_windows, windows;
    logic       lost, band_fail, cal_fail, ref_lost;

    // MEASUREMENTS
    logic [9:0] fb_now;
    logic [6:0] ones_next;
    logic       cal_vote_done, cal_vote, track_vote_done, track_up, track_down, track_end;
    logic       count_fast, count_good, count_lost, code_inside;
    logic       step_open;
    logic       candidate_found;
    logic [3:0] candidate_next;
    logic [8:0] mid_sum, next_sum;
    logic [7:0] mid_code, next_low, next_high;
    logic [7:0] count_byte;

    assign fb_now = gray_to_binary(fb_gray_sync);

    assign ones_next       = ones + {6'd0, sample >= VOTE_WAIT && det_sync};
    assign cal_vote_done   = sample == VOTE_WAIT + CAL_SAMPLES - 1;
    assign cal_vote        = ones_next > CAL_SAMPLES / 2;
    assign track_vote_done = sample == VOTE_WAIT + TRACK_SAMPLES - 1;
    assign track_up        = ones_next > TRACK_SAMPLES / 2;
    assign track_down      = ones_next < TRACK_SAMPLES / 2;
    assign track_end       = tracking && track_vote_done
                             && ((track_up && code_q >= CODE_HIGH) || (track_down && code_q <= CODE_LOW));

    assign count_fast  = count > EXPECTED;
    assign code_inside = code_q >= CODE_LOW && code_q <= CODE_HIGH;
    assign count_good  = count >= EXPECTED - 10'd1 && count <= EXPECTED + 10'd1 && !window_flagged
                         && (!tracking || code_inside);
    assign count_lost  = count <= EXPECTED - 10'd3 || count >= EXPECTED + 10'd3;
    assign step_open   = steps != MAX_STEPS && (vlow_sync ? band_q != 3'd7 : band_q != 3'd0);

    // first 1-to-0 change of the scan from candidate_from on
    always_comb begin
        candidate_found = 1'b0;
        candidate_next  = '0;
        for (int i = 7; i >= 0; i--)
            if (i >= candidate_from && scan_bits[i] && !scan_bits[i + 1]) begin
                candidate_found = 1'b1;
                candidate_next  = 4'(i);
            end
    end

    // bisection
    assign mid_sum   = {1'b0, low_code} + {1'b0, high_code};
    assign mid_code  = mid_sum[8:1];
    assign next_low  = cal_vote ? mid_code : low_code;
    assign next_high = cal_vote ? high_code : mid_code;
    assign next_sum  = {1'b0, next_low} + {1'b0, next_high};

    // SEQUENCER
    always_ff @(posedge ctl_clk or negedge ctl_rst_n)
        if (!ctl_rst_n) begin
            state          <= POWER_DOWN;
            timer          <= 8'(POWER_DOWN_CYCLES - 1);
            pd_q           <= 1'b1;
            preset_q       <= 1'b1;
            inj_q          <= 1'b0;
            locked_q       <= 1'b0;
            band_q         <= 3'd4;
            bit_index      <= 2'd2;
            measuring      <= 1'b0;
            band_valid     <= 1'b0;
            steps          <= '0;
            code_q         <= 8'd128;
            scan_bits      <= '0;
            scan_index     <= '0;
            candidate      <= '0;
            candidate_from <= '0;
            low_code       <= '0;
            high_code      <= '0;
            bisect_step    <= '0;
            sample         <= '0;
            ones           <= '0;
            tracking       <= 1'b0;
            fb_start       <= '0;
            count          <= '0;
            window_left    <= 6'(WINDOW_CYCLES - 1);
            count_ready    <= 1'b0;
            flag_seen      <= 1'b0;
            window_flagged <= 1'b0;
            good_windows   <= '0;
            windows        <= '0;
            lost           <= 1'b0;
            band_fail      <= 1'b0;
            cal_fail       <= 1'b0;
            ref_lost       <= 1'b0;
        end else begin
            // counting window, restarted by the sequencer
            count_ready <= 1'b0;
            if (window_left == 0) begin
                count       <= fb_now - fb_start;
                fb_start    <= fb_now;
                count_ready <= 1'b1;
                window_flagged <= flag_seen || vlow_sync || vhigh_sync;
                flag_seen   <= 1'b0;
                window_left <= 6'(WINDOW_CYCLES - 1);
            end else begin
                flag_seen   <= flag_seen || vlow_sync || vhigh_sync;
                window_left <= window_left - 6'd1;
            end

            // sticky status
            if (reg_wr && reg_sel == 3'd3) begin
                if (reg_wdata[1]) lost     <= 1'b0;
                if (reg_wdata[4]) ref_lost <= 1'b0;
            end

            if (ref_hold[1]) begin
                ref_lost <= 1'b1;
                if (state != REF_WAIT) begin
                    state    <= REF_WAIT;
                    preset_q <= 1'b1;
                    inj_q    <= 1'b0;
                    locked_q <= 1'b0;
                    tracking <= 1'b0;
                end
            end else if (restart_write) begin
                start_search();
            end else begin
                case (state)
                    // START-UP
                    POWER_DOWN:
                        if (timer == 0) start_search();
                        else            timer <= timer - 8'd1;

                    PRESET_WAIT: begin
                        band_q    <= band_override ? band_manual : 3'd4;
                        bit_index <= 2'd2;
                        measuring <= 1'b0;
                        if (timer != 0)         timer <= timer - 8'd1;
                        else if (band_override) start_settle();
                        else begin
                            state <= BAND_SEARCH;
                            timer <= 8'(GUARD_CYCLES - 1);
                        end
                    end

                    // BAND SEARCH
                    BAND_SEARCH:
                        if (!measuring) begin
                            if (timer != 0) timer <= timer - 8'd1;
                            else begin
                                measuring   <= 1'b1;
                                fb_start    <= fb_now;
                                window_left <= 6'(WINDOW_CYCLES - 1);
                                count_ready <= 1'b0;
                            end
                        end else if (count_ready) begin
                            if (count_fast) band_q[bit_index] <= 1'b0;
                            if (bit_index == 0) start_settle();
                            else begin
                                band_q[bit_index - 2'd1] <= 1'b1;
                                bit_index <= bit_index - 2'd1;
                                measuring <= 1'b0;
                                timer     <= 8'(GUARD_CYCLES - 1);
                            end
                        end

                    // LOOP SETTLE AND BAND STEPS
                    LOOP_SETTLE:
                        if (timer != 0) timer <= timer - 8'd1;
                        else if (band_override || (!vlow_sync && !vhigh_sync)) start_calibration(1'b0);
                        else step_band();

                    // CALIBRATION
                    CAL_SCAN:
                        if (timer != 0) timer <= timer - 8'd1;
                        else begin
                            sample <= sample + 7'd1;
                            ones   <= ones_next;
                            if (cal_vote_done) begin
                                scan_bits[scan_index] <= cal_vote;
                                sample <= '0;
                                ones   <= '0;
                                if (scan_index == 4'd8) state <= CAL_PICK;
                                else begin
                                    scan_index <= scan_index + 4'd1;
                                    code_q     <= scan_code(scan_index + 4'd1);
                                end
                            end
                        end

                    CAL_PICK:
                        if (candidate_found) begin
                            candidate   <= candidate_next;
                            low_code    <= scan_code(candidate_next);
                            high_code   <= scan_code(candidate_next + 4'd1);
                            code_q      <= 8'(({1'b0, scan_code(candidate_next)}
                                                + {1'b0, scan_code(candidate_next + 4'd1)}) >> 1);
                            bisect_step <= '0;
                            sample      <= '0;
                            ones        <= '0;
                            state       <= CAL_BISECT;
                        end else begin
                            cal_fail <= 1'b1;
                            start_lock_detect(1'b0, 1'b0);
                        end

                    CAL_BISECT: begin
                        sample <= sample + 7'd1;
                        ones   <= ones_next;
                        if (cal_vote_done) begin
                            sample      <= '0;
                            ones        <= '0;
                            low_code    <= next_low;
                            high_code   <= next_high;
                            bisect_step <= bisect_step + 3'd1;
                            code_q      <= next_sum[8:1];
                            if (bisect_step == 3'd4) begin
                                if (next_low >= CODE_LOW && next_high <= CODE_HIGH) begin
                                    code_q <= next_low;
                                    start_lock_detect(1'b1, 1'b1);
                                end else begin
                                    candidate_from <= candidate + 4'd1;
                                    state          <= CAL_PICK;
                                end
                            end
                        end
                    end

                    // TRACKING AND LOCK DETECT
                    LOCK_DETECT, LOCKED:
                        if (count_ready && state == LOCKED && count_lost) begin
                            lost <= 1'b1;
                            start_search();
                        end else if (track_end) begin
                            // a step past the last codes calibrates again rather than wrapping
                            start_calibration(1'b1);
                        end else begin
                            if (tracking) begin
                                sample <= sample + 7'd1;
                                ones   <= ones_next;
                                if (track_vote_done) begin
                                    sample <= '0;
                                    ones   <= '0;
                                    if (track_up)        code_q <= code_q + 8'd1;
                                    else if (track_down) code_q <= code_q - 8'd1;
                                end
                            end

                            if (count_ready) begin
                                if (state == LOCKED) begin
                                    if (!count_good) begin
                                        state        <= LOCK_DETECT;
                                        locked_q     <= 1'b0;
                                        good_windows <= '0;
                                        windows      <= '0;
                                    end
                                end else if (count_good && good_windows == LOCK_WINDOWS - 1) begin
                                    state    <= LOCKED;
                                    locked_q <= 1'b1;
                                end else if (windows == MAX_WINDOWS - 1) begin
                                    // A loop that reaches a monitor flag only after the settle wait
                                    // takes its band step here, since a new search would pick the
                                    // same band at the preset.
                                    if (!band_override && (vlow_sync || vhigh_sync) && step_open) step_band();
                                    else start_search();
                                end else begin
                                    good_windows <= count_good ? good_windows + 3'd1 : 3'd0;
                                    windows      <= windows + 3'd1;
                                end
                            end
                        end

                    HOLD: ;

                    REF_WAIT:
                        if (band_valid) start_settle();
                        else            start_search();

                    default: start_settle();
                endcase
            end
        end

    // STATE ENTRIES
    task automatic start_search();
        state        <= PRESET_WAIT;
        timer        <= 8'(PRESET_CYCLES - 1);
        pd_q         <= 1'b0;
        preset_q     <= 1'b1;
        inj_q        <= 1'b0;
        locked_q     <= 1'b0;
        tracking     <= 1'b0;
        band_valid   <= 1'b0;
        band_fail    <= 1'b0;
    endtask

    task automatic start_settle();
        state      <= LOOP_SETTLE;
        timer      <= 8'(SETTLE_CYCLES - 1);
        pd_q       <= 1'b0;
        preset_q   <= 1'b0;
        inj_q      <= 1'b0;
        locked_q   <= 1'b0;
        tracking   <= 1'b0;
        band_valid <= 1'b1;
        steps      <= '0;
    endtask

    // one band toward the target and settle again, or band_fail after the last step
    task automatic step_band();
        state    <= LOOP_SETTLE;
        inj_q    <= 1'b0;
        locked_q <= 1'b0;
        tracking <= 1'b0;
        if (!step_open) begin
            // park vctrl at the preset, since the loop would only drive it into a rail
            band_fail <= 1'b1;
            preset_q  <= 1'b1;
            state     <= HOLD;
        end else begin
            // vctrl low means the ring runs near the fast end of its band
            band_q <= vlow_sync ? band_q + 3'd1 : band_q - 3'd1;
            steps  <= steps + 2'd1;
            timer  <= 8'(RESETTLE_CYCLES - 1);
        end
    endtask

    // The scan waits a settle time after injection was on, because the push that injection gives
    // up moves the ring's phase by over 100 ps for about 2 us.
    task automatic start_calibration(input logic after_injection);
        locked_q <= 1'b0;
        inj_q    <= 1'b0;
        tracking <= 1'b0;
        if (injection_off || delay_override)
            start_lock_detect(delay_override && !injection_off, 1'b0);
        else begin
            state          <= CAL_SCAN;
            timer          <= after_injection ? 8'(SETTLE_CYCLES - 1) : '0;
            cal_fail       <= 1'b0;
            scan_index     <= '0;
            candidate_from <= '0;
            code_q         <= scan_code(4'd0);
            sample         <= '0;
            ones           <= '0;
        end
    endtask

    task automatic start_lock_detect(input logic inject, input logic track);
        state        <= LOCK_DETECT;
        inj_q        <= inject;
        tracking     <= track;
        locked_q     <= 1'b0;
        good_windows <= '0;
        windows      <= '0;
        sample       <= '0;
        ones         <= '0;
        fb_start     <= fb_now;
        window_left  <= 6'(WINDOW_CYCLES - 1);
        count_ready  <= 1'b0;
        flag_seen    <= 1'b0;
    endtask

    // OUTPUTS
    assign code_out = delay_override ? delay_manual : code_q;
    assign band     = band_q;
    assign div      = div_sel == 2'd3 ? 2'd2 : div_sel;
    assign pd       = pd_q;
    assign preset   = preset_q | ref_stop;
    assign inj_en   = inj_q & ~ref_stop;
    assign locked   = locked_q & ~ref_stop;

    assign count_byte = count > 10'd255 ? 8'd255 : count[7:0];

    always_comb
        case (reg_sel)
            3'd0:    reg_rdata = {3'd0, injection_off, delay_override, band_override, div_sel};
            3'd1:    reg_rdata = {5'd0, band_manual};
            3'd2:    reg_rdata = delay_manual;
            3'd3:    reg_rdata = {2'd0, tracking, ref_lost, cal_fail, band_fail, lost, locked_q};
            3'd4:    reg_rdata = {2'd0, steps, 1'b0, band_q};
            3'd5:    reg_rdata = code_out;
            3'd6:    reg_rdata = {4'd0, state};
            default: reg_rdata = count_byte;
        endcase
endmodule
