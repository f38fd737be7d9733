// ============================================================================
// intapt_analog.sv  real-number model of the converter's power stage
// ============================================================================
`timescale 1ns / 1ps

module intapt_analog (
    input  logic act, boost, pon, non, pken, zcen,
    output logic set, pk, zc,
    output real  v_out, i_l, v_lx, e_in, e_load,   // V, A, V, J since t = 0
    output logic p_on, n_on,                       // switch channel conducting
    output real  e_stored                          // J held in C and L
);

    parameter real FINE_NS   = 0.5;    // step while a switch conducts or I_L is not zero
    parameter real WAKE_NS   = 10.0;   // outputs refreshed this often while active
    parameter real COARSE_NS = 50.0;   // step and refresh when idle

    localparam real NEVER = 1.0e30;    // no event pending, ns
    localparam real TIE   = 1.0e-3;    // events this close to now are due, ns

    // ------------------------------------------------------------------------
    // Parameter file: one "name value" a line, # comments
    // ------------------------------------------------------------------------
    localparam int COUNT = 43;

    string names [COUNT] = '{
        // board
        "inductor_h", "inductor_ohm", "capacitor_f", "capacitor_esr_ohm",
        "lx_bond_ohm", "pgnd_bond_ohm", "vin_bond_ohm", "vin_source_ohm",
        "vin_board_f", "vdd_v",
        // switches
        "ron_p_ohm", "ron_n_ohm", "diode_p_v", "diode_p_ohm", "diode_n_v",
        "diode_n_ohm",
        // driver
        "pon_to_pmos_on_ns", "pon_to_pmos_off_ns", "non_to_nmos_off_ns",
        "deadtime_pn_ns", "deadtime_np_ns", "gate_vin_nj", "gate_vdd_nj",
        // comparators
        "pk_threshold_ma", "pk_delay_ns_060", "pk_delay_ns_150",
        "zc_offset_ma", "zc_delay_ns",
        "fb_offset_mv", "fb_offset_boost_mv", "fb_rise_idle_us", "fb_rise_boost_us",
        "fb_fall_us",
        // quiescent currents by phase
        "iq_off_vin_ua", "iq_off_vdd_ua", "iq_idle_vin_ua", "iq_idle_vdd_ua",
        "iq_boost_vin_ua", "iq_boost_vdd_ua", "iq_on_vin_ua", "iq_on_vdd_ua",
        "iq_offphase_vin_ua", "iq_offphase_vdd_ua"
    };
    real values [COUNT];
    bit  given  [COUNT];

    function int index_of(input string name);
        for (int k = 0; k < COUNT; k++)
            if (names[k] == name)
                return k;
        return -1;
    endfunction

    function real value_of(input string name);
        int k;
        k = index_of(name);
        if (k < 0)
            $fatal(1, "intapt_analog: no parameter named %s in the model", name);
        return values[k];
    endfunction

    task read_parameters();
        string path, line, name, extra;
        real   value;
        int    fd, count, number, k;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "intapt_analog: no parameter file (+params=FILE)");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "intapt_analog: cannot open parameter file %s", path);

        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            for (k = 0; k < line.len(); k++)
                if (line[k] == "#") begin
                    line = line.substr(0, k - 1);
                    break;
                end
            name  = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "intapt_analog: %s line %0d is not 'name value': %s",
                       path, number, line);
            k = index_of(name);
            if (k < 0)
                $fatal(1, "intapt_analog: %s line %0d: unknown parameter %s",
                       path, number, name);
            if (given[k])
                $fatal(1, "intapt_analog: %s line %0d: %s given twice",
                       path, number, name);
            values[k] = value;
            given[k]  = 1;
        end
        $fclose(fd);

        for (k = 0; k < COUNT; k++)
            if (!given[k])
                $fatal(1, "intapt_analog: %s has no value for %s", path, names[k]);
    endtask

    // ------------------------------------------------------------------------
    // Model values, SI units unless named otherwise
    // ------------------------------------------------------------------------
    real l_h, r_l, c_f, r_esr, r_lx, r_pgnd, r_vin, r_src, c_vin, vdd;
    real ron_p, ron_n, vd_p, rd_p, vd_n, rd_n;
    real p_on_delay, p_off_delay, n_off_delay, dead_pn, dead_np;   // ns
    real gate_vin, gate_vdd;
    real pk_threshold, pk_delay_060, pk_delay_150;                 // A, ns
    real zc_offset, zc_delay;                                      // A, ns
    real fb_offset, fb_offset_boost;                               // V
    real fb_rise_idle, fb_rise_boost, fb_fall;                     // ns
    real iq_vin [5], iq_vdd [5];
    real vin, r_load, vref1, v_start;

    localparam int OFF = 0, IDLE = 1, BOOST = 2, ON_PHASE = 3, OFF_PHASE = 4;

    task take_values();
        l_h           = value_of("inductor_h");
        r_l           = value_of("inductor_ohm");
        c_f           = value_of("capacitor_f");
        r_esr         = value_of("capacitor_esr_ohm");
        r_lx          = value_of("lx_bond_ohm");
        r_pgnd        = value_of("pgnd_bond_ohm");
        r_vin         = value_of("vin_bond_ohm");
        r_src         = value_of("vin_source_ohm");
        c_vin         = value_of("vin_board_f");
        vdd           = value_of("vdd_v");
        ron_p         = value_of("ron_p_ohm");
        ron_n         = value_of("ron_n_ohm");
        vd_p          = value_of("diode_p_v");
        rd_p          = value_of("diode_p_ohm");
        vd_n          = value_of("diode_n_v");
        rd_n          = value_of("diode_n_ohm");
        p_on_delay    = value_of("pon_to_pmos_on_ns");
        p_off_delay   = value_of("pon_to_pmos_off_ns");
        n_off_delay   = value_of("non_to_nmos_off_ns");
        dead_pn       = value_of("deadtime_pn_ns");
        dead_np       = value_of("deadtime_np_ns");
        gate_vin      = value_of("gate_vin_nj") * 1e-9;
        gate_vdd      = value_of("gate_vdd_nj") * 1e-9;
        pk_threshold  = value_of("pk_threshold_ma") * 1e-3;
        pk_delay_060  = value_of("pk_delay_ns_060");
        pk_delay_150  = value_of("pk_delay_ns_150");
        zc_offset     = value_of("zc_offset_ma") * 1e-3;
        zc_delay      = value_of("zc_delay_ns");
        fb_offset     = value_of("fb_offset_mv") * 1e-3;
        fb_offset_boost = value_of("fb_offset_boost_mv") * 1e-3;
        fb_rise_idle  = value_of("fb_rise_idle_us") * 1e3;
        fb_rise_boost = value_of("fb_rise_boost_us") * 1e3;
        fb_fall       = value_of("fb_fall_us") * 1e3;
        iq_vin[OFF]       = value_of("iq_off_vin_ua") * 1e-6;
        iq_vdd[OFF]       = value_of("iq_off_vdd_ua") * 1e-6;
        iq_vin[IDLE]      = value_of("iq_idle_vin_ua") * 1e-6;
        iq_vdd[IDLE]      = value_of("iq_idle_vdd_ua") * 1e-6;
        iq_vin[BOOST]     = value_of("iq_boost_vin_ua") * 1e-6;
        iq_vdd[BOOST]     = value_of("iq_boost_vdd_ua") * 1e-6;
        iq_vin[ON_PHASE]  = value_of("iq_on_vin_ua") * 1e-6;
        iq_vdd[ON_PHASE]  = value_of("iq_on_vdd_ua") * 1e-6;
        iq_vin[OFF_PHASE] = value_of("iq_offphase_vin_ua") * 1e-6;
        iq_vdd[OFF_PHASE] = value_of("iq_offphase_vdd_ua") * 1e-6;

        if (l_h <= 0 || c_f <= 0)
            $fatal(1, "intapt_analog: inductor_h and capacitor_f must be positive");
        if (r_l < 0 || r_esr < 0 || r_lx < 0 || r_pgnd < 0 || r_vin < 0 || r_src < 0
            || c_vin < 0 || ron_p < 0 || ron_n < 0 || rd_p < 0 || rd_n < 0)
            $fatal(1, "intapt_analog: a resistance or capacitance is negative");
        if (p_on_delay < 0 || p_off_delay < 0 || n_off_delay < 0 || dead_pn < 0
            || dead_np < 0 || zc_delay < 0 || fb_rise_idle < 0 || fb_rise_boost < 0
            || fb_fall < 0)
            $fatal(1, "intapt_analog: a delay is negative");
    endtask

    task read_scenario();
        if (!$value$plusargs("vin=%f", vin))
            $fatal(1, "intapt_analog: no +vin=");
        if (!$value$plusargs("rload=%f", r_load))
            $fatal(1, "intapt_analog: no +rload=");
        if (!$value$plusargs("vref1=%f", vref1))
            $fatal(1, "intapt_analog: no +vref1=");
        if (!$value$plusargs("vstart=%f", v_start))
            $fatal(1, "intapt_analog: no +vstart=");
        if (vin <= 0 || r_load <= 0 || vref1 <= 0 || v_start < 0)
            $fatal(1, "intapt_analog: +vin, +rload and +vref1 must be positive, +vstart not negative");
    endtask

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    real now = 0.0;                 // ns, time of the last wake
    real t_state;                   // ns, time the state refers to
    real i, v_c, v_b;               // inductor A, output capacitor V, board VIN capacitor V
    real slope;                     // dI/dt over the last step, A/ns
    bit  holding;
    real v_hold;

    // driver: times each switch turns on or off, ns
    real due_p_on, due_p_off, due_n_on, due_n_off;
    real last_p_off, last_n_off;

    // comparator outputs waiting for their delay, ns
    bit  fb_decision;
    real due_set, due_pk, due_zc;

    // PON and NON as the driver takes them: both high turns both switches off
    logic act_was, boost_was, p_cmd_was, n_cmd_was, pken_was, zcen_was;

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------
    // Conduction paths: P (PMOS), N (NMOS), DN and DP (body diodes), F (LX
    // floating). On each, L di/dt = v_LX - v_OUT - R_L i reads drive - R i,
    // with v_OUT = k (v_C + R_esr i), k = R_load / (R_load + R_esr).
    localparam int P = 0, N = 1, DN = 2, DP = 3, F = 4;

    real k_load, fb_level_idle, fb_level_boost;
    real r_path [5];

    // decay factors over one fine step: the simulator's $exp is slow
    real fine_l [5], fine_c, fine_b;

    task derive();
        k_load   = r_load / (r_load + r_esr);
        fb_level_idle  = 3.0 * (vref1 - fb_offset);
        fb_level_boost = 3.0 * (vref1 - fb_offset_boost);
        r_path[P]  = r_vin + ron_p + r_lx + r_l + k_load * r_esr;
        r_path[N]  = r_pgnd + ron_n + r_lx + r_l + k_load * r_esr;
        r_path[DN] = r_pgnd + rd_n + r_lx + r_l + k_load * r_esr;
        r_path[DP] = r_vin + rd_p + r_lx + r_l + k_load * r_esr;
        r_path[F]  = 0.0;
        for (int k = 0; k < 5; k++)
            fine_l[k] = $exp(-r_path[k] * FINE_NS * 1e-9 / l_h);
        fine_c = $exp(-k_load * FINE_NS * 1e-9 / (r_load * c_f));
        fine_b = (r_src > 0 && c_vin > 0) ? $exp(-FINE_NS * 1e-9 / (r_src * c_vin)) : 0.0;
    endtask

    // quiescent currents of the phase the inputs select, set at each wake
    real iq_v, iq_d;

    task take_phase();
        int phase;
        phase = !act ? OFF : pken ? ON_PHASE : zcen ? OFF_PHASE : boost ? BOOST : IDLE;
        iq_v  = iq_vin[phase];
        iq_d  = iq_vdd[phase];
    endtask

    // time for a body diode's current to reach zero, s; NEVER if it does not
    function real time_to_zero(input real drive, input real r, input real i0);
        real i_final;
        if (r * 1e-6 < 1e-9 * l_h)
            return (drive == 0 || (drive > 0) == (i0 > 0)) ? NEVER : -i0 * l_h / drive;
        i_final = drive / r;
        if (i_final == 0 || (i_final > 0) == (i0 > 0))
            return NEVER;
        return l_h / r * $ln((i0 - i_final) / (-i_final));
    endfunction

    function real pk_delay(input real slope_ma_ns);
        real d;
        d = pk_delay_060 + (slope_ma_ns - 0.6) * (pk_delay_150 - pk_delay_060) / (1.5 - 0.6);
        return d > 0 ? d : 0.0;
    endfunction

    // one step of h_ns or less on the present path; t_state moves by the length taken
    task step(input real h_ns);
        int  way;
        real h, drive, r, i_new, i_final, pin0, pin1, v0, v1, p0, p1;
        real t_zero, i_avg, settle, frac, t_cross, decay_l, decay_c, decay_b, level;
        bit  through, wanted, fine;

        way     = p_on ? P : n_on ? N : i > 0 ? DN : i < 0 ? DP : F;
        through = way == P || way == DP;
        h       = h_ns * 1e-9;
        fine    = h_ns == FINE_NS;

        // inductor
        case (way)
            P:       drive = v_b - r_vin * iq_v - k_load * v_c;
            N:       drive = -k_load * v_c;
            DN:      drive = -vd_n - k_load * v_c;
            DP:      drive = v_b - r_vin * iq_v + vd_p - k_load * v_c;
            default: drive = 0.0;
        endcase
        r = r_path[way];
        if (way == F) begin
            i_new = 0.0;
        end else if (r * h < 1e-9 * l_h) begin
            i_new = i + drive * h / l_h;
        end else begin
            decay_l = fine ? fine_l[way] : $exp(-r * h / l_h);
            i_final = drive / r;
            i_new   = i_final + (i - i_final) * decay_l;
        end

        // a body diode stops at zero current
        if ((way == DN || way == DP) && (i_new == 0 || (i_new > 0) != (i > 0))) begin
            t_zero = time_to_zero(drive, r, i);
            if (t_zero < h) begin
                h    = t_zero;
                fine = 0;
            end
            i_new = 0.0;
        end

        // output capacitor: C dv_C/dt = k (i - v_C / R_load), exact for the mean i
        i_avg = 0.5 * (i + i_new);
        v0    = k_load * (v_c + r_esr * i);
        if (holding) begin
            v_c = v_hold;
        end else begin
            decay_c = fine ? fine_c : $exp(-k_load * h / (r_load * c_f));
            v_c     = i_avg * r_load + (v_c - i_avg * r_load) * decay_c;
        end
        v1    = k_load * (v_c + r_esr * i_new);

        // energy at the VIN and VDD pins and in the load, trapezoidal
        pin0    = through ? i + iq_v : iq_v;
        pin1    = through ? i_new + iq_v : iq_v;
        p0      = (v_b - r_vin * pin0) * pin0 + vdd * iq_d;
        p1      = (v_b - r_vin * pin1) * pin1 + vdd * iq_d;
        e_in   += 0.5 * h * (p0 + p1);
        e_load += 0.5 * h * (v0 * v0 + v1 * v1) / r_load;

        // board VIN capacitor behind the source resistance
        if (r_src > 0 && c_vin > 0) begin
            decay_b = fine ? fine_b : $exp(-h / (r_src * c_vin));
            settle  = vin - r_src * 0.5 * (pin0 + pin1);
            v_b     = settle + (v_b - settle) * decay_b;
        end else begin
            v_b = vin - r_src * pin1;
        end

        // peak detector: threshold crossed upwards, delay at the present slope
        slope = h > 0 ? (i_new - i) / (h * 1e9) : 0.0;
        if (pken_was && !pk && due_pk == NEVER && i < pk_threshold && i_new >= pk_threshold) begin
            frac   = (pk_threshold - i) / (i_new - i);
            due_pk = t_state + frac * h * 1e9 + pk_delay(slope * 1e3);
        end

        // zero-current detector: offset crossed downwards
        if (zcen_was && !zc && due_zc == NEVER && i > zc_offset && i_new <= zc_offset) begin
            frac   = (i - zc_offset) / (i - i_new);
            due_zc = t_state + frac * h * 1e9 + zc_delay;
        end

        // feedback comparator: SET wanted while VOUT/3 + offset < VREF1, with
        // the offset of the bias that BOOST selects
        level  = boost_was ? fb_level_boost : fb_level_idle;
        wanted = act_was && v1 < level;
        if (wanted != fb_decision) begin
            frac    = (v1 != v0) ? (level - v0) / (v1 - v0) : 1.0;
            frac    = frac < 0 ? 0.0 : frac > 1 ? 1.0 : frac;
            t_cross = t_state + frac * h * 1e9;
            fb_decide(wanted, t_cross, boost_was);
        end

        i        = i_new;
        t_state += h * 1e9;
    endtask

    // the comparator's decision changes at time t; SET follows after its delay
    function void fb_decide(input bit wanted, input real t, input bit boosted);
        fb_decision = wanted;
        if (set == wanted)
            due_set = NEVER;
        else if (wanted)
            due_set = t + (boosted ? fb_rise_boost : fb_rise_idle);
        else
            due_set = t + fb_fall;
    endfunction

    function bit active();
        return p_on || n_on || i != 0
            || due_p_on != NEVER || due_p_off != NEVER
            || due_n_on != NEVER || due_n_off != NEVER;
    endfunction

    // integrate to t_end: fine steps while current can flow, else one step
    task advance(input real t_end);
        real h;
        while (t_end - t_state > 1e-6) begin
            h = t_end - t_state;
            if (active() && h > FINE_NS)
                h = FINE_NS;
            step(h);
        end
        t_state = t_end;
    endtask

    // ------------------------------------------------------------------------
    // Driver and comparator outputs
    // ------------------------------------------------------------------------
    function real later(input real a, input real b);
        return a > b ? a : b;
    endfunction

    task take_inputs(input real now);
        real  off_at;
        logic p_cmd, n_cmd;

        p_cmd = pon && !non;
        n_cmd = non && !pon;

        // turn-offs first, so that a hand-over sees them
        if (act_was && !act) begin
            set         = 0;
            fb_decision = 0;
            due_set     = NEVER;
        end
        if (p_cmd_was && !p_cmd) begin
            if (p_on)
                due_p_off = now + p_off_delay;
            due_p_on = NEVER;
        end
        if (n_cmd_was && !n_cmd) begin
            if (n_on)
                due_n_off = now + n_off_delay;
            due_n_on = NEVER;
        end
        if (pken_was && !pken) begin
            pk     = 0;
            due_pk = NEVER;
        end
        if (zcen_was && !zcen) begin
            zc     = 0;
            due_zc = NEVER;
        end

        // turn-ons wait for the other switch to be off plus the dead time
        if (!n_cmd_was && n_cmd) begin
            off_at   = p_on ? due_p_off : last_p_off;
            due_n_on = later(now, off_at + dead_pn);
        end
        if (!p_cmd_was && p_cmd) begin
            off_at   = n_on ? due_n_off : last_n_off;
            due_p_on = later(now + p_on_delay, off_at + dead_np);
        end

        if (!pken_was && pken && i >= pk_threshold)
            due_pk = now + pk_delay(slope * 1e3);
        if (!zcen_was && zcen && i <= zc_offset)
            due_zc = now + zc_delay;
        if (act && (!act_was || boost != boost_was)
            && (k_load * (v_c + r_esr * i) < (boost ? fb_level_boost : fb_level_idle)) != fb_decision)
            fb_decide(!fb_decision, now, boost);

        act_was   = act;
        boost_was = boost;
        p_cmd_was = p_cmd;
        n_cmd_was = n_cmd;
        pken_was  = pken;
        zcen_was  = zcen;
    endtask

    task take_due_events(input real now);
        if (due_p_off <= now + TIE) begin
            p_on       = 0;
            last_p_off = due_p_off;
            due_p_off  = NEVER;
        end
        if (due_n_off <= now + TIE) begin
            n_on       = 0;
            last_n_off = due_n_off;
            due_n_off  = NEVER;
        end
        if (due_p_on <= now + TIE) begin
            if (n_on)
                $fatal(1, "intapt_analog: both switches on at %0.3f ns", now);
            p_on     = 1;
            due_p_on = NEVER;
            // one whole gate cycle of both switches a pulse
            e_in    += gate_vin + gate_vdd;
        end
        if (due_n_on <= now + TIE) begin
            if (p_on)
                $fatal(1, "intapt_analog: both switches on at %0.3f ns", now);
            n_on     = 1;
            due_n_on = NEVER;
        end
        if (due_set <= now + TIE) begin
            set     = fb_decision;
            due_set = NEVER;
        end
        if (due_pk <= now + TIE) begin
            pk     = 1;
            due_pk = NEVER;
        end
        if (due_zc <= now + TIE) begin
            zc     = 1;
            due_zc = NEVER;
        end
    endtask

    // next time to look: a due event, a predicted detector crossing, or a step
    function real next_wake(input real now);
        real t, t_cross;
        t = now + (active() ? WAKE_NS : COARSE_NS);
        if (due_p_on  < t) t = due_p_on;
        if (due_p_off < t) t = due_p_off;
        if (due_n_on  < t) t = due_n_on;
        if (due_n_off < t) t = due_n_off;
        if (due_set   < t) t = due_set;
        if (due_pk    < t) t = due_pk;
        if (due_zc    < t) t = due_zc;
        // land a step on a detector crossing, so a zero delay is exact
        if (pken_was && !pk && due_pk == NEVER && slope > 0 && i < pk_threshold) begin
            t_cross = now + (pk_threshold - i) / slope + TIE;
            if (t_cross < t) t = t_cross;
        end
        if (zcen_was && !zc && due_zc == NEVER && slope < 0 && i > zc_offset) begin
            t_cross = now + (zc_offset - i) / slope + TIE;
            if (t_cross < t) t = t_cross;
        end
        return t > now + TIE ? t : now + TIE;
    endfunction

    task update_outputs();
        int way;
        way      = p_on ? P : n_on ? N : i > 0 ? DN : i < 0 ? DP : F;
        i_l      = i;
        v_out    = k_load * (v_c + r_esr * i);
        e_stored = 0.5 * c_f * v_c * v_c + 0.5 * l_h * i * i;
        case (way)
            P:       v_lx = v_b - r_vin * (i + iq_v) - ron_p * i;
            N:       v_lx = -(r_pgnd + ron_n) * i;
            DN:      v_lx = -(r_pgnd + rd_n) * i - vd_n;
            DP:      v_lx = v_b - (r_vin + rd_p) * i + vd_p - r_vin * iq_v;
            default: v_lx = v_out;
        endcase
    endtask

    // ------------------------------------------------------------------------
    // Output hold for preset runs, called by the bench
    // ------------------------------------------------------------------------
    task hold_output(input real volts);
        advance($realtime);
        holding = 1;
        v_hold  = volts;
        v_c     = volts;
        update_outputs();
    endtask

    task release_output();
        advance($realtime);
        holding = 0;
    endtask

    // ------------------------------------------------------------------------
    // Time loop: wake on the next event or at once on an input edge
    // ------------------------------------------------------------------------
    task wait_until(input real t);
        fork
            #(t - now);
            @(act or boost or pon or non or pken or zcen);
        join_any
        disable fork;
    endtask

    initial begin
        set    = 0;
        pk     = 0;
        zc     = 0;
        p_on   = 0;
        n_on   = 0;
        e_in   = 0.0;
        e_load = 0.0;

        read_parameters();
        take_values();
        read_scenario();
        derive();
        take_phase();

        t_state     = 0.0;
        i           = 0.0;
        slope       = 0.0;
        v_c         = v_start;
        v_b         = vin;
        holding     = 0;
        due_p_on    = NEVER;
        due_p_off   = NEVER;
        due_n_on    = NEVER;
        due_n_off   = NEVER;
        due_set     = NEVER;
        due_pk      = NEVER;
        due_zc      = NEVER;
        last_p_off  = -NEVER;
        last_n_off  = -NEVER;
        fb_decision = 0;
        act_was     = 0;
        boost_was   = 0;
        p_cmd_was   = 0;
        n_cmd_was   = 0;
        pken_was    = 0;
        zcen_was    = 0;
        update_outputs();

        forever begin
            wait_until(next_wake(now));
            now = $realtime;
            advance(now);
            take_inputs(now);
            take_due_events(now);
            take_phase();
            update_outputs();
        end
    end

endmodule
