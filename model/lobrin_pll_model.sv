// Real-number model of the Lobrin analog top, one module a block, fitted at each corner.
`timescale 1ps/1fs

// REFERENCE BUFFER AND PFD
module lobrin_pfd_model #(
    parameter real ref_delay_s = 8.837e-11,   // ref to the PFD input through the reference buffer
    parameter real reset_s = 3.87277e-10
) (
    input  wire  ref_in,
    input  wire  fb,
    input  wire  pd,
    output logic up = 1'b0,
    output logic dn = 1'b0,
    output real  phase_err_s                // fb edge less reference edge at the PFD, positive when the reference leads
);
    logic ref_pfd = 1'b0;
    real  ref_edge_s = 0.0;
    real  fb_edge_s = 0.0;
    wire  both = up & dn;

    initial phase_err_s = 0.0;

    always @(ref_in) ref_pfd <= #(ref_delay_s * 1e12) ref_in;

    always @(posedge ref_pfd)
        if (pd === 1'b0) begin
            ref_edge_s = $realtime * 1e-12;
            up = 1'b1;
        end

    always @(posedge fb)
        if (pd === 1'b0) begin
            fb_edge_s = $realtime * 1e-12;
            dn = 1'b1;
        end

    always @(posedge both) begin
        phase_err_s = fb_edge_s - ref_edge_s;
        #(reset_s * 1e12);
        up = 1'b0;
        dn = 1'b0;
    end

    always @(posedge pd) begin
        up = 1'b0;
        dn = 1'b0;
    end
endmodule


// PUMPS AND PRESET
// Both pump currents are ratios of the ring tail current. Pump 1 sinks from vctrl on up, which
// speeds the ring. Pump 2 sources into the bias replica on up, which the model sees as i_kick.
// Each side of a pump carries its own scale, fitted to the charge of PFD pulses. While up and dn
// are both on, each pump gives the charge of a comparison at zero error, spread over the overlap.
module lobrin_cp_model #(
    parameter real ratio1 = 0.00362426,       // pump 1 at N = 8 in bands 0 to 3
    parameter real ratio1_band = 0.00359425,  // added in bands 4 to 7
    parameter real ratio1_div = 0.00359455,   // added at N = 6 and 7
    parameter real ratio2 = 0.107237,         // pump 2 at N = 8
    parameter real ratio2_div = 0.0123065,    // added at N = 6 and 7
    parameter real slope = -0.404791,         // both ratios scale by 1 + slope x + curve x^2, x = vctrl - v0
    parameter real curve = 1.56071,
    parameter real up_scale1 = 1.0,
    parameter real dn_scale1 = 1.0,
    parameter real zero_c1 = 0.0,             // charge into vctrl at zero error
    parameter real up_scale2 = 1.0,
    parameter real dn_scale2 = 1.0,
    parameter real zero_c2 = 0.0,             // charge into the replica at zero error
    parameter real overlap_s = 3.87277e-10,   // PFD reset pulse
    parameter real v0 = 0.809201,
    parameter real preset_v = 0.809201,
    parameter real preset_tau_s = 2.13575e-07,
    parameter real c1_f = 2.00085e-11
) (
    input  wire       up,
    input  wire       dn,
    input  wire       preset,
    input  wire       pd,
    input  wire [2:0] band,
    input  wire [1:0] div,
    input  real       vctrl,
    input  real       i_tail,
    output real       i_src,                // current into vctrl, less g_src times vctrl
    output real       g_src,
    output real       i_kick
);
    wire run = (preset === 1'b0) && (pd === 1'b0);
    wire hold = (preset === 1'b1) && (pd === 1'b0);
    wire [1:0] steer = {dn === 1'b1, up === 1'b1};

    function automatic real ratio_one(input [2:0] b, input [1:0] d);
        return ratio1 + (b[2] ? ratio1_band : 0.0) + (d[1] ? 0.0 : ratio1_div);
    endfunction

    function automatic real ratio_two(input [1:0] d);
        return ratio2 + (d[1] ? 0.0 : ratio2_div);
    endfunction

    function automatic real shape(input real v);
        return 1.0 + slope * (v - v0) + curve * (v - v0) * (v - v0);
    endfunction

    // current into the output, with up_gain and dn_gain signed by the pump's direction
    function automatic real drive(input [1:0] s, input real current, input real up_gain, input real dn_gain,
                                  input real zero_c);
        case (s)
            2'b01: return up_gain * current;
            2'b10: return dn_gain * current;
            2'b11: return zero_c / overlap_s;
            default: return 0.0;
        endcase
    endfunction

    assign g_src = hold ? c1_f / preset_tau_s : 0.0;
    assign i_src = hold ? c1_f / preset_tau_s * preset_v
                 : (run ? drive(steer, ratio_one(band, div) * shape(vctrl) * i_tail, -up_scale1, dn_scale1, zero_c1)
                        : 0.0);
    assign i_kick = run ? drive(steer, ratio_two(div) * shape(vctrl) * i_tail, up_scale2, -dn_scale2, zero_c2) : 0.0;
endmodule


// LOOP FILTER
// C1 integrates the pump current. Between input changes the state is solved exactly and the output
// is refreshed every step while it moves. vdrive is the mean over the coming step, which the ring
// integrates. vctrl stops at ground and at vdd, where the pumps run out of headroom; without the
// clamp the square-law tail current grows below ground and pump 1 runs vctrl away to infinity.
module lobrin_lf_model #(
    parameter real c1_f = 2.00085e-11,
    parameter real v_start = 1.8,             // C1 to vdd is empty at power-up
    parameter real vdd = 1.8,
    parameter real step_s = 50e-12
) (
    input  real i_src,
    input  real g_src,
    output real vctrl,
    output real vdrive
);
    real v = v_start;
    real last_s = 0.0;
    real i_now = 0.0;
    real g_now = 0.0;
    real tick_s;
    logic moving = 1'b0;

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real rail(input real x);
        return x < 0.0 ? 0.0 : (x > vdd ? vdd : x);
    endfunction

    function automatic real after(input real from_v, input real dt);
        if (g_now > 0.0) begin
            real target;
            target = i_now / g_now;
            return rail(target + (from_v - target) * $exp(-dt * g_now / c1_f));
        end
        return rail(from_v + i_now / c1_f * dt);
    endfunction

    function automatic real mean_over(input real from_v, input real dt);
        if (g_now > 0.0) begin
            real target, tau;
            target = i_now / g_now;
            tau = c1_f / g_now;
            return target + (from_v - target) * tau / dt * (1.0 - $exp(-dt / tau));
        end
        return from_v + i_now / c1_f * dt / 2.0;
    endfunction

    initial begin
        vctrl = v_start;
        vdrive = v_start;
    end

    always begin
        if (moving) begin
            fork
                #(tick_s * 1e12);
                @(i_src or g_src);
            join_any
            disable fork;
        end else
            @(i_src or g_src);

        v = after(v, $realtime * 1e-12 - last_s);
        last_s = $realtime * 1e-12;
        i_now = i_src;
        g_now = g_src;
        tick_s = (g_now > 0.0) ? ((c1_f / g_now / 100.0 > step_s) ? c1_f / g_now / 100.0 : step_s) : step_s;
        moving = (g_now > 0.0) ? (magnitude(rail(i_now / g_now) - v) > 1e-6)
                               : ((i_now < 0.0 && v > 0.0) || (i_now > 0.0 && v < vdd));
        vctrl = v;
        vdrive = moving ? rail(mean_over(v, tick_s)) : v;
        if (g_now > 0.0 && !moving) vdrive = rail(i_now / g_now);

        assert (v > -0.05 && v < vdd + 0.05)
        else $error("lobrin_pll_model: vctrl %0.4f V outside the rails", v);
    end
endmodule


// BIAS
// The replica bias sets the ring tail current from vctrl. Pump 2's charge reaches the ring through
// the bias amplifier as a kick, a first-order response of kick_r_ohm times i_kick.
module lobrin_bias_model #(
    parameter real vdd = 1.8,
    parameter real tail_k = 0.00198305,       // ring tail current is tail_k (vdd - vctrl - tail_vt)^2
    parameter real tail_vt = 0.318053,
    parameter real kick_r_ohm = 2541.21,
    parameter real kick_tau_s = 1.1916e-09,
    parameter real step_s = 50e-12
) (
    input  real vctrl,
    input  real vdrive,
    input  real i_kick,
    input  wire pd,
    output real i_tail,
    output real v_ring                      // vctrl as the ring sees it, less the kick
);
    real kick = 0.0;
    real kick_mean = 0.0;
    real last_s = 0.0;
    real drive = 0.0;
    logic moving = 1'b0;

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real tail(input real v);
        real over;
        over = vdd - v - tail_vt;
        return over > 0.0 ? tail_k * over * over : 0.0;
    endfunction

    assign i_tail = (pd === 1'b0) ? tail(vctrl) : 0.0;
    assign v_ring = vdrive - kick_mean;

    always begin
        if (moving) begin
            fork
                #(step_s * 1e12);
                @(i_kick);
            join_any
            disable fork;
        end else
            @(i_kick);

        kick = drive + (kick - drive) * $exp(-($realtime * 1e-12 - last_s) / kick_tau_s);
        last_s = $realtime * 1e-12;
        drive = kick_r_ohm * i_kick;
        moving = magnitude(kick - drive) > 1e-5;
        kick_mean = moving ? drive + (kick - drive) * kick_tau_s / step_s * (1.0 - $exp(-step_s / kick_tau_s))
                           : drive;
    end
endmodule


// MONITOR
module lobrin_vmon_model #(
    parameter real window_low_v = 0.454353,
    parameter real window_high_v = 1.5,
    parameter real low_share = 0.0867338,
    parameter real high_share = 0.61268
) (
    input  real  vctrl,
    input  wire  pd,
    output logic vlow,
    output logic vhigh
);
    localparam real LOW_V = window_low_v + low_share * (window_high_v - window_low_v);
    localparam real HIGH_V = window_low_v + high_share * (window_high_v - window_low_v);

    assign vlow = (pd === 1'b0) && (vctrl < LOW_V);
    assign vhigh = (pd === 1'b0) && (vctrl > HIGH_V);
endmodule


// RING
// The ring's phase counts cycles, with A's falling crossing on whole numbers. Frequency falls with
// vctrl, as a quadratic about ring_v0 in each band, held flat outside the swept range.
module lobrin_ring_model #(
    parameter real v0 = 0.809201,
    parameter real v_min = 0.454353,
    parameter real v_max = 1.145,
    parameter real f_0 = 5.09838e+08, parameter real f_1 = 5.70442e+08, parameter real f_2 = 6.38017e+08, parameter real f_3 = 7.43034e+08,
    parameter real f_4 = 8.79626e+08, parameter real f_5 = 1.05889e+09, parameter real f_6 = 1.32153e+09, parameter real f_7 = 1.65617e+09,
    parameter real k_0 = -1.0656e+09, parameter real k_1 = -1.13958e+09, parameter real k_2 = -1.31913e+09, parameter real k_3 = -1.46673e+09,
    parameter real k_4 = -1.75985e+09, parameter real k_5 = -2.04173e+09, parameter real k_6 = -2.41476e+09, parameter real k_7 = -2.75211e+09,
    parameter real q_0 = 3.61912e+07, parameter real q_1 = 2.33549e+08, parameter real q_2 = 2.90018e+08, parameter real q_3 = 4.11129e+08,
    parameter real q_4 = 3.34991e+08, parameter real q_5 = 3.90416e+08, parameter real q_6 = 1.34511e+08, parameter real q_7 = -2.60832e+08
) (
    input  real       v_ring,
    input  real       scale,
    input  wire [2:0] band,
    input  wire       pd,
    output logic      a = 1'b0,             // A = o1p - o1n above zero
    output real       freq_hz
);
    real phase = 0.0;
    real last_s = 0.0;
    real next_edge = 0.5;
    real wait_s;
    event wake;

    function automatic real band_hz(input [2:0] b, input real v);
        real x;
        x = ((v < v_min) ? v_min : ((v > v_max) ? v_max : v)) - v0;
        case (b)
            3'd0: return f_0 + k_0 * x + q_0 * x * x;
            3'd1: return f_1 + k_1 * x + q_1 * x * x;
            3'd2: return f_2 + k_2 * x + q_2 * x * x;
            3'd3: return f_3 + k_3 * x + q_3 * x * x;
            3'd4: return f_4 + k_4 * x + q_4 * x * x;
            3'd5: return f_5 + k_5 * x + q_5 * x * x;
            3'd6: return f_6 + k_6 * x + q_6 * x * x;
            3'd7: return f_7 + k_7 * x + q_7 * x * x;
            default: return 0.0;
        endcase
    endfunction

    function automatic real phase_now();
        return phase + freq_hz * ($realtime * 1e-12 - last_s);
    endfunction

    task automatic advance();
        phase = phase_now();
        last_s = $realtime * 1e-12;
    endtask

    // INJECTION
    // A positive push moves every later crossing later.
    task automatic push(input real cycles);
        advance();
        phase = phase - cycles;
        -> wake;
    endtask

    initial freq_hz = 0.0;

    always @(v_ring or scale or band or pd) -> wake;

    always begin
        if (pd !== 1'b0) begin
            a = 1'b0;
            freq_hz = 0.0;
            wait (pd === 1'b0);
            phase = 0.0;
            next_edge = 0.5;
            last_s = $realtime * 1e-12;
        end

        advance();
        freq_hz = ((^band) !== 1'bx) ? scale * band_hz(band, v_ring) : 0.0;
        // The ring stops after the error, since a frequency that is not a number would stay in the
        // phase and the edge wait below would then spin at one time.
        assert (freq_hz > 0.0)
        else begin
            $error("lobrin_pll_model: ring frequency %g Hz at band %b, vctrl %0.4f V", freq_hz, band, v_ring);
            freq_hz = 0.0;
        end

        // An edge less than the 1 fs time step away is taken now, since the wait would round to zero.
        wait_s = (freq_hz > 0.0) ? (next_edge - phase) / freq_hz : 1.0;
        if (wait_s >= 1e-15) begin
            if (freq_hz > 0.0) begin
                fork
                    #(wait_s * 1e12);
                    @(wake);
                join_any
                disable fork;
            end else
                @(wake);
            advance();
            wait_s = (freq_hz > 0.0) ? (next_edge - phase) / freq_hz : 1.0;
        end

        if (wait_s < 1e-15 && pd === 1'b0) begin
            a = ~a;
            next_edge = next_edge + 0.5;
        end
    end
endmodule


// INJECTION PAIR
// Push against the pulse position, both in cycles. The position is the pulse centre less the window
// centre, a quarter period after A's falling crossing.
module lobrin_inj_model #(
    parameter real c0 = -0.00191038,
    parameter real s1 = 0.113749,
    parameter real c1 = 0.0983118,
    parameter real s2 = -0.0166796,
    parameter real c2 = -0.0136241,
    parameter real s3 = 0.00499996,
    parameter real c3 = 0.0140602
) ();
    localparam real TWO_PI = 6.283185307179586;

    function automatic real push(input real x);
        return c0 + s1 * $sin(TWO_PI * x) + c1 * $cos(TWO_PI * x)
                  + s2 * $sin(2.0 * TWO_PI * x) + c2 * $cos(2.0 * TWO_PI * x)
                  + s3 * $sin(3.0 * TWO_PI * x) + c3 * $cos(3.0 * TWO_PI * x);
    endfunction
endmodule


// DELAY LINE
// The line has its own reference current, so the delay does not follow vctrl.
module lobrin_dly_model #(
    parameter real fixed_s = 1.2071e-09,
    parameter real step_s = 8.23152e-12
) (
    input  wire       ref_in,
    input  wire [7:0] dly,
    input  wire       pd,
    input  real       scale,
    output logic      edge_out = 1'b0       // toggles once a reference edge, at the delayed edge
);
    real delay_s;

    always @(posedge ref_in)
        if (pd === 1'b0) begin
            delay_s = scale * (fixed_s + step_s * dly);
            edge_out <= #(delay_s * 1e12) ~edge_out;
        end
endmodule


// PULSE GENERATOR
// The pulse lasts a share of the ring period. centre toggles at the pulse centre.
module lobrin_pgen_model #(
    parameter real share = 0.419712
) (
    input  wire  edge_in,
    input  real  freq_hz,
    input  wire  pd,
    output logic pulse = 1'b0,
    output logic centre = 1'b0
);
    real width_s;

    always @(edge_in)
        if (pd === 1'b0 && freq_hz > 0.0) begin
            width_s = share / freq_hz;
            pulse <= 1'b1;
            pulse <= #(width_s * 1e12) 1'b0;
            centre <= #(width_s * 0.5e12) ~centre;
        end
endmodule


// DIVIDER
// fb rises a fixed path after the A fall that completes N cycles. div 3 divides by 8, as div1 alone
// selects 8 in the circuit.
module lobrin_div_model #(
    parameter real path_cycles = -0.129606,
    parameter real path_s = 4.79623e-10
) (
    input  wire       a,
    input  wire [1:0] div,
    input  real       freq_hz,
    input  wire       pd,
    output logic      fb = 1'b0
);
    integer count = 0;
    integer ratio;
    real delay_s;

    always @(posedge pd) begin
        count = 0;
        fb = 1'b0;
    end

    always @(negedge a)
        if (pd === 1'b0 && freq_hz > 0.0) begin
            ratio = (div === 2'd0) ? 6 : ((div === 2'd1) ? 7 : 8);
            count = count + 1;
            delay_s = path_cycles / freq_hz + path_s;
            if (count >= ratio) begin
                count = 0;
                fork
                    begin
                        #(delay_s * 1e12);
                        if (pd === 1'b0) fb = 1'b1;
                    end
                join_none
            end else if (count == ratio / 2) begin
                fork
                    begin
                        #(delay_s * 1e12);
                        fb = 1'b0;
                    end
                join_none
            end
        end
endmodule


// OUTPUT BUFFER
// clk_out rises a fixed path after each A fall.
module lobrin_d2c_model #(
    parameter real path_cycles = 0.703906,
    parameter real path_s = 2.48584e-10
) (
    input  wire  a,
    input  real  freq_hz,
    input  wire  pd,
    output logic clk_out = 1'b0
);
    real delay_s;

    always @(a)
        if (pd === 1'b0 && freq_hz > 0.0) begin
            delay_s = path_cycles / freq_hz + path_s;
            clk_out <= #(delay_s * 1e12) ~a;
        end else
            clk_out <= 1'b0;
endmodule


// DETECTOR
// det is 1 when the pulse centre comes before the detector's zero, read at every pulse centre.
// Places in the ring period are counted in cycles after A's falling crossing.
module lobrin_det_model #(
    parameter real zero_cycles = 0.14873      // pulse centre where det changes
) ();
    function automatic real wrap(input real x);
        return x - $floor(x + 0.5);
    endfunction

    // place of the ring phase less a given place, within half a period
    function automatic real relative(input real phase, input real place_cycles);
        return wrap(phase - $floor(phase) - place_cycles);
    endfunction

    function automatic logic early(input real phase, input real offset_s, input real freq_hz);
        return wrap(relative(phase, zero_cycles) + offset_s * freq_hz) < 0.0;
    endfunction
endmodule


// TOP
module lobrin_pll_model #(
    parameter real vdd = 1.8,
    parameter real step_s = 50e-12,           // refresh of vctrl and the kick while they move

    parameter real ref_pfd_delay_s = 8.837e-11,
    parameter real pfd_reset_s = 3.87277e-10,

    parameter real cp1_ratio = 0.00362426,
    parameter real cp1_ratio_band = 0.00359425,
    parameter real cp1_ratio_div = 0.00359455,
    parameter real cp2_ratio = 0.107237,
    parameter real cp2_ratio_div = 0.0123065,
    parameter real cp_slope = -0.404791,
    parameter real cp_curve = 1.56071,
    parameter real cp1_up_scale = 1.0,
    parameter real cp1_dn_scale = 1.0,
    parameter real cp1_zero_c = 0.0,
    parameter real cp2_up_scale = 1.0,
    parameter real cp2_dn_scale = 1.0,
    parameter real cp2_zero_c = 0.0,
    parameter real preset_v = 0.809201,
    parameter real preset_tau_s = 2.13575e-07,

    parameter real c1_f = 2.00085e-11,

    parameter real tail_k = 0.00198305,
    parameter real tail_vt = 0.318053,
    parameter real kick_r_ohm = 2541.21,
    parameter real kick_tau_s = 1.1916e-09,

    parameter real window_low_v = 0.454353,
    parameter real window_high_v = 1.5,
    parameter real vmon_low_share = 0.0867338,
    parameter real vmon_high_share = 0.61268,

    parameter real ring_v0 = 0.809201,
    parameter real ring_v_min = 0.454353,
    parameter real ring_v_max = 1.145,
    parameter real ring_f_0 = 5.09838e+08, parameter real ring_f_1 = 5.70442e+08,
    parameter real ring_f_2 = 6.38017e+08, parameter real ring_f_3 = 7.43034e+08,
    parameter real ring_f_4 = 8.79626e+08, parameter real ring_f_5 = 1.05889e+09,
    parameter real ring_f_6 = 1.32153e+09, parameter real ring_f_7 = 1.65617e+09,
    parameter real ring_k_0 = -1.0656e+09, parameter real ring_k_1 = -1.13958e+09,
    parameter real ring_k_2 = -1.31913e+09, parameter real ring_k_3 = -1.46673e+09,
    parameter real ring_k_4 = -1.75985e+09, parameter real ring_k_5 = -2.04173e+09,
    parameter real ring_k_6 = -2.41476e+09, parameter real ring_k_7 = -2.75211e+09,
    parameter real ring_q_0 = 3.61912e+07, parameter real ring_q_1 = 2.33549e+08,
    parameter real ring_q_2 = 2.90018e+08, parameter real ring_q_3 = 4.11129e+08,
    parameter real ring_q_4 = 3.34991e+08, parameter real ring_q_5 = 3.90416e+08,
    parameter real ring_q_6 = 1.34511e+08, parameter real ring_q_7 = -2.60832e+08,

    parameter real clk_path_cycles = 0.703906,
    parameter real clk_path_s = 2.48584e-10,
    parameter real fb_path_cycles = -0.129606,
    parameter real fb_path_s = 4.79623e-10,

    parameter real inj_c0 = -0.00191038,
    parameter real inj_s1 = 0.113749,
    parameter real inj_c1 = 0.0983118,
    parameter real inj_s2 = -0.0166796,
    parameter real inj_c2 = -0.0136241,
    parameter real inj_s3 = 0.00499996,
    parameter real inj_c3 = 0.0140602,
    parameter real push_zero_cycles = 0.135642,  // pulse centre after A's falling crossing where the push is zero

    parameter real dly_fixed_s = 1.2071e-09,
    parameter real dly_step_s = 8.23152e-12,
    parameter real pulse_share = 0.419712,

    parameter real det_zero_cycles = 0.14873  // pulse centre after A's falling crossing where det changes
) (
    input  wire       ref_in,
    output logic      clk_out,
    output logic      fb,
    output logic      det,
    output logic      vlow, vhigh,
    input  wire [2:0] band,
    input  wire [7:0] dly,
    input  wire       inj_en,
    input  wire [1:0] div,
    input  wire       preset,
    input  wire       pd
);
    localparam real WINDOW_CENTRE = 0.25;   // cycles after A's falling crossing

    // KNOBS
    real delay_scale = 1.0;
    real ring_scale = 1.0;
    real det_offset_s = 0.0;

    // OBSERVATION
    real vctrl;
    real freq_hz;
    real phase_err_s;                       // fb edge less reference edge at the PFD, positive when the reference leads
    real pulse_centre_err_s = 0.0;          // pulse centre less window centre, within half a ring period
    real pulse_push_err_s = 0.0;            // pulse centre less the push zero, within half a ring period

    // INTERNAL
    logic up, dn, a, pulse, centre, dly_edge;
    real i_src, g_src, i_kick, i_tail, vdrive, v_ring, phase, position, push;

    initial det = 1'b0;

    lobrin_pfd_model #(.ref_delay_s(ref_pfd_delay_s), .reset_s(pfd_reset_s)) pfd (
        .ref_in(ref_in), .fb(fb), .pd(pd), .up(up), .dn(dn), .phase_err_s(phase_err_s));

    lobrin_cp_model #(.ratio1(cp1_ratio), .ratio1_band(cp1_ratio_band), .ratio1_div(cp1_ratio_div),
                      .ratio2(cp2_ratio), .ratio2_div(cp2_ratio_div), .slope(cp_slope), .curve(cp_curve),
                      .up_scale1(cp1_up_scale), .dn_scale1(cp1_dn_scale), .zero_c1(cp1_zero_c),
                      .up_scale2(cp2_up_scale), .dn_scale2(cp2_dn_scale), .zero_c2(cp2_zero_c),
                      .overlap_s(pfd_reset_s), .v0(ring_v0), .preset_v(preset_v),
                      .preset_tau_s(preset_tau_s), .c1_f(c1_f)) cp (
        .up(up), .dn(dn), .preset(preset), .pd(pd), .band(band), .div(div), .vctrl(vctrl), .i_tail(i_tail),
        .i_src(i_src), .g_src(g_src), .i_kick(i_kick));

    lobrin_lf_model #(.c1_f(c1_f), .v_start(vdd), .vdd(vdd), .step_s(step_s)) lf (
        .i_src(i_src), .g_src(g_src), .vctrl(vctrl), .vdrive(vdrive));

    lobrin_bias_model #(.vdd(vdd), .tail_k(tail_k), .tail_vt(tail_vt), .kick_r_ohm(kick_r_ohm),
                        .kick_tau_s(kick_tau_s), .step_s(step_s)) bias (
        .vctrl(vctrl), .vdrive(vdrive), .i_kick(i_kick), .pd(pd), .i_tail(i_tail), .v_ring(v_ring));

    lobrin_vmon_model #(.window_low_v(window_low_v), .window_high_v(window_high_v),
                        .low_share(vmon_low_share), .high_share(vmon_high_share)) vmon (
        .vctrl(vctrl), .pd(pd), .vlow(vlow), .vhigh(vhigh));

    lobrin_ring_model #(.v0(ring_v0), .v_min(ring_v_min), .v_max(ring_v_max),
                        .f_0(ring_f_0), .f_1(ring_f_1), .f_2(ring_f_2), .f_3(ring_f_3),
                        .f_4(ring_f_4), .f_5(ring_f_5), .f_6(ring_f_6), .f_7(ring_f_7),
                        .k_0(ring_k_0), .k_1(ring_k_1), .k_2(ring_k_2), .k_3(ring_k_3),
                        .k_4(ring_k_4), .k_5(ring_k_5), .k_6(ring_k_6), .k_7(ring_k_7),
                        .q_0(ring_q_0), .q_1(ring_q_1), .q_2(ring_q_2), .q_3(ring_q_3),
                        .q_4(ring_q_4), .q_5(ring_q_5), .q_6(ring_q_6), .q_7(ring_q_7)) ring (
        .v_ring(v_ring), .scale(ring_scale), .band(band), .pd(pd), .a(a), .freq_hz(freq_hz));

    lobrin_inj_model #(.c0(inj_c0), .s1(inj_s1), .c1(inj_c1), .s2(inj_s2), .c2(inj_c2),
                       .s3(inj_s3), .c3(inj_c3)) inj ();

    lobrin_dly_model #(.fixed_s(dly_fixed_s), .step_s(dly_step_s)) delay_line (
        .ref_in(ref_in), .dly(dly), .pd(pd), .scale(delay_scale), .edge_out(dly_edge));

    lobrin_pgen_model #(.share(pulse_share)) pgen (
        .edge_in(dly_edge), .freq_hz(freq_hz), .pd(pd), .pulse(pulse), .centre(centre));

    lobrin_div_model #(.path_cycles(fb_path_cycles), .path_s(fb_path_s)) divider (
        .a(a), .div(div), .freq_hz(freq_hz), .pd(pd), .fb(fb));

    lobrin_d2c_model #(.path_cycles(clk_path_cycles), .path_s(clk_path_s)) d2c (
        .a(a), .freq_hz(freq_hz), .pd(pd), .clk_out(clk_out));

    lobrin_det_model #(.zero_cycles(det_zero_cycles)) detector ();

    // PULSE CENTRE
    // The push curve is fitted against the pulse centre less the window centre.
    always @(centre)
        if (pd === 1'b0 && freq_hz > 0.0) begin
            phase = ring.phase_now();
            position = detector.relative(phase, WINDOW_CENTRE);
            pulse_centre_err_s = position / freq_hz;
            pulse_push_err_s = detector.relative(phase, push_zero_cycles) / freq_hz;
            det = detector.early(phase, det_offset_s, freq_hz);
            if (inj_en === 1'b1) begin
                push = inj.push(position);
                ring.push(push);
            end
        end

    always @(posedge pd) det = 1'b0;

    // INPUT CHECKS
    always @(posedge ref_in)
        if (pd === 1'b0) begin
            // Icarus 13 can take the branch of an if or assert on $isunknown that returned 0, so the
            // reduction xor stands in for it
            if ((^{band, dly, div, inj_en, preset}) === 1'bx)
                $error("lobrin_pll_model: unknown control input, band %b dly %b div %b inj_en %b preset %b",
                       band, dly, div, inj_en, preset);
        end

    always @(pd)
        if ($realtime > 0.0 && pd !== 1'b0 && pd !== 1'b1) $error("lobrin_pll_model: pd is unknown");
endmodule
