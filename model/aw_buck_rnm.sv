// -----------------------------------------------------------------------------------------
// aw_buck_rnm.sv: real-number model of the whole converter
// -----------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module aw_buck_rnm;

    // ---- parameters, each a plusarg +name=value; a missing one stops the run ----------
    function automatic real arg(input string name);
        real v;
        if (!$value$plusargs({name, "=%f"}, v)) begin
            $display("aw_buck_rnm: plusarg +%s=... is missing", name);
            $fatal(1);
        end
        return v;
    endfunction

    // run
    real dt, t_end, t_run;                 // step, end, RUN rising (s)
    int  running;                          // 1: start at the operating point, sequencer bypassed
    string out_file;
    // supplies and bench
    real v_cell, v_ddd, r_cell, c_in, r_cin, vref;
    // load: resistor (wake) or current with one step (running)
    real r_load, i_load1, i_load2, t_step;
    // filter
    real l_f, r_l, c_o, r_esr;
    // power stage (aw_dt, aw_drv)
    real r_p, r_n, v_d, d_noff, d_pon, d_poff, dead_b, q_g, e_edge;
    // ramp and comparator (aw_ramp, aw_pwm)
    real valley, slope, t_blank, t_cmp, c_vc;
    // error amplifier (aw_ea in aw_core)
    real gm, n_ut, i_s, r_o, vc_ro, v_os, v_clamp, r_pre, i_t;
    // type III network (aw_comp)
    real r1, rb, r2, r3, c1, c2, c3;
    // soft-start (aw_ss)
    real i_ss, c_ss, ss_trip;
    // loop preset (aw_pre): SS tracker, duty servo, ready
    real i_trk, ss_top, ss_floor, fb_min, k_pre, tau_a, tau_b, tau_c, rc_pre, v_ready;
    // controller quiescent currents
    real iq_vin, iq_vddd;

    initial begin
        dt      = arg("dt_ns") * 1e-9;
        t_end   = arg("t_end_us") * 1e-6;
        t_run   = arg("run_us") * 1e-6;
        running = int'(arg("running"));
        if (!$value$plusargs("out=%s", out_file)) begin
            $display("aw_buck_rnm: plusarg +out=FILE is missing");
            $fatal(1);
        end
        v_cell  = arg("vin");     v_ddd   = arg("vddd");
        r_cell  = arg("r_cell");  c_in    = arg("c_in");    r_cin   = arg("r_cin");
        vref    = arg("vref");
        r_load  = arg("r_load");  i_load1 = arg("i_load1"); i_load2 = arg("i_load2");
        t_step  = arg("t_step_us") * 1e-6;
        l_f     = arg("l");       r_l     = arg("r_l");     c_o     = arg("c_out");
        r_esr   = arg("r_esr");
        r_p     = arg("r_p");     r_n     = arg("r_n");     v_d     = arg("v_d");
        d_noff  = arg("d_noff_ns") * 1e-9;  d_pon  = arg("d_pon_ns") * 1e-9;
        d_poff  = arg("d_poff_ns") * 1e-9;  dead_b = arg("dead_b_ns") * 1e-9;
        q_g     = arg("q_g");     e_edge  = arg("e_edge");
        valley  = arg("valley");  slope   = arg("slope_v_us") * 1e6;
        t_blank = arg("t_blank_ns") * 1e-9; t_cmp  = arg("t_cmp_ns") * 1e-9;
        c_vc    = arg("c_vc");
        gm      = arg("gm");      n_ut    = arg("n_ut");    i_s     = arg("i_s");
        r_o     = arg("r_o");     vc_ro   = arg("vc_ro");   v_os    = arg("v_os");
        v_clamp = arg("v_clamp"); r_pre   = arg("r_pre");
        r1      = arg("r1");      rb      = arg("rb");      r2      = arg("r2");
        r3      = arg("r3");      c1      = arg("c1");      c2      = arg("c2");
        c3      = arg("c3");
        i_ss    = arg("i_ss");    c_ss    = arg("c_ss");    ss_trip = arg("ss_trip");
        i_trk   = arg("i_trk");   ss_top  = arg("ss_top");  ss_floor = arg("ss_floor");
        k_pre   = arg("k_pre");
        tau_a   = arg("tau_a_us") * 1e-6;   tau_b  = arg("tau_b_us") * 1e-6;
        tau_c   = arg("tau_c_us") * 1e-6;
        rc_pre  = arg("rc_pre_us") * 1e-6;  v_ready = arg("v_ready");
        iq_vin  = arg("iq_vin");  iq_vddd = arg("iq_vddd");
        i_t     = 2.0 * n_ut * gm;         // tail current of the weak-inversion pair
        // FB at which the tracker balances SS at ss_floor, I_ss included
        fb_min  = vref + v_os - n_ut * $ln((1.0 + $exp(-(ss_floor - vref) / n_ut))
                                           * (i_trk + i_ss) / (i_trk - i_ss));
    end

    // ---- the sequencer (rtl/aw_seq.sv), its clock and RUN ---------------------------------
    logic clk = 1'b0, run = 1'b0, ss_done = 1'b0;
    logic bias_en_q, sw_en_q, clk_vin_q, pg;
    logic bgood = 1'b0;                    // BGOOD: bias good and aw_pre's ready
    logic ready = 1'b0;                    // aw_pre's ready flag
    always #500 clk = ~clk;                // 1 MHz, first rising edge at 0.5 us
    initial begin
        #1;
        if (running) run = 1'b1;
        else begin
            #(t_run * 1e9 - 1.0);
            run = 1'b1;
        end
    end
    aw_seq seq (.clk(clk), .run(run), .ss_done(ss_done), .bias_ok(bgood),
                .bias_en(bias_en_q), .sw_en(sw_en_q), .clk_vin(clk_vin_q), .pg(pg));
    // running: the sequencer's running state, as benches/running.spice drives aw_analog
    wire ben     = running ? 1'b1 : (bias_en_q === 1'b1);
    wire swen    = running ? 1'b1 : (sw_en_q === 1'b1);
    wire clk_vin = running ? clk  : (clk_vin_q === 1'b1);
    real t_clk;                            // time of the last CLKH rising edge
    int  n_clk = 0;
    always @(posedge clk_vin) begin
        t_clk = $realtime * 1e-9;
        n_clk = n_clk + 1;
    end

    // ---- state --------------------------------------------------------------------------
    real t;                                // time at the end of the step (s)
    real i_l, v_co, v_out, v_cin, v_pin;   // inductor, output cap, VOUT, input cap, VIN pin
    real fb, n1, n3, vc;                   // network nodes and EA output
    real ss;                               // soft-start voltage
    logic mp, mn;                          // switch states
    logic pre;                             // PRE: BEN and not SWEN
    real xa, xb, xc, v_ci, vp;             // duty servo: P's two poles, op-amp lag, integrator, VP
    logic blank, pwm, preq;                // BLANK, comparator output, high-side request
    real t_be;                             // end of this BLANK
    int  n_clk_seen;
    logic dcm;                             // inductor current held at zero, both switches off
    real e_vin, e_vddd, e_out;             // energy from VIN and VDDD, into the load (J)
    // pending switch events (absolute times; a negative time is none)
    real ev_mp_on, ev_mp_off, ev_mn_on, ev_mn_off, ev_pwm;
    logic ev_pwm_v;

    // ---- comparator, BLANK and high-side request -----------------------------------------
    function automatic real ramp_at(input real tt);
        if (blank || tt < t_be) return valley;
        return valley + slope * (tt - t_be);
    endfunction

    // ---- error amplifier: PMOS pair in weak inversion, VREF and SS in parallel -----------
    //   I_pair = I_t (x_fb - x_p) / (x_fb + x_p),  x = exp(-V / nUt),  x_p = x_vref + x_ss
    //   into VC: I_pair clipped at +-I_s (the folded cascode's limits), less (VC - vc_ro) / r_o
    real ea_i, ea_gfb;                     // output current into VC and d/dFB
    task automatic ea_eval(input real v_fb, input real v_ss);
        real x_fb, x_p, ip;
        x_fb = $exp(-(v_fb - vref - v_os) / n_ut);
        x_p  = 1.0 + $exp(-(v_ss - vref) / n_ut);
        ip   = i_t * (x_fb - x_p) / (x_fb + x_p);
        ea_gfb = -2.0 * i_t * x_fb * x_p / ((x_fb + x_p) * (x_fb + x_p) * n_ut);
        if (ip > i_s)       begin ea_i =  i_s; ea_gfb = 0.0; end
        else if (ip < -i_s) begin ea_i = -i_s; ea_gfb = 0.0; end
        else                      ea_i = ip;
    endtask

    // ---- SS tracker: aw_ea's pair at i_trk, its FB side mirrored off SS ------------------
    //   into SS: I_trk (x_p - x_fb) / (x_fb + x_p), zero where ea_eval balances
    //   Below fb_min the FB side's PMOS has no headroom over the mirror's diode and SS rests
    //   at ss_floor, so FB counts as fb_min there.
    function automatic real tracker_i(input real v_fb, input real v_ss);
        real x_fb, x_p;
        x_fb = $exp(-((v_fb > fb_min ? v_fb : fb_min) - vref - v_os) / n_ut);
        x_p  = 1.0 + $exp(-(v_ss - vref) / n_ut);
        return i_trk * (x_p - x_fb) / (x_fb + x_p);
    endfunction

    // ---- network solve: backward Euler, nodes FB, n1, n3, VC (4 x 4, partial pivoting) ---
    real a[4][5];
    task automatic solve4(output real x0, output real x1, output real x2, output real x3);
        int i, j, k, p;
        real m, tmp;
        real x[4];
        for (k = 0; k < 4; k++) begin
            p = k;
            for (i = k + 1; i < 4; i++) if ((a[i][k] < 0 ? -a[i][k] : a[i][k]) >
                                            (a[p][k] < 0 ? -a[p][k] : a[p][k])) p = i;
            for (j = 0; j < 5; j++) begin tmp = a[k][j]; a[k][j] = a[p][j]; a[p][j] = tmp; end
            for (i = k + 1; i < 4; i++) begin
                m = a[i][k] / a[k][k];
                for (j = k; j < 5; j++) a[i][j] = a[i][j] - m * a[k][j];
            end
        end
        for (i = 3; i >= 0; i--) begin
            tmp = a[i][4];
            for (j = i + 1; j < 4; j++) tmp = tmp - a[i][j] * x[j];
            x[i] = tmp / a[i][i];
        end
        x0 = x[0]; x1 = x[1]; x2 = x[2]; x3 = x[3];
    endtask

    // ---- switch node: SW for the switch states and the inductor current ------------------
    function automatic real v_sw(input logic p_on, input logic n_on, input real il);
        if (p_on) return v_pin - il * r_p;
        if (n_on) return -il * r_n;
        if (dcm)  return v_out;                      // current at zero: SW rests at VOUT
        if (il > 0.0) return -v_d;                   // MN's body diode
        return v_pin + v_d;                          // MP's body diode
    endfunction

    // ---- one fixed step ------------------------------------------------------------------
    integer fd;
    int n_step, n_steps, n_out;
    real t0, t_a, t_b, i_pin_q, v_switch, t_on_us, t_cross, i_fixed;
    real v_c1_last, v_c2_last, v_c3_last, vc_last, g_fixed, i_load;
    real fb_n, n1_n, n3_n, vc_n;

    initial begin
        #0.5;                              // steps sit between the clock's edges
        fd = $fopen(out_file, "w");
        $fdisplay(fd, "time v_out i_l vc fb ss ssdone pg ben swen mp mn vp bgood e_vin e_vddd e_out e_store");
        // initial state: shutdown from 0 V, or the operating point
        v_cin = v_cell; v_pin = v_cell;
        e_vin = 0.0; e_vddd = 0.0; e_out = 0.0;
        mp = 1'b0; mn = 1'b0; dcm = 1'b1;
        blank = 1'b1; pwm = 1'b0; preq = 1'b0; t_be = 0.0; n_clk_seen = 0;
        ev_mp_on = -1; ev_mp_off = -1; ev_mn_on = -1; ev_mn_off = -1; ev_pwm = -1;
        pre = 1'b0; xa = 0.0; xb = 0.0; xc = 0.0; v_ci = 0.0; vp = 0.0;
        if (running) begin
            v_out = 3.0 * vref; v_co = v_out; i_l = i_load1; dcm = 1'b0;
            fb = vref + v_os; n1 = fb; n3 = fb; ss = vref + 0.4;
            // VC for the duty that holds VOUT: volt-seconds over the switches, the
            // inductor's resistance and the dead times; on-time from the request's delays
            t_on_us = (v_out + i_l * (r_l + 0.5 * (r_p + r_n))) / v_cell
                 + (d_pon - d_noff + dead_b) * 1e6 * v_d / v_cell;
            vc = valley + slope * (t_on_us * 1e-6 - t_cmp - d_poff + d_pon);
        end else begin
            v_out = 0.0; v_co = 0.0; i_l = 0.0;
            fb = 0.0; n1 = 0.0; n3 = 0.0; vc = 0.0; ss = 0.0;
        end
        n_steps = int'(t_end / dt);
        n_out   = int'(10e-9 / dt);        // a line every 10 ns
        if (n_out < 1) n_out = 1;
        for (n_step = 0; n_step < n_steps; n_step++) begin
            t0 = $realtime * 1e-9;
            t  = t0 + dt;
            i_load = (t0 >= t_step) ? i_load2 : i_load1;

            // soft-start: discharged while BEN is low, set by the tracker during PRE (aw_ss's
            // I_ss still flows), else I_ss into C_ss
            pre = ben && !swen;
            if (!ben) ss = 0.0;
            else if (pre) begin
                ss = ss + (i_ss + tracker_i(fb, ss)) / c_ss * dt;
                if (ss < 0.0)    ss = 0.0;
                if (ss > ss_top) ss = ss_top;
            end else if (ss < v_pin) ss = ss + i_ss / c_ss * dt;
            ss_done = ben && swen && (ss >= ss_trip);

            // CLKH rising: BLANK starts, the ramp resets to VALLEY, the request falls
            if (n_clk != n_clk_seen) begin
                n_clk_seen = n_clk;
                blank = 1'b1;
                t_be  = t_clk + t_blank;
                if (preq) begin
                    preq = 1'b0;
                    ev_mp_off = t_clk + d_poff;
                    ev_mn_on  = t_clk + d_poff + dead_b;
                end
            end
            // comparator: VC against the ramp, both edges t_cmp late
            if (!ben) pwm = 1'b0;
            else if (ev_pwm < 0.0) begin
                if (!blank && t > t_be && pwm && ramp_at(t) >= vc) begin
                    t_cross = t_be + (vc - valley) / slope;
                    if (t_cross < t0) t_cross = t0;
                    ev_pwm = t_cross + t_cmp; ev_pwm_v = 1'b0;
                end else if (!pwm && ramp_at(t) < vc) begin
                    ev_pwm = t + t_cmp; ev_pwm_v = 1'b1;
                end
            end
            if (ev_pwm >= 0.0 && ev_pwm <= t) begin
                pwm = ev_pwm_v;
                if (!pwm && preq) begin
                    preq = 1'b0;
                    ev_mp_off = ev_pwm + d_poff;
                    ev_mn_on  = ev_pwm + d_poff + dead_b;
                end
                ev_pwm = -1.0;
            end
            // BLANK ends: the high side is requested if the comparator is high
            if (blank && t_be <= t) begin
                blank = 1'b0;
                if (pwm && swen) begin
                    preq = 1'b1;
                    ev_mn_off = t_be + d_noff;
                    ev_mp_on  = t_be + d_pon;
                end
            end else if (!blank && pwm && !preq && swen && ev_mp_on < 0.0 && ev_mp_off < 0.0) begin
                preq = 1'b1;               // the comparator rose again after BLANK
                ev_mn_off = t + d_noff;
                ev_mp_on  = t + d_pon;
            end
            if (!swen || !ben) begin       // SWEN low: both switches off
                preq = 1'b0;
                ev_mp_on = -1; ev_mn_on = -1; ev_mn_off = -1;
                if (mp) ev_mp_off = t0;
                mn = 1'b0;
            end

            // power stage over the step, split at the switch events
            t_a = t0; i_pin_q = 0.0; v_switch = 0.0;
            while (t_a < t) begin
                t_b = t;
                if (ev_mn_off >= 0.0 && ev_mn_off < t_b) t_b = (ev_mn_off > t_a) ? ev_mn_off : t_a;
                if (ev_mp_on  >= 0.0 && ev_mp_on  < t_b) t_b = (ev_mp_on  > t_a) ? ev_mp_on  : t_a;
                if (ev_mp_off >= 0.0 && ev_mp_off < t_b) t_b = (ev_mp_off > t_a) ? ev_mp_off : t_a;
                if (ev_mn_on  >= 0.0 && ev_mn_on  < t_b) t_b = (ev_mn_on  > t_a) ? ev_mn_on  : t_a;
                v_switch = v_sw(mp, mn, i_l);
                i_l = i_l + (v_switch - i_l * r_l - v_out) / l_f * (t_b - t_a);
                if (!mp && !mn) begin      // both off: the diode stops at zero current
                    if (dcm || (v_switch < 0.0 && i_l < 0.0)
                            || (v_switch > v_pin && i_l > 0.0)) begin
                        i_l = 0.0; dcm = 1'b1;
                    end
                end else dcm = 1'b0;
                if (mp || (!mn && !dcm && i_l < 0.0)) i_pin_q = i_pin_q + i_l * (t_b - t_a);
                t_a = t_b;
                // events at t_a
                if (ev_mn_off >= 0.0 && ev_mn_off <= t_a) begin
                    mn = 1'b0; ev_mn_off = -1.0;
                end
                if (ev_mp_on >= 0.0 && ev_mp_on <= t_a) begin
                    mp = 1'b1; ev_mp_on = -1.0; dcm = 1'b0;
                    e_vin = e_vin + v_pin * q_g + e_edge;   // gate charge and edges, a cycle
                end
                if (ev_mp_off >= 0.0 && ev_mp_off <= t_a) begin
                    mp = 1'b0; ev_mp_off = -1.0;
                end
                if (ev_mn_on >= 0.0 && ev_mn_on <= t_a) begin
                    mn = 1'b1; dcm = 1'b0; ev_mn_on = -1.0;
                end
            end

            // VIN pin: the cell through r_cell, the input capacitor with r_cin
            i_pin_q = i_pin_q / dt + (ben ? iq_vin : 0.0);
            v_pin = (v_cell / r_cell + v_cin / r_cin - i_pin_q) / (1.0 / r_cell + 1.0 / r_cin);
            v_cin = v_cin + (v_pin - v_cin) / r_cin / c_in * dt;
            e_vin  = e_vin + v_pin * i_pin_q * dt;
            e_vddd = e_vddd + v_ddd * iq_vddd * dt;

            // output capacitor with its ESR, the load a resistor or a current
            v_c3_last = n3 - v_out;        // C3's voltage at the start of the step
            if (r_load > 0.0) begin
                v_co  = v_co + (i_l - v_out / r_load) / c_o * dt;
                v_out = (v_co + r_esr * i_l) / (1.0 + r_esr / r_load);
                e_out = e_out + v_out * v_out / r_load * dt;
            end else begin
                v_co  = v_co + (i_l - i_load) / c_o * dt;
                v_out = v_co + r_esr * (i_l - i_load);
                e_out = e_out + v_out * i_load * dt;
            end

            // duty servo: P = PWM and not BLANK, k_pre P through two poles and the op-amp's
            // lag, integrated against FB; VP = FB less the integrator's capacitor, which
            // starts empty with PRE
            xa = xa + ((pre && pwm && !blank ? k_pre * v_pin : 0.0) - xa) / tau_a * dt;
            xb = xb + (xa - xb) / tau_b * dt;
            xc = xc + (xb - xc) / tau_c * dt;
            if (pre) begin
                v_ci = v_ci + (xc - fb) / rc_pre * dt;
                if (fb - v_ci < 0.0)   v_ci = fb;
                if (fb - v_ci > v_pin) v_ci = fb - v_pin;
                vp = fb - v_ci;
            end else begin
                v_ci = 0.0; vp = 0.0;
            end
            // BGOOD: aw_bias's bias good, taken as BEN (it settles within a period), and ready:
            // a flag set once xc reaches FB - v_ready during PRE, cleared with BEN (the fit
            // reads v_ready on xc, the chain's end)
            if (!ben) ready = 1'b0;
            else if (pre && xc >= fb - v_ready) ready = 1'b1;
            bgood = ben && (ready || swen);

            // network and EA, backward Euler at t; the EA linearised at the last solution
            v_c1_last = n1 - vc; v_c2_last = fb - vc; vc_last = vc;
            if (ben) ea_eval(fb, ss); else begin ea_i = 0.0; ea_gfb = 0.0; end
            // VC to fixed levels (g, and g V): the off clamp, or the preset to VP and the AW
            // clamp. Both act during PRE: with VP under the clamp (a start from 0 V) they share VC.
            g_fixed = 0.0;
            i_fixed = 0.0;
            if (!ben) g_fixed = 1e-3;
            else begin
                if (!swen) begin g_fixed = 1.0 / r_pre; i_fixed = vp / r_pre; end
                if (vc < v_clamp) begin
                    g_fixed = g_fixed + 1e-3; i_fixed = i_fixed + 1e-3 * v_clamp;
                end else if (vc > v_pin) begin
                    g_fixed = g_fixed + 1e-3; i_fixed = i_fixed + 1e-3 * v_pin;
                end
            end
            // FB:  G1 (FB - VOUT) + Gb FB + G3 (FB - n3) + G2 (FB - n1)
            //      + c2 ((FB - VC) - v_c2_last) = 0
            a[0][0] = 1/r1 + 1/rb + 1/r3 + 1/r2 + c2/dt; a[0][1] = -1/r2; a[0][2] = -1/r3;
            a[0][3] = -c2/dt; a[0][4] = v_out/r1 + c2/dt*v_c2_last;
            // n1:  G2 (n1 - FB) + c1 ((n1 - VC) - v_c1_last) = 0; held at FB during PRE
            a[1][0] = -1/r2; a[1][1] = 1/r2 + c1/dt; a[1][2] = 0; a[1][3] = -c1/dt;
            a[1][4] = c1/dt*v_c1_last;
            if (pre) begin
                a[1][0] = -1; a[1][1] = 1; a[1][3] = 0; a[1][4] = 0;
            end
            // n3:  G3 (n3 - FB) + c3 ((n3 - VOUT) - v_c3_last) = 0
            a[2][0] = -1/r3; a[2][1] = 0; a[2][2] = 1/r3 + c3/dt; a[2][3] = 0;
            a[2][4] = c3/dt*(v_out + v_c3_last);
            // VC:  c1 ((VC - n1) + v_c1_last) + c2 ((VC - FB) + v_c2_last) + c_vc (VC - vc_last)
            //      + VC/r_o + g_fixed VC - i_fixed = ea_i + ea_gfb (FB - fb)
            a[3][0] = -c2/dt - (ben ? ea_gfb : 0.0); a[3][1] = -c1/dt; a[3][2] = 0;
            a[3][3] = c1/dt + c2/dt + c_vc/dt + (ben ? 1/r_o : 0.0) + g_fixed;
            a[3][4] = -c1/dt*v_c1_last - c2/dt*v_c2_last + c_vc/dt*vc_last + i_fixed
                      + ea_i - ea_gfb*fb + (ben ? vc_ro/r_o : 0.0);
            solve4(fb_n, n1_n, n3_n, vc_n);
            fb = fb_n; n1 = n1_n; n3 = n3_n; vc = vc_n;

            if (n_step % n_out == 0 || n_step == n_steps - 1)
                $fdisplay(fd, "%.9e %.6e %.6e %.6e %.6e %.6e %0d %0d %0d %0d %0d %0d %.6e %0d %.9e %.9e %.9e %.9e",
                          t, v_out, i_l, vc, fb, ss, ss_done, pg === 1'b1, ben, swen, mp, mn, vp, bgood,
                          e_vin, e_vddd, e_out, 0.5 * c_o * v_co * v_co + 0.5 * l_f * i_l * i_l);
            #(dt * 1e9);
        end
        $fclose(fd);
        $finish;
    end
endmodule
