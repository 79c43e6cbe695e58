// Real-number model of the transconductor and the rotating capacitor bank. Each LO
// cycle the transconductor's charge lands on hist (Ch and the integrating Cr) while
// lo is high and on vcm while it is low, and the tap capacitance and the output
// resistance take a little of hist's charge back, which sets h. Dumps and resets
// settle the Cr onto Cb and onto vcm through their switches. The vcm reference is its
// follower, a series R and L, across the decoupling C. Voltages are deviations from
// the nominal vcm in volts, and times are in seconds.

`timescale 1ns/1fs

module mixer_model #(
    parameter real gm    = 8e-3,     // S, output current per available input volt
    parameter real ro    = 25e3,     // ohm, transconductor output with Rf, seen through Cc
    parameter real ron   = 500.0,    // ohm, one dump or reset switch at vcm
    parameter real c_tap = 120e-15,  // F, swapped between hist and vcm every cycle
    parameter real c_h   = 14e-12,   // F, everything on hist but the rotating Cr
    parameter real c_r   = 2e-12,    // F, one rotating capacitor with its node
    parameter real c_b   = 8e-12,    // F, everything on out
    parameter real r_vcm = 30.0,     // ohm, vcm follower
    parameter real l_vcm = 20e-9,    // H, vcm follower, in series with r_vcm
    parameter real c_vcm = 30e-12    // F, vcm decoupling
) (
    input  real        rf,           // available voltage of the source
    input  logic       lo,
    input  logic [3:0] int_a,
    input  logic [3:0] int_b,
    input  logic       dump_a,
    input  logic       dump_b,
    input  logic       rst_a,
    input  logic       rst_b,
    output real        out
);

    real v_hist;
    real v_cr [0:7];
    real v_vcm, i_vcm, v_seen;
    logic [7:0] joined;

    real q_high, q_low;
    real rf_held, t_held, t_rise, t_vcm;
    logic lo_held;
    real t_dump [0:1];
    real t_reset [0:1];
    real v_reset_start [0:7];
    real v_seen_start [0:1];

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    // h that the equations give for one LO period t
    function automatic real leakage_factor(input real t);
        return 1.0 - (c_tap + t / (4.0 * ro)) / (c_h + c_r);
    endfunction

    initial begin
        v_hist = 0.0;
        v_vcm = 0.0;
        i_vcm = 0.0;
        v_seen = 0.0;
        for (int k = 0; k < 8; k++) begin
            v_cr[k] = 0.0;
            v_reset_start[k] = 0.0;
        end
        joined = 8'b0;
        q_high = 0.0;
        q_low = 0.0;
        rf_held = 0.0;
        t_held = 0.0;
        t_rise = 0.0;
        t_vcm = 0.0;
        lo_held = 1'b0;
        out = 0.0;
    end

    // Transconductor charge since the last event, split by lo
    task automatic accumulate();
        real now, charge;
        now = now_s();
        charge = gm * rf_held * (now - t_held);
        if (lo_held) q_high += charge;
        else q_low += charge;
        t_held = now;
    endtask

    // vcm: the follower, r_vcm in series with l_vcm, across c_vcm, fed evenly with the parked
    // charge since the last update. The step is exact. About the steady state, (v_vcm, i_vcm)
    // moves by exp(A t) = exp(sigma t) (cosh(mu t) I + sinh(mu t) / mu (A - sigma I)), where
    // A = [0, -1/c_vcm; 1/l_vcm, -r_vcm/l_vcm], sigma = -r_vcm / (2 l_vcm) and
    // mu^2 = sigma^2 - 1 / (l_vcm c_vcm); cos and sin take over when the network rings.
    // v_seen is vcm as a Cr sees it through its reset switch, a lag of ron Cr.
    task automatic advance_vcm();
        real span, feed, sigma, mu2, rate, damped_cos, damped_sin, v_start, i_start, dv, di, mean, lag;
        span = now_s() - t_vcm;
        if (span > 0.0) begin
            feed = q_low / span;
            sigma = -r_vcm / (2.0 * l_vcm);
            mu2 = sigma * sigma - 1.0 / (l_vcm * c_vcm);
            if (mu2 > 0.0) begin
                rate = $sqrt(mu2);
                damped_cos = 0.5 * ($exp((sigma + rate) * span) + $exp((sigma - rate) * span));
                damped_sin = rate * span < 1e-6 ? $exp(sigma * span) * span
                           : 0.5 * ($exp((sigma + rate) * span) - $exp((sigma - rate) * span)) / rate;
            end else begin
                rate = $sqrt(-mu2);
                damped_cos = $exp(sigma * span) * $cos(rate * span);
                damped_sin = $exp(sigma * span) * (rate * span < 1e-6 ? span : $sin(rate * span) / rate);
            end
            v_start = v_vcm;
            i_start = i_vcm;
            dv = v_vcm - feed * r_vcm;
            di = i_vcm - feed;
            v_vcm = feed * r_vcm + damped_cos * dv + damped_sin * (-sigma * dv - di / c_vcm);
            i_vcm = feed + damped_cos * di + damped_sin * (dv / l_vcm + sigma * di);

            // mean of v_vcm over the span, from the charge through the branch
            mean = (l_vcm * (i_vcm - i_start) + r_vcm * (q_low - c_vcm * (v_vcm - v_start))) / span;
            lag = $exp(-span / (ron * c_r));
            v_seen = v_seen * lag + mean * (1.0 - lag);
        end else begin
            v_vcm += q_low / c_vcm;
        end
        q_low = 0.0;
        t_vcm = now_s();
    endtask

    function automatic real hist_capacitance();
        real c;
        c = c_h + c_tap;
        for (int k = 0; k < 8; k++) if (joined[k]) c += c_r;
        return c;
    endfunction

    // lo rises: the latches close, the new Cr joins hist, the tap comes back from vcm
    task automatic lo_rise();
        logic [7:0] lines;
        real charge, capacitance;
        advance_vcm();
        lines = {int_b, int_a};
        charge = c_h * v_hist + c_tap * v_vcm;
        capacitance = c_h + c_tap;
        for (int k = 0; k < 8; k++)
            if (lines[k]) begin
                charge += c_r * (joined[k] ? v_hist : v_cr[k]);
                capacitance += c_r;
            end
        joined = lines;
        v_hist = charge / capacitance;
        for (int k = 0; k < 8; k++) if (joined[k]) v_cr[k] = v_hist;
        t_rise = now_s();
    endtask

    // lo falls: the half cycle's charge lands, less what ro takes back through Cc
    // Cc holds the tap's mean, (v_hist + v_vcm) / 2, so ro sees half the step.
    task automatic lo_fall();
        real leak;
        leak = 0.5 * (v_hist - v_vcm) * (now_s() - t_rise) / ro;
        v_hist = v_hist + (q_high - leak) / hist_capacitance();
        q_high = 0.0;
        for (int k = 0; k < 8; k++) if (joined[k]) v_cr[k] = v_hist;
        advance_vcm();
        v_vcm += c_tap * (v_hist - v_vcm) / c_vcm;
    endtask

    always @(rf or lo) begin
        accumulate();
        rf_held = rf;
        if (lo !== lo_held) begin
            lo_held = lo;
            if (lo === 1'b1) lo_rise();
            else lo_fall();
        end
    end

    // Dump: four Cr onto out through their switches, for the time the line was high
    // The common mode of the four settles against out with ron Cr Cb / (4 Cr + Cb);
    // their spread settles with ron Cr.
    task automatic dump(input int bank, input real t);
        real mean, total, step, common, spread;
        mean = 0.0;
        for (int k = 0; k < 4; k++) mean += 0.25 * v_cr[4 * bank + k];
        total = (4.0 * c_r * mean + c_b * out) / (4.0 * c_r + c_b);
        step = (mean - out) * $exp(-t / (ron * c_r * c_b / (4.0 * c_r + c_b)));
        spread = $exp(-t / (ron * c_r));
        common = total + c_b / (4.0 * c_r + c_b) * step;
        out = total - 4.0 * c_r / (4.0 * c_r + c_b) * step;
        for (int k = 0; k < 4; k++)
            v_cr[4 * bank + k] = common + (v_cr[4 * bank + k] - mean) * spread;
    endtask

    // Reset: vcm takes the four Cr's charge, and each Cr ends where its lag of vcm is,
    // plus what is left of its own start
    task automatic reset_start(input int bank);
        real returned;
        accumulate();
        advance_vcm();
        returned = 0.0;
        for (int k = 4 * bank; k < 4 * bank + 4; k++) begin
            v_reset_start[k] = v_cr[k];
            returned += c_r * (v_cr[k] - v_vcm);
        end
        v_vcm += returned / c_vcm;
        v_seen_start[bank] = v_seen;
        t_reset[bank] = now_s();
    endtask

    task automatic reset_end(input int bank);
        real left;
        accumulate();
        advance_vcm();
        left = $exp(-(now_s() - t_reset[bank]) / (ron * c_r));
        for (int k = 4 * bank; k < 4 * bank + 4; k++)
            v_cr[k] = v_seen + (v_reset_start[k] - v_seen_start[bank]) * left;
    endtask

    always @(posedge dump_a) t_dump[0] = now_s();
    always @(posedge dump_b) t_dump[1] = now_s();
    always @(negedge dump_a) dump(0, now_s() - t_dump[0]);
    always @(negedge dump_b) dump(1, now_s() - t_dump[1]);
    always @(posedge rst_a) reset_start(0);
    always @(posedge rst_b) reset_start(1);
    always @(negedge rst_a) reset_end(0);
    always @(negedge rst_b) reset_end(1);

endmodule
